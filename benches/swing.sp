* opamp_r2r output swing into 10 kOhm to half the supply

* Open loop, the inverting input at half the supply and the other input 100 mV below it, then above it.
* The overdrive saturates the output, so the output stage and its gate drive alone set the swing, as a
* swing from the rail is usually specified; a buffer driven to a rail would also depend on its input
* stage working at that rail.
Vdd vdd 0 {vdd}
Emid mid 0 vdd 0 0.5
Vinn inn 0 {vdd/2}
Vinp inp 0 {vdd/2 - 0.1}
Xop inp inn out vdd 0 opamp_r2r
Rload out mid 10k

.control
set num_threads=1

* output driven low, the load sourcing into it
op
let vol_v = v(out)
let load_low_a = (v(mid) - v(out)) / 10k
let gate_n_low_v = v(xop.gn)
let gate_p_low_v = v(xop.gp)
print vol_v load_low_a gate_n_low_v gate_p_low_v

* output driven high, the load sinking from it
let high_input = v(vdd) / 2 + 0.1
alter @Vinp[dc] = $&high_input
op
let vdd_minus_voh_v = v(vdd) - v(out)
let load_high_a = (v(out) - v(mid)) / 10k
let gate_n_high_v = v(xop.gn)
let gate_p_high_v = v(xop.gp)
print vdd_minus_voh_v load_high_a gate_n_high_v gate_p_high_v
.endc

.end
