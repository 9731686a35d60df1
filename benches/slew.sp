* opamp_r2r slew rate of the unity-gain buffer

* buffer into 10 pF, its input stepped by 2 V about half the supply in 2 ns, up and back down
.csparam low_v = {vdd/2 - 1}
.csparam high_v = {vdd/2 + 1}
Vdd vdd 0 {vdd}
Vin inp 0 pulse({vdd/2 - 1} {vdd/2 + 1} 0.2u 2n 2n 1.5u 10u)
Xop inp out out vdd 0 opamp_r2r
Cload out 0 10p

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

* hold the operating point for 10 us with the input still
alter @Vin[pulse] = [ $&low_v $&low_v 0.2u 2n 2n 1.5u 10u ]
tran 1u 10u 0 1u
let current = -i(Vdd)
let last = length(current) - 1
let supply_held = current[last]
let output_held = v(out)[last]
set supply_held = $&supply_held
set output_held = $&output_held
destroy
alter @Vin[pulse] = [ $&low_v $&high_v 0.2u 2n 2n 1.5u 10u ]

* both edges; drape.bench.slew times the output between 20 % and 80 % of each
tran 5n 3.2u
write slew.raw v(inp) v(out)
echo "slew input: 2 V steps at 0.2 us and 1.702 us, 2 ns edges, raw file slew.raw"

* the run must start from the state that was held; drape.bench.state judges it
let current = -i(Vdd)
let supply_start = current[0]
let output_start = v(out)[0]
echo "hold slew: window_s 10e-6 supply_a $&supply_start $supply_held output_v $&output_start $output_held"
.endc

.end
