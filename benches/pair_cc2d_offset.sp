* pair_cc2d input offset

* supply and common mode
Vdd vdd 0 {vdd}
Vcm cm 0 {vdd/2}

* differential input v(g1) - v(g2), split about the common mode
Vid id 0 0
E1 g1 cm id 0 0.5
E2 cm g2 id 0 0.5

* pair with its n-well on the supply and both drains held 0.5 V above ground
Xdut g1 g2 d1 d2 s vdd pair_cc2d
Vd1 d1 0 0.5
Vd2 d2 0 0.5
Itail vdd s 30u

* sweep in 0.1 mV steps and interpolate the zero of i(d1) - i(d2)
.control
set num_threads=1
dc Vid -20m 20m 0.1m
meas dc vos_v when i(Vd1)=i(Vd2)
.endc

.end
