* pair_abba two-tone intermodulation against single-tone HD3

* supply and common mode
Vdd vdd 0 {vdd}
Vcm cm 0 {vdd/2}

* differential input v(g1) - v(g2): two tones in series, 7 kHz and 8 kHz on a 1 kHz base; the control block sets them
Vtone1 tone1 0 dc 0 sin(0 0 7k)
Vtone2 id tone1 dc 0 sin(0 0 8k)
E1 g1 cm id 0 0.5
E2 cm g2 id 0 0.5

* pair with both drains held 0.5 V below the supply
Xdut g1 g2 d1 d2 s 0 pair_abba
Vd1 vdd d1 0.5
Vd2 vdd d2 0.5
Itail s 0 30u

* tighten the solver, because products near -100 dBc are read
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set num_threads=1

* measure gm and the drain current about zero input
dc Vtone1 -1m 1m 1m
let idiff = i(Vd1) - i(Vd2)
let gm_s = mag(idiff[2] - idiff[0]) / 2m
let id_a = (i(Vd1)[1] + i(Vd2)[1]) / 2
let vpeak_v = 2 * 0.2 * id_a / gm_s
print gm_s id_a vpeak_v
set amplitude = $&vpeak_v

* one tone, then both tones at the same amplitude: one base period to settle, one of record, 1250 steps a period of 8 kHz
alter @Vtone1[sin] = [ 0 $amplitude 7k ]
tran 100n 2m 0 100n
write single.raw i(Vd1) i(Vd2)
alter @Vtone2[sin] = [ 0 $amplitude 8k ]
tran 100n 2m 0 100n
write two.raw i(Vd1) i(Vd2)
.endc

.end
