* opamp_r2r supply current

* buffer at half the supply, no load
Vdd vdd 0 {vdd}
Vin inp 0 {vdd/2}
Xop inp out out vdd 0 opamp_r2r

.control
set num_threads=1
op
let iq_a = -i(Vdd)
print iq_a
.endc

.end
