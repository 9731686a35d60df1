* rppd_array resistance between P and N

* apply 0.1 V across the array at half the supply, with the ring and substrate on ground
Vp p 0 {vdd/2 + 0.05}
Xdut p n 0 rppd_array
Vn n 0 {vdd/2 - 0.05}

.control
set num_threads=1
op
let r_ohm = (v(p) - v(n)) / i(Vn)
print r_ohm
.endc

.end
