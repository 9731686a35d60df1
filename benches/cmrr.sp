* opamp_r2r common-mode rejection of the buffer

* buffer at half the supply into 10 pF, with the common mode in series with both inputs (Vcm at INP,
* Vfeedback from OUT to INN), so the loop holds the output at its operating point and no servo has to settle
Vdd vdd 0 {vdd}
Vin mid 0 dc {vdd/2} ac 0
Vcm inp mid dc 0 ac 0
Vfeedback inn out dc 0 ac 0
Xop inp inn out vdd 0 opamp_r2r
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

* hold the operating point for 10 us; drape.bench.state rejects a state that moves
tran 1u 10u 0 1u
let current = -i(Vdd)
let last = length(current) - 1
let supply_start = current[0]
let supply_end = current[last]
let output_start = v(out)[0]
let output_end = v(out)[last]
echo "hold cmrr: window_s 10e-6 supply_a $&supply_start $&supply_end output_v $&output_start $&output_end"
destroy

* drive the input alone, then the common mode; the ratio of the two output gains is the differential gain
* over the common-mode gain
alter Vin ac = 1
ac dec 10 10 10meg
write cmrr_signal.raw v(out) v(inp)
echo "cmrr run signal in cmrr_signal.raw"
destroy
alter Vin ac = 0

alter Vcm ac = 1
alter Vfeedback ac = 1
ac dec 10 10 10meg
write cmrr_common.raw v(out) v(inp)
echo "cmrr run common in cmrr_common.raw"
.endc

.end
