* opamp_r2r supply current

* buffer at half the supply, no load
Vdd vdd 0 {vdd}
Vin inp 0 {vdd/2}
Xop inp out out vdd 0 opamp_r2r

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

* integrate the fallback and the hold with gear: since the tail switch (tail_enable), the trapezoidal rule put
* the first point of the hold after the fallback, which iq_a is read from, 20 % above the state at ss, -40 C
* and 3.0 V, with every node voltage already at that state
option method=gear

* hold the operating point for 10 us; drape.bench.state rejects a state that moves
tran 1u 10u 0 1u
let current = -i(Vdd)
let last = length(current) - 1
let supply_start = current[0]
let supply_end = current[last]
let output_start = v(out)[0]
let output_end = v(out)[last]
echo "hold iq: window_s 10e-6 supply_a $&supply_start $&supply_end output_v $&output_start $&output_end"

* supply current at the operating point
echo "value iq_a $&supply_start"
.endc

.end
