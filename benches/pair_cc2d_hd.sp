* pair_cc2d harmonic distortion at a relative current swing of 0.2

* supply and common mode
Vdd vdd 0 {vdd}
Vcm cm 0 {vdd/2}

* differential input v(g1) - v(g2) about the common mode; the control block sets its amplitude
Vid id 0 dc 0 sin(0 1m 10k)
E1 g1 cm id 0 0.5
E2 cm g2 id 0 0.5

* pair with its n-well on the supply and both drains held 0.5 V above ground
Xdut g1 g2 d1 d2 s vdd pair_cc2d
Vd1 d1 0 0.5
Vd2 d2 0 0.5
Itail vdd s 30u

* tighten the solver, because harmonics near -100 dBc are read
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set num_threads=1

* measure gm and the drain current about zero input
dc Vid -1m 1m 1m
let idiff = i(Vd1) - i(Vd2)
let gm_s = mag(idiff[2] - idiff[0]) / 2m
let id_a = (i(Vd1)[1] + i(Vd2)[1]) / 2
let vpeak_v = 2 * 0.2 * id_a / gm_s
print gm_s id_a vpeak_v

* drive x = gm V / (2 ID) = 0.2 at 10 kHz: one period to settle, five periods of record, 2000 steps a period
alter @Vid[sin] = [ 0 $&vpeak_v 10k ]
tran 50n 0.6m 0 50n
write hd.raw i(Vd1) i(Vd2)
.endc

.end
