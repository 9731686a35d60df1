* opamp_r2r power-supply rejection of the buffer

* buffer at half the supply into 10 pF, each supply on its own source
Vdd vdd 0 dc {vdd} ac 0
Vss vss 0 dc 0 ac 0
Vin inp 0 dc {vdd/2} ac 0
Xop inp out out vdd vss opamp_r2r
Cload out 0 10p

.control
set num_threads=1

* drive the input, then each supply in turn, with the other sources at zero
alter Vin ac = 1
ac dec 10 10 10meg
write psrr_signal.raw v(out) v(inp)
echo "psrr run signal in psrr_signal.raw"
destroy
alter Vin ac = 0

alter Vdd ac = 1
ac dec 10 10 10meg
write psrr_vdd.raw v(out) v(vdd)
echo "psrr run vdd in psrr_vdd.raw"
destroy
alter Vdd ac = 0

alter Vss ac = 1
ac dec 10 10 10meg
write psrr_vss.raw v(out) v(vss)
echo "psrr run vss in psrr_vss.raw"
.endc

.end
