* opamp_r2r input-stage gm over the common mode

* sweep the inverting input, and hold the output at half the supply with a DC servo into the non-inverting input
.csparam supply_v = {vdd}
Vdd vdd 0 {vdd}
Vcm inn 0 0
Xop inp inn out vdd 0 opamp_r2r

* the servo's low-pass closes the loop only below a few nanohertz, so the op-amp runs open loop at 50 kHz to 200 kHz
Emid mid 0 vdd 0 0.5
Eservo servo 0 mid out 1000
Rservo servo trim 1e9
Cservo trim 0 1
Vin in_ac 0 dc 0 ac 1
Etrim inp sum trim 0 1
Eac sum inn in_ac 0 1

* start every operating point at the held output, because without it the servo found a 1.8 kV input at ff
.nodeset v(out)={vdd/2} v(servo)=0 v(trim)=0

* drive both Miller capacitor arrays of the op-amp on their own, to read Cc at the corner
Vcc cc 0 dc 0 ac 1
Xmiller_p cc 0 opamp_r2r_miller_cap_p
Xmiller_n cc 0 opamp_r2r_miller_cap_n

.control
set num_threads=1

* print no table of the initial transient solution, which every hold would repeat
option noinit

* gmin stepping divides gmin by 30 a step first, as the other decks do; each common mode below tries 10 and
* then 3 where the state found does not hold

* Newton starts from the nodesets above. Without that first attempt, gmin stepping put the servo's input
* at 1.8 kV at ff_cold and 1.7 V, so it is kept here. Where every stepping method fails, ngspice falls
* back to a transient from zero; its default 10 us left the buffer at 780 uA at ss, -40 C and 3.0 V, so
* it runs 100 us.
optran 1 1 1 100n 100u 0

* The fallback cannot balance the servo, whose 1 F holds its trim in any transient: at ss, -40 C, 3.0 V
* and 1.5 V every stepping method failed and the fallback left the output on the rail. A 1 Tohm shunt
* from every node to ground lets Newton converge there; at tt it moves the gm figures in the fifth digit.
option rshunt=1e12

* find the supply and the number of common-mode steps of at most 0.1 V
let supply = supply_v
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

  * Hold the operating point for 10 us, the servo frozen by its 1 F; drape.bench.state rejects a state
  * that moves. Which state ngspice reaches depends on gmin stepping's factor: at ss, -40 C, 3.0 V and
  * 2.8 V, 30 a step failed with low-value passives and 10 a step with typical ones, and the transient
  * fallback left the output on the rail with the servo's trim unbalanced. So where a state moves by more
  * than the post allows, or its output is over 1 mV from half the supply, the point is found again with
  * 10 and then 3 a step. The AC analysis reads its operating point with the factor of the last hold, and
  * the posts refuse the point when no factor gave a held state.
  let held = 0
  foreach factor 30 10 3
    if held = 0
      option gminfactor=$factor
      tran 1u 10u 0 1u
      let current = -i(Vdd)
      let last = length(current) - 1
      let supply_start = current[0]
      let supply_end = current[last]
      let output_start = v(out)[0]
      let output_end = v(out)[last]
      let supply_move = abs(supply_end - supply_start) / abs(supply_start)
      let output_move = abs(output_end - output_start)
      let out_error = output_start - v(mid)[0]
      if supply_move <= 0.01 and output_move <= 0.5e-3 and abs(out_error) <= 1e-3
        let held = 1
      end
      if held = 0 and $factor > 3
        echo "gm_cm_retry at $cm V: the state found with gmin divided by $factor a step did not hold"
        destroy
      end
    end
  end
  echo "hold gm_cm at $cm V: window_s 10e-6 supply_a $&supply_start $&supply_end output_v $&output_start $&output_end"
  let vid = v(inp)[0] - v(inn)[0]
  set out_error = $&out_error
  set vid = $&vid
  destroy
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
