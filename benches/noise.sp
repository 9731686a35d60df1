* opamp_r2r input-referred noise of the buffer

* buffer at half the supply into 10 pF, the noise referred to the noiseless input source
Vdd vdd 0 {vdd}
Vin inp 0 dc {vdd/2} ac 1
Xop inp out out vdd 0 opamp_r2r
Cload out 0 10p

.control
set num_threads=1

* read the density at exactly 1 kHz from a run of that one point, which makes no integrated plot
noise v(out) Vin lin 1 1k 1k
let vn_1khz_nv = inoise_spectrum * 1e9
let vn_1khz_hz = frequency
print vn_1khz_nv vn_1khz_hz

* integrate from 10 Hz to 1 MHz, which leaves the integrated plot current
noise v(out) Vin dec 20 10 1meg
let vn_rms_uv = inoise_total * 1e6
print vn_rms_uv
.endc

.end
