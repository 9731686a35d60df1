* mirror_p1to4 ratio error

* supply and reference current
Vdd vdd 0 {vdd}
Iref ref 0 7.5u
Vin in ref 0

* mirror with source and n-well on the supply
Xdut in out vdd vdd mirror_p1to4

* hold the output drain at the reference drain voltage
Ehold hold 0 in 0 1
Vout out hold 0

* tighten the solver, because a 0.01 % ratio error is read
.options reltol=1e-7 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
op
let iunit_a = i(Vin)
let iout_a = i(Vout)
let vsg_v = v(vdd) - v(in)
let error_signed_pct = 100 * (iout_a / (4 * iunit_a) - 1)
let error_pct = abs(error_signed_pct)
print iunit_a iout_a vsg_v error_signed_pct error_pct
.endc

.end
