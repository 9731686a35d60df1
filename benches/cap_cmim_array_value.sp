* cap_cmim_array capacitance between PLUS and MINUS

* hold both plates at half the supply and drive the top plate
Vplus plus 0 dc {vdd/2} ac 1
Xdut plus minus cap_cmim_array
Vminus minus 0 {vdd/2}

.control
set num_threads=1
* Read only the current into MINUS, so the plates' capacitance to the substrate is left out. At 1 MHz the
* 55 mOhm of each unit and ohms of wiring move the reading by less than 1e-6.
ac lin 1 1meg 1meg
let c_f = imag(i(Vminus)) / (2 * pi * real(frequency))
print c_f
.endc

.end
