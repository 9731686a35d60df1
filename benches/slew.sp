* opamp_r2r slew rate of the unity-gain buffer

* buffer into 10 pF, its input stepped by 2 V about half the supply in 2 ns, up and back down
Vdd vdd 0 {vdd}
Vin inp 0 pulse({vdd/2 - 1} {vdd/2 + 1} 0.2u 2n 2n 1.5u 10u)
Xop inp out out vdd 0 opamp_r2r
Cload out 0 10p

.control
set num_threads=1

* both edges; drape.slew times the output between 20 % and 80 % of each
tran 5n 3.2u
write slew.raw v(inp) v(out)
echo "slew input: 2 V steps at 0.2 us and 1.702 us, 2 ns edges, raw file slew.raw"
.endc

.end
