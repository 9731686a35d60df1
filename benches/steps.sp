* opamp_r2r load and line steps of the buffer

* buffer at half the supply into 10 pF; the load current runs from the output through Vsense, which reads it
.csparam supply_v = {vdd}
Vdd vdd 0 pwl(0 {vdd} 1 {vdd})
Vin inp 0 {vdd/2}
Xop inp out out vdd 0 opamp_r2r
Cload out 0 10p
Iload out sense pulse(0 100u 0.2u 2n 2n 1.5u 10u)
Vsense sense 0 0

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

* The line step sets the supply to 3.0 V and 3.6 V at every corner, so its run starts from an operating
* point at 3.0 V. Each run's operating point is held for 10 us with the load and the supply still, and the
* run must start from the state that was held; drape.bench.state judges both.
let index = 0
foreach run load line
  alter @Iload[pulse] = [ 0 0 0.2u 2n 2n 1.5u 10u ]
  if index = 1
    alter @Vdd[pwl] = [ 0 3.0 1 3.0 ]
  end
  tran 1u 10u 0 1u
  let current = -i(Vdd)
  let last = length(current) - 1
  let supply_held = current[last]
  let output_held = v(out)[last]
  set supply_held = $&supply_held
  set output_held = $&output_held
  destroy

  * load current from 0 to 100 uA and back with 2 ns edges, or the supply from 3.0 V to 3.6 V in 1 us
  * and back with the input at half the corner's supply
  if index = 0
    alter @Iload[pulse] = [ 0 100u 0.2u 2n 2n 1.5u 10u ]
    tran 5n 3.2u
    write load.raw v(out) i(Vsense)
    echo "load step: 0 to 100 uA at 0.2 us and back at 1.702 us, 2 ns edges, raw file load.raw"
  else
    alter @Vdd[pwl] = [ 0 3.0 0.2u 3.0 1.2u 3.6 3.2u 3.6 4.2u 3.0 ]
    tran 5n 6.2u
    write line.raw v(out) v(vdd) i(Vsense)
    echo "line step: supply 3.0 V to 3.6 V from 0.2 us to 1.2 us and back from 3.2 us to 4.2 us, raw file line.raw"
  end
  let current = -i(Vdd)
  let supply_start = current[0]
  let output_start = v(out)[0]
  echo "hold steps $run: window_s 10e-6 supply_a $&supply_start $supply_held output_v $&output_start $output_held"
  let index = index + 1
end
.endc

.end
