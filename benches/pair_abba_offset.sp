* pair_abba input offset

* supply and common mode
Vdd vdd 0 {vdd}
Vcm cm 0 {vdd/2}

* differential input v(g1) - v(g2), split about the common mode
Vid id 0 0
E1 g1 cm id 0 0.5
E2 cm g2 id 0 0.5

* pair with both drains held 0.5 V below the supply
Xdut g1 g2 d1 d2 s 0 pair_abba
Vd1 vdd d1 0.5
Vd2 vdd d2 0.5
Itail s 0 30u

* sweep in 0.1 mV steps and interpolate the zero of i(d1) - i(d2)
.control
set num_threads=1
dc Vid -20m 20m 0.1m
meas dc vos_v when i(Vd1)=i(Vd2)
.endc

.end
