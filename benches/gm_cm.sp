* opamp_r2r input-stage gm over the common mode

* sweep the inverting input, and hold the output at half the supply with a DC servo into the non-inverting input
Vdd vdd 0 {vdd}
Vcm inn 0 0
Xop inp inn out vdd 0 opamp_r2r

* the servo's low-pass closes the loop only below a few nanohertz, so the op-amp runs open loop at 50 kHz to 200 kHz
Emid mid 0 vdd 0 0.5
Eservo hold 0 mid out 1000
Rservo hold trim 1e9
Cservo trim 0 1
Vin in_ac 0 dc 0 ac 1
Etrim inp sum trim 0 1
Eac sum inn in_ac 0 1

* start every operating point at the held output, because without it the servo found a 1.8 kV input at ff
.nodeset v(out)={vdd/2} v(hold)=0 v(trim)=0

* drive both Miller capacitor arrays of the op-amp on their own, to read Cc at the corner
Vcc cc 0 dc 0 ac 1
Xmiller_p cc 0 opamp_r2r_miller_cap_p
Xmiller_n cc 0 opamp_r2r_miller_cap_n

.control
set num_threads=1

* find the supply and the number of common-mode steps of at most 0.1 V
op
let supply = v(vdd)
let steps = ceil(supply / 0.1 - 1e-6)
set supply = $&supply
set steps = $&steps
echo "gm_cm_supply $supply steps $steps"

* read each common mode's operating point, then the gain at 50, 100 and 200 kHz
set index = 0
while $index <= $steps
  let cm = $supply * $index / $steps
  set cm = $&cm
  alter Vcm dc = $cm
  op
  let out_error = v(out) - v(mid)
  let vid = v(inp) - v(inn)
  set out_error = $&out_error
  set vid = $&vid
  ac oct 1 50k 200k
  let gain = mag(v(out)) / mag(v(in_ac))
  let gain_50k = gain[0]
  let gain_100k = gain[1]
  let gain_200k = gain[2]
  let cc_f = mag(i(Vcc)[1]) / (2 * pi * frequency[1])
  echo "gm_cm_point cm $cm out_error $out_error vid $vid gain_50k $&gain_50k gain_100k $&gain_100k gain_200k $&gain_200k cc $&cc_f"
  let next = $index + 1
  set index = $&next
end
.endc

.end
