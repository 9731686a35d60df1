* opamp_r2r third harmonic of the buffer

* 2 Vpp at 10 kHz about half the supply, 10 kOhm to half the supply
.csparam half_v = {vdd/2}
Vdd vdd 0 {vdd}
Vin inp 0 dc {vdd/2} sin({vdd/2} 1 10k)
Xop inp out out vdd 0 opamp_r2r
Rload out mid 10k
Vmid mid 0 {vdd/2}

.control
set num_threads=1

* print no table of the initial transient solution, which every hold would repeat
option noinit

* gmin stepping divides gmin by 30 a step instead of 10: an operating point of the iq deck then took 192
* iterations instead of 344 at tt, 405 instead of 495 at ff_cold and 147 instead of 258 at ss_hot, to
* the same state
option gminfactor=30

* Newton from the initial guess failed at every operating point of the six corners and gmin stepping
* found each one, so it is skipped. Where every stepping method fails, ngspice falls back to a transient
* from zero; its default 10 us left the buffer at 780 uA at ss, -40 C and 3.0 V, so it runs 100 us.
optran 0 1 1 100n 100u 0

* hold the operating point for 10 us with the tone off
alter @Vin[sin] = [ $&half_v 0 10k ]
tran 1u 10u 0 1u
let current = -i(Vdd)
let last = length(current) - 1
let supply_held = current[last]
let output_held = v(out)[last]
set supply_held = $&supply_held
set output_held = $&output_held
destroy
alter @Vin[sin] = [ $&half_v 1 10k ]

* one period to settle from the operating point, two periods of record at 500 steps a period
tran 0.2u 0.3m 0 0.2u
echo "hd3 tone 10000 Hz, record from 0.0001 s"
write hd3.raw v(out)

* the run must start from the state that was held; drape.bench.state judges it
let current = -i(Vdd)
let supply_start = current[0]
let output_start = v(out)[0]
echo "hold hd3: window_s 10e-6 supply_a $&supply_start $supply_held output_v $&output_start $output_held"

* ngspice's own transform of the last period, for comparison
fourier 10k v(out)
.endc

.end
