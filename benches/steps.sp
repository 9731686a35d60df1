* opamp_r2r load and line steps of the buffer

* buffer at half the supply into 10 pF; the load current runs from the output through Vsense, which reads it
Vdd vdd 0 pwl(0 {vdd} 1 {vdd})
Vin inp 0 {vdd/2}
Xop inp out out vdd 0 opamp_r2r
Cload out 0 10p
Iload out sense pulse(0 100u 0.2u 2n 2n 1.5u 10u)
Vsense sense 0 0

.control
set num_threads=1

* load current from 0 to 100 uA and back, 2 ns edges
tran 5n 3.2u
write load.raw v(out) i(Vsense)
echo "load step: 0 to 100 uA at 0.2 us and back at 1.702 us, 2 ns edges, raw file load.raw"

* The line step sets the supply to 3.0 V and 3.6 V at every corner, so the pwl below replaces the
* corner's supply; the input stays at half the corner's supply.
alter @Iload[pulse] = [ 0 0 0 2n 2n 1.5u 10u ]
alter @Vdd[pwl] = [ 0 3.0 0.2u 3.0 1.2u 3.6 3.2u 3.6 4.2u 3.0 ]
tran 5n 6.2u
write line.raw v(out) v(vdd) i(Vsense)
echo "line step: supply 3.0 V to 3.6 V from 0.2 us to 1.2 us and back from 3.2 us to 4.2 us, raw file line.raw"
.endc

.end
