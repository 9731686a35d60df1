* opamp_r2r third harmonic of the buffer

* 2 Vpp at 10 kHz about half the supply, 10 kOhm to half the supply
Vdd vdd 0 {vdd}
Vin inp 0 dc {vdd/2} sin({vdd/2} 1 10k)
Xop inp out out vdd 0 opamp_r2r
Rload out mid 10k
Vmid mid 0 {vdd/2}

.control
set num_threads=1

* one period to settle from the operating point, two periods of record at 500 steps a period
tran 0.2u 0.3m 0 0.2u
echo "hd3 tone 10000 Hz, record from 0.0001 s"
write hd3.raw v(out)

* ngspice's own transform of the last period, for comparison
fourier 10k v(out)
.endc

.end
