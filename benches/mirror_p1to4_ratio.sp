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

* step a spare source over two points, because a measure needs an interval
Vstep step 0 0
.dc Vstep 0 1 1
.meas dc iunit_a find i(Vin) at=0
.meas dc iout_a find i(Vout) at=0
.meas dc vsg_v find par('v(vdd)-v(in)') at=0
.meas dc error_signed_pct param='100*(iout_a/(4*iunit_a)-1)'
.meas dc error_pct param='abs(error_signed_pct)'

.end
