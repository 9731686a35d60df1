* opamp_r2r output swing into 10 kOhm to half the supply

* Open loop, the inverting input at half the supply and the other input 100 mV below it, then above it.
* The overdrive saturates the output, so the output stage and its gate drive alone set the swing, as a
* swing from the rail is usually specified; a buffer driven to a rail would also depend on its input
* stage working at that rail.
.csparam supply_v = {vdd}
Vdd vdd 0 {vdd}
Emid mid 0 vdd 0 0.5
Vinn inn 0 {vdd/2}
Vinp inp 0 {vdd/2 - 0.1}
Xop inp inn out vdd 0 opamp_r2r
Rload out mid 10k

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

* output driven low, the load sourcing into it, then driven high, the load sinking from it
let low_input = supply_v / 2 - 0.1
let high_input = supply_v / 2 + 0.1
compose inputs values $&low_input $&high_input
let index = 0
foreach side low high
  let input = inputs[index]
  alter @Vinp[dc] = $&input

  * hold the operating point for 10 us; drape.bench.state rejects a state that moves
  tran 1u 10u 0 1u
  let current = -i(Vdd)
  let last = length(current) - 1
  let supply_start = current[0]
  let supply_end = current[last]
  let output_start = v(out)[0]
  let output_end = v(out)[last]
  echo "hold swing $side: window_s 10e-6 supply_a $&supply_start $&supply_end output_v $&output_start $&output_end"

  * the output, the load current and both output gates at the operating point
  let load = abs(v(mid)[0] - output_start) / 10k
  let gate_n = v(xop.gn)[0]
  let gate_p = v(xop.gp)[0]
  echo "value load_{$side}_a $&load"
  echo "value gate_n_{$side}_v $&gate_n"
  echo "value gate_p_{$side}_v $&gate_p"

  * the swing from the rail that the output is driven to
  if index = 0
    echo "value vol_v $&output_start"
  else
    let headroom = supply_v - output_start
    echo "value vdd_minus_voh_v $&headroom"
  end
  destroy
  let index = index + 1
end
.endc

.end
