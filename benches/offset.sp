* opamp_r2r input offset at three common modes

* buffer with its input at 0.2 V; the control block moves the input to the other two points
Vdd vdd 0 {vdd}
Vin inp 0 0.2
Xop inp out out vdd 0 opamp_r2r

.control
set num_threads=1

* common mode 0.2 V above the negative rail, PMOS pair alone
op
let vos_low_v = v(out) - v(inp)
print vos_low_v
set vos_low = $&vos_low_v
let cm_mid = v(vdd) / 2
let cm_high = v(vdd) - 0.2
set cm_mid = $&cm_mid
set cm_high = $&cm_high

* half the supply
alter @Vin[dc] = $cm_mid
op
let vos_mid_v = v(out) - v(inp)
print vos_mid_v

* 0.2 V below the positive rail, NMOS pair alone
alter @Vin[dc] = $cm_high
op
let vos_high_v = v(out) - v(inp)
print vos_high_v

* step of the offset across the hand-over
let handover_step_v = vos_high_v - $vos_low
print handover_step_v
.endc

.end
