* opamp_r2r loop gain of the unity-gain buffer

* drive the buffer at the common mode into 10 pF
.csparam supply_v = {vdd}
Vdd vdd 0 {vdd}
Vcm inp 0 {vdd/2}
Xop inp inn out vdd 0 opamp_r2r
Cload out 0 10p

* loop-gain probe at INN (Middlebrook's double injection): a voltage run through Vprobe and a current
* run through Iprobe, each with the other source at zero, so the loop stays closed at DC and OUT
* still drives the input's own capacitance
Vprobe inn out dc 0 ac 1
Iprobe 0 inn dc 0 ac 0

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

* integrate the fallback and the hold with gear, as the iq deck does: at ss, -40 C, 3.0 V and 1.2 V the
* trapezoidal rule put the supply current of the hold's first point after the fallback at 184.07 uA and its
* last at 189.43 uA, with the node voltages already still, and the hold refused the state; with gear both
* ends read 189.43 uA
option method=gear

* read the supply
let supply = supply_v
let half = supply / 2
let top = supply - 0.2
let count = floor((top - 0.2) / 0.1 + 1e-6)
echo "loop gain supply: $&supply V"

* list the common modes, 0.1 V apart with half the supply placed among them
set modes = ( )
let step = 0
let placed = 0
while step <= count
  let mode = 0.2 + step * 0.1
  if placed = 0 and mode > half + 1e-6
    set modes = ( $modes "$&half" )
    let placed = 1
  end
  if abs(mode - half) < 1e-6
    let placed = 1
  end
  set modes = ( $modes "$&mode" )
  let step = step + 1
end
if top - mode > 1e-6
  set modes = ( $modes "$&top" )
end

* run both injections at each common mode into raw files of their own; the sweep starts at 1 mHz,
* far below the first pole, so that the post can read the sign of the loop gain at DC
set index = 0
foreach mode $modes
  alter @Vcm[dc] = $mode

  * hold the operating point for 10 us; drape.bench.state rejects a state that moves
  tran 1u 10u 0 1u
  let current = -i(Vdd)
  let last = length(current) - 1
  let supply_start = current[0]
  let supply_end = current[last]
  let output_start = v(out)[0]
  let output_end = v(out)[last]
  echo "hold loopgain at $mode V: window_s 10e-6 supply_a $&supply_start $&supply_end output_v $&output_start $&output_end"
  destroy

  alter Vprobe ac = 1
  alter Iprobe ac = 0
  ac dec 50 1m 1g
  write lg_{$index}_v.raw v(out) v(inn)
  destroy
  alter Vprobe ac = 0
  alter Iprobe ac = 1
  ac dec 50 1m 1g
  write lg_{$index}_i.raw i(Vprobe)
  destroy
  echo "loop gain point {$index}: common mode $mode V in lg_{$index}_v.raw and lg_{$index}_i.raw"
  let next = $index + 1
  set index = "$&next"
end
.endc

.end
