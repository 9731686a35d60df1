* opamp_r2r start-up after a supply ramp

* buffer with its input at half the supply; the control block ramps the supply in 1 us, then in 1 ms
Vdd vdd 0 pwl(0 0 1u {vdd})
Ein inp 0 vdd 0 0.5
Xop inp out out vdd 0 opamp_r2r

* The start-up edges of the bias core need gear at a reltol of 1e-4: with the trapezoidal default, or with
* gear at the default reltol, ngspice stops with "timestep too small" at NB within the first 10 us.
.options method=gear reltol=1e-4

.control
set num_threads=1

* 1 us ramp, output read 200 us after it
tran 1u 201u 0 5u uic
meas tran out_fast find v(out) at=201u
meas tran in_fast find v(inp) at=201u
let fast_error_mv = abs(out_fast - in_fast) * 1000
let supply = v(vdd)[length(v(vdd)) - 1]
set supply = $&supply
print fast_error_mv

* 1 ms ramp from zero again, output read 200 us after it
alter @Vdd[pwl] = [ 0 0 1m $supply ]
tran 1u 1.2m 0 5u uic
write powerup_slow.raw v(out) v(inp) v(vdd)
meas tran out_slow find v(out) at=1.2m
meas tran in_slow find v(inp) at=1.2m
let slow_error_mv = abs(out_slow - in_slow) * 1000
print slow_error_mv
.endc

.end
