Design review
=============

This table keeps the findings of *Design review of the plan* (rows 1 to 10,
one for each of its sections), those of *Review of the op-amp's sizing file,
schematic and floorplan* (rows 11 to 15), the findings of *Review of the
op-amp's layout plan* (rows 16 and 17, rows 21 and 22, which a crossing
run and a fresh draw made, and row 31, which a review measurement made), the project's own
findings (rows P1 to P17) and the cases of *Cases from a second review of the
plan* (rows R2.1 and R2.2), each with the test or run that covers it.
Where the cover is not built yet, the row names the key of the pending row
that holds it, and the row stays open until that key leaves the pending list.

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 28 20

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1 Dummies tied to the substrate (*Design review of the plan*, section 1)
     - End dummies share the source diffusion of the outer units, so putting
       their source and drain on B joins the tail S to the substrate; at a high
       common mode the NMOS pair then stops working, and the mirrors fail alike.
     - high
     - A dummy's source and drain go to the net of the shared diffusion and
       its gate to the ring's net. The plan left such a dummy out of the
       schematic, but signoff's LVS kept it as a device, because it drops a
       dummy only when drain, gate and source share one net. The first
       ``signoff run signoff/primitives.toml --only lvs`` of pair_abba, with
       the dummies left out, reported 3 groups of parallel devices in the
       layout against 2 in the schematic. The schematic therefore lists every dummy
       (drain and source on S, gate on B).
     - The lvs items of pair_abba, pair_abba_4units, pair_cc2d,
       mirror_n1to4, mirror_p1to4 and device_array in
       signoff/primitives.toml, each with S and B on separate ports, and
       tests/test_generators.py (the nets of every dummy). vos_high_v is open
       under ``opamp:spec:*``.
   * - 2 X-lines and the kit's KLayout LVS reader (section 2)
     - Claimed: the kit's reader takes a device's X-line as a black box, so
       sizes go unchecked.
     - rejected
     - Sign-off's LVS extracts with Magic and compares with Netgen, not with
       that reader. The review's one-line probe matched 1 device and 4 ports.
     - The lvs items of signoff/primitives.toml, which report matched device
       counts (6 devices and 6 ports for pair_abba in ``make test``).
   * - 3 Centroid check cannot fail (section 3)
     - Grouping by gate net merges a mirror's reference with its outputs, so a
       misplaced reference passes; capacitor and resistor arrays have no gates
       and pass with nothing checked.
     - medium
     - Devices are told apart by gate, drain and source nets, capacitors by
       PLUS net, resistors by terminal nets; fewer than two devices in a
       declared group fails.
     - The centroid check of drape.checks, run by ``make checks`` on every
       primitive in ``make test``: the declared group of each cell is every
       device, told apart by gate net and diffusion nets traced from the port
       labels, and all six cells show 0.0000 um between centroids. The fault
       pair_aabb of signoff/primitives.toml (``D A A B B D``) fails it, as
       does the mirror drawn ``D A B B B B D`` in
       tests/test_layout_faults.py; tests/test_check_centroid.py holds
       0.004 um and 0.006 um offsets and an off-centre mirror reference.
       Capacitors are told apart by the PLUS net that reaches their MIM
       through Vmim and TopMetal1: cap_cmim_array_decoupling shows 0.0000 um
       between PLUS_A and PLUS_B, the planted cap_aabb (``A A B B`` and
       ``A A A A / B B B B``) fails it in tests/test_layout_faults.py, and
       tests/test_check_centroid.py shifts a capacitor by 0.004 um to
       0.006 um. A resistor is the set of PolyRes bodies whose two heads
       reach the same pair of nets; tests/test_check_centroid.py holds two
       resistors drawn ``A B B A`` (passes) and ``A A B B`` (fails) and
       shifts a body by 0.004 um to 0.006 um. No primitive declares a
       matched group of resistors yet, because rppd_array is one resistor
       in series.
   * - 4 HD3 from the hand-over under mismatch (section 4)
     - The hd3 swing always crosses the hand-over, where the offset difference
       of the two pairs appears as a step at the output; a nominal bench sees
       no step, yet a sizeable share of real parts would miss -66 dBc.
     - medium
     - Pairs sized for a sigma of VosN - VosP of at most 0.8 mV; stretch row
       hd3_mismatch holds all 30 samples to the limit.
     - The offset bench prints handover_step_v, and the project's own row
       handover_step_sigma holds its sigma to 0.8 mV. The pairs were first
       sized with the NMOS pair's unit 1.5 times wider and longer (0.929 mV
       with the library's unit, 0.793 mV after it on commit 2991c4f); row 22
       gives the sizing for a fresh draw. handover_step_sigma/schematic reads
       0.581 mV over 30 samples at tt (``signoff run signoff/opamp.toml`` on
       commit e4d76ca). The hd3 bench drives the hand-over twice a period:
       hd3/schematic reads -77.2 dBc at ff_hot, the worst corner, and the
       stretch row hd3_mismatch -75.3 dBc at the worst of 30 samples at tt
       (same run). The extracted op-amp is open under
       ``opamp:spec:handover_step_sigma`` and ``opamp:spec:hd3``.
   * - 5 Phase margin at ff_cold in the hand-over (section 5)
     - With both pairs on at ff_cold and low Cc, the crossover nears the
       second pole and the margin falls to about 52 degrees, unmeasured.
     - high
     - A nulling resistor per Miller capacitor, four times (1 + CL/Cc)/gm2;
       loopgain reports the least margin over the common-mode sweep; a diode
       in series with the floating NMOS class-AB device (row P7).
     - phase_margin/schematic: least 60.6 deg at ff_cold and 2.0 V over the
       six corners (``signoff run signoff/opamp.toml`` on commit 2991c4f),
       and with four Miller units a side since row 22, least 69.2 deg at
       ff_hot and 1.9 V, 70.4 deg at ff_cold (the same on commit e4d76ca);
       miller_cap_halved is caught by it at every corner (26.5 deg to 45.9 deg,
       commit e4d76ca). The extracted op-amp is open under
       ``opamp:spec:phase_margin``.
   * - 6 Supply current hot with low-sheet rppd (section 6)
     - Hot with low-sheet rppd, the bias draws up to 1.66 times its tt
       current, past 400 uA, and no corner combined the two.
     - high
     - Corner ff_hot added and the bias spread reported. drape.sizing runs
       the buffer at every corner and cuts the core current until the supply
       current at ff_hot is under 330 uA; the tt total came to 204.4 uA
       planned, and the core's spread at ff_hot to 1.43.
     - iq/schematic: 329.7 uA at ff_hot, the worst of the six corners
       (limit 400 uA; ``signoff run signoff/opamp.toml`` on commit b126887); ``make sizing`` prints the spread at every
       corner. The extracted op-amp is open under ``opamp:spec:iq``.
   * - 7 Dead start-up hidden from operating points (section 7)
     - A bias core with no working start-up looks fine at ``.op`` but stays
       off after a supply ramp; every bench began at an operating point.
     - medium
     - powerup ramps the supply from 0 V in 1 us and in 1 ms with ``uic``
       and reads the output 200 us after each ramp; row startup; fault
       startup_removed must fail it.
     - startup/schematic: 0.227 mV at ss_hot, the worst of six corners
       (limit 10 mV; ``signoff run signoff/opamp.toml`` on commit b126887). startup_removed is caught by startup_cold at
       every process (219.7 mV to 305.4 mV). In runs of the same bench outside
       CI without the branch, the core stayed off after the 1 us ramp at all
       eleven conditions tried, while after the 1 ms ramp at ff_hot it
       started by itself.
       The extracted op-amp is open under ``opamp:spec:startup``.
   * - 8 Mismatch coefficient about 20% low (section 8)
     - The offset budget used a small-sample reading below the kit's cards,
       and a 30-sample sigma reads low often enough to pass a bad design.
     - medium
     - AVT from the cards; sigma rows sized for a true 1.59 mV at most.
       drape.pelgrom reads AVT from the kit's mismatch cards (7 mV um for
       sg13_hv_nmos, 4.5 mV um for sg13_hv_pmos), which gives 0.674 mV for
       pair_abba and 0.433 mV for pair_cc2d at their default size.
     - Rows pair_abba_offset_sigma and pair_cc2d_offset_sigma, met on the
       extracted pairs: 0.551 mV and 0.440 mV over 30 samples at tt (limit
       2 mV; ``signoff run signoff/primitives.toml`` on commit d81984a). ``make compare`` holds each to the Pelgrom figure
       within the 0.999 band of a 30-sample sigma (ratios 0.817 and 1.016 in
       that run), and tests/test_pelgrom.py puts factors 0.55, 2 and 1.46
       outside it. The op-amp's offset rows are met on the schematic:
       1.010 mV, 1.019 mV and 0.603 mV at half the supply, 0.2 V and the
       supply less 0.2 V (``signoff run signoff/opamp.toml`` on commit 2991c4f), and tests/test_offset.py holds them within
       30% of Pelgrom's law for the pairs and the summing mirror referred to
       the input.
   * - 9 Current budget miscounted (section 9)
     - The steered tail was counted twice and bias branches left out; the
       fault named no device and could only lower the current.
     - low
     - The sizing plan sums every branch in units of the core current (bias
       5, input 6, summing 12, class-AB references 4, output 20), and
       class_ab_bias_shrunk shrinks the NMOS translinear reference so the
       output current rises.
     - ``make compare`` holds iq at tt within 15% of the plan (204.8 uA
       against 204.4 uA in ``signoff run signoff/opamp.toml`` on commit b126887), and tests/test_opamp.py puts 0.849 and
       1.151 of the plan outside. class_ab_bias_shrunk is caught by
       iq/schematic at ff_hot (501.6 uA) in the same run.
   * - 10 Op-amp faults caught by LVS (section 10)
     - Faults drawn only in the layout make LVS fail first, so a fault counts
       as caught whether or not its own row would see it.
     - medium
     - Faults edit the sizing file or the generator code that both views
       come from; each names its row, and signoff's faults check runs that
       row alone on the faulted build.
     - The faults check of ``signoff run signoff/opamp.toml`` on commit b126887: class_ab_bias_shrunk caught by spec:iq,
       startup_removed by spec:startup_cold. The layout is not drawn yet, so
       LVS has not run on a faulted build (``release2:cell:opamp_r2r``).
       miller_cap_halved is caught by spec:phase_margin at every corner
       (``signoff run signoff/opamp.toml`` on commit 2991c4f).
   * - 11 Start-up fault only fails off the CI corners (*Review of the op-amp's sizing file, schematic and floorplan*, section 11)
     - The only dead start-up seen was slow, cold and at 3.0 V, a crossing
       corner, so no CI corner is shown to leave a core without start-up
       dead, and a weak start-up branch would pass CI.
     - high
     - The locked row startup_cold runs powerup at -40 C and 3.0 V at every
       process corner, and startup_removed names that row. The lock was
       copied again with the row.
     - startup_cold/schematic: 0.089 mV at ff_cold (worst of the five
       processes at -40 C and 3.0 V; ``signoff run signoff/opamp.toml`` on commit b126887), and startup_removed caught by
       it at every process. The extracted op-amp is open under
       ``opamp:spec:startup_cold``.
   * - 12 A role missing from the sizing file (section 12)
     - Generators that skip an absent role build a smaller op-amp that LVS
       still finds clean; generators that refuse the file make a planted
       fault crash instead of fail.
     - medium
     - Every role is mandatory and checked; startup_removed patches the bias
       core's generator code.
     - drape.opamp.read_sizing refuses a missing, unknown or mistyped role
       (tests/test_opamp.py: a missing startup_kick or output_n, an unknown
       role, a wrong primitive, wrong ports); startup_removed leaves the
       roles in the sizing file and drops the branch in the generator code,
       so it builds and fails its row instead of crashing.
   * - 13 The fourth loop-gain point read a device value (section 13)
     - Locating the gm peak from @m values fails on the extracted netlist,
       whose devices are renumbered, and under a layout fault.
     - medium
     - loopgain sweeps the common mode from 0.2 V to the supply less 0.2 V in
       steps of at most 0.1 V, from ports only; gm_cm measures from ports and
       labelled nets. The locked descriptions of ugbw and phase_margin say so.
     - gm_variation/schematic: 14.9 % to 18.1 % over the six corners
       (``signoff run signoff/opamp.toml`` on commit 2991c4f), read from the ports. loopgain sweeps 0.2 V to the supply
       less 0.2 V in 0.1 V steps (27, 31 and 33 points) and refuses a list
       without half the supply; ugbw/schematic least 7.75 MHz at ss_hot over
       the six corners in the same run.
   * - 14 One default size cannot serve every role (section 14)
     - Mirrors serve the bias, the tail and steering and the summing stage at
       different sizes and ratios, and role cells drawn apart would escape the
       own layout checks.
     - medium
     - A generator draws any size the kit allows: the catalogue step
       describes every variant that the named cells ask for, and a size may
       be named as a cell of its own (pair_abba_4units). Each op-amp role
       will be such a cell. The mirror generator takes the ratio and the
       reference unit count, so the 1:1 steering mirror (``D B A A B D``) and
       the 1:4 mirrors come from one generator.
     - pair_abba_4units in the drc, lvs and pex items of
       signoff/primitives.toml, tests/test_sizes.py, and
       tests/test_generators.py (mirror ratios and a size sweep through
       build and realise). Rows mirror_n_ratio_error and
       mirror_p_ratio_error, met on the extracted 1:4 mirrors: at most
       0.0041 % and 0.0015 % over tt, ss_hot and ff_cold (limit 1 %; the
       signoff run of row 8), against below 1e-9 % on the schematic
       (``signoff sim signoff/primitives.toml mirror_n1to4_ratio
       --schematic`` and the same for mirror_p1to4_ratio);
       tests/test_mirror_ratio.py (the benches on wrong ratios). Not built
       yet: ``release2:cell:opamp_r2r`` (the role cells).
   * - 15 The rebuilt check compared a netlist with itself (section 15)
     - The netlist step overwrote the committed netlist, so a stale one would
       land unseen.
     - low
     - drape.netlist writes build/netlist/CELL.spice, which sign-off reads,
       and ``make cells`` copies it into cells/.
     - The rebuilt item of signoff/primitives.toml (cells/*.spice against
       build/netlist/*.spice). With cells/pair_abba.spice changed from w=60u
       to w=50u, ``signoff run signoff/primitives.toml --only rebuilt``
       failed with "cells/pair_abba.spice: differs from
       build/netlist/pair_abba.spice". The op-amp's netlist is not built yet:
       ``release2:cell:opamp_r2r``.
   * - 16 A tall PMOS island breaks the kit's LU.a rule (*Review of the
       op-amp's layout plan*, section 16)
     - A four-row array of 10 um fingers with a ring alone leaves its inner
       rows more than 20 um from an n-well tie. device_array_tall
       (`ABBA/BAAB` with dummy rows, 4 rows of 10 um fingers) drawn without a
       tap row reached 23.8 um and 26.0 um in the own latch-up check, and
       signoff's drc reported LU.a twice, from a temporary configuration on
       the tree of commit fee8765.
     - high
     - drape.build puts tap rows into the fewest row gaps that are symmetric
       about the array's middle, judged across the rows only, so that a cell
       drawn with ``ring = false`` in a wide island is tied as well, and
       refuses a finger that no tap row can reach. The own latch-up check
       also holds LU.a, and the ring check accepts tap pieces inside the
       ring.
     - The drc, lvs and pex items of device_array_tall in
       signoff/primitives.toml; ``make checks`` (latchup, ring and centroid
       on it); tests/test_row_layout.py; the planted fault tap_row_removed in
       tests/test_layout_faults.py; tests/test_check_latchup.py and
       tests/test_check_ring.py. The op-amp's islands and sources_p's role
       cell are open under ``release2:cell:opamp_r2r``.
   * - 17 A row of devices with different sources cannot be drawn in common
       centroid (section 17)
     - Units of different sources cannot share a diffusion, so the bias
       core's pair drawn as abutted units gives `D A B B B B D` and the
       one-unit class-AB pairs `D A B D`, neither with a common centroid.
     - high
     - device_row puts every unit of a row with more than one source net on
       a diffusion island of its own, all of one length, takes a pattern, and
       with ``split = true`` draws each unit as two of half the fingers in a
       mirrored row; a declared group whose pattern has no common centroid
       is refused.
     - The drc, lvs and pex items of device_row (`D B B A B B D`, NMOS) and
       device_row_pair_p (`D A B B A D`, PMOS) in signoff/primitives.toml;
       centroid and dummies on both in ``make checks``;
       tests/test_generators.py; the planted fault split_unmirrored in
       tests/test_layout_faults.py. The role cells of the op-amp are open
       under ``release2:cell:opamp_r2r``.
   * - 21 A bench reads a false operating point (*Review of the op-amp's
       layout plan*, section 21)
     - At ss_cold on the schematic, every stepping method of ``op`` failed
       and ngspice's 10 us transient fallback left the buffer far from the
       state that a supply ramp reaches (780.7 uA and an output 31 mV low in
       scratch runs on commit 208c2e5, against 183.6 uA), and the iq and
       loopgain benches read their figures from it unnoticed.
     - high
     - Every bench that starts from an operating point holds it for 10 us
       before its analysis, and drape.bench.state gives no figure when the
       supply current moved by more than 1 % or the output by more than
       0.5 mV, or when a hold is missing. ngspice's fallback runs 100 us in
       every deck. A hold proves that a state is kept, not that it is the
       only one; the powerup bench covers the start from zero supply.
     - tests/test_operating_point.py: iq and loopgain (at 1.5 V) at ss_cold
       within 5 % of the supply current after a 100 us ramp, and both
       benches forced onto a state on the way up (the fallback cut to 3 us)
       fail with the bench, the corner and what moved. tests/test_state.py
       for the limits and the lines, and a case for each post with its hold
       lines missing or moved.
   * - 22 The hand-over step sized without margin for a fresh draw (*Review
       of the op-amp's layout plan*, section 22)
     - The row allows 0.8 mV and Pelgrom's expectation of the step was
       0.774 mV, so CI's 30 samples read 0.791 mV and a draw of 200 samples
       with seed 20261226 read 0.8035 mV, a miss (commit 8e886ea). A netlist
       whose samples are drawn anew, such as the extracted one, could fail
       the row by chance.
     - high
     - The step is sized for an expectation of at most 0.8 mV / 1.26 =
       0.635 mV. drape.sizing.step computes it from operating points at tt
       at both ends of the step, with the threshold and current-factor
       mismatch of both pairs, the summing mirror and the folding sources,
       and ``make sizing`` stops with an error above 0.635 mV. The PMOS pair
       is drawn twice as wide and the NMOS pair twice as long as the
       library's unit, which brings the summing mirror's gm ratios at the
       two ends closer, and a fourth Miller unit a side keeps the margin at
       ff_cold. The expectation is now 0.591 mV. Degeneration of the summing
       mirror and a mirror at lower gm/ID were tried and not kept, because
       both take headroom that the summing branches lack at ff_hot (README,
       "Sizing for the hand-over step").
     - tests/test_sizing_step.py (the goal's edges either way, the parts by
       hand, the committed sizing, and the pairs of commit 8e886ea refused at
       0.774 mV); tests/test_offset.py compares CI's 30 samples with the
       expectation (0.5805 mV against 0.5905 mV). handover_step_sigma/schematic
       reads 0.5805 mV (``signoff run signoff/opamp.toml`` on commit
       e4d76ca). Outside CI, ``signoff sim signoff/opamp.toml offset
       --samples 300 --seed 20261226`` read 0.637 mV on the same netlist, a
       score and not a gate. The extracted op-amp is open under
       ``opamp:spec:handover_step_sigma``.
   * - 31 The buffer oscillates while the supply ramps (*Review of the
       op-amp's layout plan*, section 31)
     - On commit 67e4c42 the powerup bench's 1 ms ramp rang at about
       3.3 MHz while the supply passed 1.40 V to 1.75 V at fs, -40 C and
       3.0 V, and 1.37 V to 1.50 V at tt, which was most of the bench's
       time steps. Cause, from scratch loop-gain and operating-point runs on
       the schematic of commit 9235bfd (the same op-amp): below about 1.7 V
       at tt and 2.0 V at ss, -40 C each two-diode class-AB reference no
       longer fits under the supply, its current source falls into triode
       and the floating NMOS is off, so the output devices fall into weak
       inversion (2.6 uA each at 1.5 V and tt against 79 uA at 3.3 V). The
       output pole then falls below the crossover and the nulling zero moves
       into the right half-plane, while the PMOS pair still works: the least
       margin is -16.2 deg at 1.5 V (tt) and -61.3 deg at 1.75 V (ss,
       -40 C). The main loop is the unstable one; a charge kicked into GN
       with the loop open died out within 1 us.
     - high
     - The role tail_enable, a PMOS switch in the PMOS tail with its gate on
       XN, gives the input stage no current until the NMOS reference has
       pulled XN below the supply, so the loop has no gain while the output
       stage cannot be biased. Eight Miller units a side were tried and not
       kept (-18 deg at 1.5 V, 4.84 MHz of ugbw at ss_hot). powerup's
       abstol, vntol and trtol are back at ngspice's defaults; gear at a
       reltol of 1e-4 stays, because the start-up edges need it. The iq deck
       integrates with gear, because after the transient fallback at ss,
       -40 C and 3.0 V the trapezoidal rule left the first point of the hold
       20 % high. README, "Start-up at low supply".
     - The rows ringing and ringing_cold (at most 100 mV over every 5 us
       window of the 1 ms ramp after the supply passes 1.2 V) at the six
       corners and at -40 C and 3.0 V for every process, and at the four
       crossing corners (on the tree of commit 2290740); tests/test_powerup.py for the window
       search. Before the fix the row read 379.19 mV at fs, -40 C and 3.0 V,
       which ngspice's own reading of the saved waveform put at 379.23 mV.
       powerup's twelve runs took 79 s on two cores against 920 s before
       (side-by-side sign-off runs of commits 2290740 and 203dac2, README,
       "Sign-off and open items"). The extracted op-amp is open under
       ``opamp:spec:ringing``.
   * - P1 The kit's LU.b rule is weaker than the rule (project's own)
     - The kit's KLayout deck (ihp-sg13g2.drc, which signoff's drc runs)
       flags an N+ area only when the whole shape lies beyond 20 um of a
       tie. In a probe run outside CI, an N+ strip from 2 um to 50 um beside
       a ptap at 0 to 1 um was not flagged, and a 1 um square at 80 um was.
     - medium
     - The latchup check of drape.checks measures every part of the N+ area
       against the ties. On the same probe GDS it reported both areas, the
       strip as over 20 um from x = 21 um.
     - tests/test_check_latchup.py (ties at 19.99, 20.00 and 20.01 um along
       x, y and the diagonal, and a worst point between two ties) and ``make
       checks``, which prints the worst point of every cell (6.195 um in
       pair_abba).
   * - P2 Two wide Metal2 lines too close pass the kit's deck (project's own)
     - In the same probe, the kit's deck flagged a 1 um Metal2 line 0.22 um
       from a narrow one (M2.e) and a 1 um Metal1 line 0.20 um from a narrow
       one (M1.e), but not two 1 um Metal2 lines 0.21 um apart over 5 um,
       which M2.e forbids.
     - medium
     - The spacing check of drape.checks checks the whole layer against its
       wide parts with shielding off, for Metal1 to Metal5 and TopMetal2.
     - tests/test_check_spacing.py (two wide lines 0.219 um and 0.220 um
       apart, each rule 0.001 um inside and outside, width and run just past
       and short of their thresholds) and ``make checks``.
   * - P3 A ring with a gap or a dummy left out (project's own)
     - A tap ring that is open on one side, or a row that ends in a device
       instead of a dummy, passes DRC and LVS.
     - medium
     - The ring and dummies checks of drape.checks.
     - The fault ring_opened of signoff/primitives.toml (which fails ring
       and dummies on all six cells), the pair without its right dummy in
       tests/test_layout_faults.py, tests/test_check_ring.py and
       tests/test_check_dummies.py.
   * - P4 A paper figure that the derivation does not give (project's own)
     - *Distortion in Elementary Transistor Circuits*, section "Distortion in
       a MOST Differential Amplifier", puts the MOS pair's HD3 at 1.6 times
       the bipolar pair's at equal current swing. Derived with sympy from the
       two device laws, with the swing of one device over its own current in
       both, the pairs give x^2/32 and x^2/12, a ratio of 0.375.
     - low
     - None in the code: the derivation is kept, because FFTs of the exact
       square-root and tanh transfers agree with it. A ratio near 1.5
       appears only when the two swings are counted over different
       currents.
     - The listed miss ``test_mos_pair_against_bipolar_pair_example`` in
       tests/test_sansen.py (strict xfail).
   * - P5 The square-law model reads the pair's HD3 low (project's own)
     - At gm/ID near 19 the input pairs run in moderate inversion, where the
       transfer bends more than the square law. The extracted pair_abba
       shows HD3 4.9 dB above x^2/32 at x = 0.2 at tt (4.2 dB at ff_cold,
       5.4 dB at ss_hot), and pair_cc2d 3.3 dB to 4.1 dB. IIP3 lies 2.4 dB
       and the 1 dB compression point 2.2 dB below the model's.
     - low
     - None needed for the binding rows, which hold HD2. The stretch row
       pair_abba_hd3_model_error prints the gap at every corner, and
       doc/distortion.rst gives the departure over x from 0.05 to 0.39 with
       its cause.
     - ``bash .ci/run`` on a clean clone of commit 2d98988 for pair_abba,
       ``signoff sim signoff/primitives.toml pair_cc2d_hd`` on the same tree
       for pair_cc2d, and ``make study`` on commit 348e652 (the sweep,
       IIP3 and compression).
   * - P6 Degeneration of a substrate NMOS pair (project's own)
     - With the substrate on ground, a source resistor feeds back through gm
       and gmb, so the loop gain is (gm + gmb) RS, 1.23 times gm RS for
       pair_abba at tt. Sizing degeneration on gm RS overstates the loop
       gain that the resistors give, and the HD3 reduction with it.
     - low
     - The study sizes its rppd resistors on (gm + gmb) RS, measured on a
       source follower, and then b1/a1 follows 1/(1+T) within 0.005 % and
       HD3 falls as 1/(1+T) within 0.15 dB up to T = 5. The op-amp's sizing
       code must do the same where it degenerates a device.
     - ``make study`` on commit 348e652 (doc/distortion.rst, "Degeneration")
       and tests/test_study_degeneration.py; the op-amp's sizing:
       ``release2:sizing:gm_id``.
   * - P7 Impact ionisation reverses the open-loop gain at ff_cold (project's own)
     - At ff_cold, for common modes from 1.9 V to 2.5 V, the open-loop gain
       was negative at DC and loopgain refused the corner: the floating NMOS
       class-AB device runs at 2.3 V drain-source, and its impact-ionisation
       current, which follows its drain current as the output gates move,
       gave the output gates a negative conductance of about 8 nS, more than
       the cascodes' few nS.
     - high
     - The role class_ab_n_drain, a diode-connected NMOS of the class_ab_n
       unit in series with its drain, takes a gate-source voltage off its
       drain-source voltage. The runs that located it (open-loop AC, current
       injection at the output gates, and the kit's models copied with
       swimpact = 0) were scratch runs outside the repository, named in the
       README.
     - loopgain at all six corners (``signoff run signoff/opamp.toml`` on commit 2991c4f): ff_cold
       reads 60.6 deg least and no common mode is refused. The powerup bench
       needed tighter tolerances after this change (README, "Op-amp").
   * - P8 Summing branches out of saturation at ff_hot (project's own)
     - With the output devices in weak inversion, their gate-source
       voltages at ff_hot (0.42 V and 0.48 V) left the right-hand cascodes
       of the summing branches at 0.08 V and 0.10 V: the DC gain fell to
       66 dB where the PMOS pair works alone, the offset stepped by 2.1 mV
       across the hand-over, and hd3 read -66.04 dBc at ff_hot.
     - high
     - The output references at gm/ID 13 and 16, so both output gates sit
       about 0.09 V further from the rails. The cascodes still run below
       their saturation voltage at ff_hot (0.11 V to 0.16 V against 0.25 V
       to 0.30 V); the two sizings tried against that are in the README
       and were not kept, so the stretch rows open_loop_gain (81.5 dB) and
       psrr (52.7 dB) stay missed at ff_hot.
     - hd3/schematic -75.5 dBc at ff_hot (``signoff run
       signoff/opamp.toml`` on commit c665298); the misses are printed as
       notes of the same run.
   * - P9 The kit's smallest MIM units have a top plate below TM1.a (project's own)
     - The SG13_dev cmim PCell draws the TopMetal1 plate of a unit of 2 um
       or less a side 1.26 um wide, below the least TopMetal1 width of
       1.64 um; ``signoff run --only drc,lvs`` of a 1.14 um array, from a
       temporary configuration on the working tree before commit 12e209a,
       reported TM1.a on the plates and MIM.f (least MIM area 1.3 um2) on
       the units.
     - medium
     - drape.passives refuses a unit below 1.3 um2, and drape.build refuses
       a unit whose plate, as the catalogue step reads it from the PCell, is
       narrower than 1.64 um. The unit pitch follows the plate, so plates
       keep TM1.b where the PCell draws them past the MIM.
     - tests/test_passives.py (the 1.14 um and 2 um units refused with the
       rule in the message); signoff's drc and lvs on the sizes of its sweep
       and on 2.5 um units (commit 12e209a).
   * - P10 The capacitor centroid check compares PLUS nets only (project's own)
     - Two capacitors of a group on different MINUS nets pass, and a MIM
       plate counts in full where Metal5 lies under any point of it.
     - low
     - None yet: every capacitor array of the library has one Metal5 sheet
       under all its plates, which the lvs item of each cell holds. A
       matched pair of capacitors on two bottom plates would need both.
     - The lvs items of cap_cmim_array and cap_cmim_array_decoupling in
       signoff/primitives.toml.
   * - P11 The ring check's inner tap pieces (project's own)
     - A tap piece inside the ring passes the ring check whether or not it
       is tied to the ring, and a ring whose sides differ in width is
       flagged, since a piece poking out through the ring is found by growing
       the hole by the ring's narrowest side.
     - low
     - None yet: every tap row of the library is tied to the ring by its
       own Metal1 strip, and every ring is 0.7 um wide all round.
     - tests/test_check_ring.py (an inner strip inside, poking out, and a
       second ring).
   * - P12 Port labels off their tracks in short multi-row cells (project's own, issue 33)
     - drape.build put each Metal2 port label a fixed distance left of the
       Metal3 columns. In an array narrower than that distance, such as
       device_array at w = 2.2 um, l = 0.5 um, ng = 2 (the plan's NMOS lean
       unit) or at l = 0.45 um, the label landed left of its track: signoff's
       drc reported Pin.f_M2 and its lvs found 11 nets against 6, and
       drape.checks could not run centroid (commit 67e4c42, sizes tried as a
       new user would).
     - high
     - The label stays left of the columns but never past the start of its
       track. Every default cell's layout is unchanged byte for byte.
     - The five short cells device_array_lean_n, device_array_short,
       device_array_tall_short, device_array_abc_p and pair_cc2d_short in
       signoff/primitives.toml (drc, lvs, pex); tests/test_drawn_sizes.py
       (nine sizes through every own check, and the planted fault
       label_off_track, which must make the checks fail).
   * - P13 A matched device_array without a common centroid (project's own, issue 33)
     - ``device_array rows=AB/AB`` and ``rows=AAB/ABB`` were built although
       their devices are declared one matched group; the own centroid check
       put A and B 2.76 um apart.
     - medium
     - device_array refuses rows whose devices differ in mean row or mean
       column while ``matched = true``, naming rows, and takes
       ``matched = false``. The op-amp's sources_p and sources_n, which
       are not common-centroid, say ``matched = false`` in the sizing file.
     - tests/test_generators.py (a pattern one slot off a centroid and its
       mirror, misses in rows only and in columns only, matched = false).
   * - P14 Net names that differ only in case (project's own, issue 33)
     - device_row took ``nets=A=DA,G,S/B=da,G,S`` and a source named ``b``
       beside the ring's B. signoff's lvs, which folds case, then stopped on
       a subcircuit that names a port twice.
     - medium
     - Every generator that takes nets refuses two nets that differ only in
       case and a net that is B in any case, naming nets.
     - tests/test_generators.py (both orders of each spelling).
   * - P15 Four readers of settings, and checks held to the default size (project's own, issue 33)
     - The catalogue step split its settings on spaces while drape.build
       took a value with spaces, so ``pattern=B A B`` and
       ``nets=A=X,G,S1 B=Y,G,S2`` passed one step and failed the other.
       drape.checks took no settings and judged a two-capacitor
       cap_cmim_array by the one-capacitor default, printing N/A centroid
       with exit 0.
     - medium
     - One reader (drape.library.read_settings) serves the catalogue step,
       drape.build, drape.netlist and drape.checks, and a value may hold
       spaces in all four. drape.checks takes ``--set``, and a GDS whose
       labels are not the library cell's ports at those settings gets no
       N/A and no declared group, so centroid cannot run on it without
       ``--group``.
     - tests/test_settings.py (the same refusal from all four, and three
       spaced values through every step); tests/test_check_applies.py.
   * - P16 The netlist step wrote sizes that the layout step refuses (project's own, issue 33)
     - drape.netlist wrote device_array_tall at w = 80 um, whose 40 um
       finger drape.build refuses at the tap rows' reach, and the messages
       printed 20.0 um against 20 um and 1.3 um2 against 1.3 um2.
     - low
     - The refusals that need the catalogue (the tap rows' reach and the
       cap_cmim top plate) live in drape.plan.plan_cell, which drape.build
       and drape.netlist both call. Messages print every digit that a value
       has (20.045 um, 1.2996 um2).
     - tests/test_sizes.py (sizes either side of three reach edges and of
       the top plate, with one message from both steps; a missing
       catalogue).
   * - P17 PMOS tail in triode at ss, -40 C, 3.0 V (issue 39)
     - The switch took the tail's headroom: gm_variation 22.5 %.
     - high
     - SW sits one PMOS source-gate voltage below the supply.
     - ``signoff sim`` gm_cm there, commit eeef103; extracted:
       ``release2:crossings:opamp``.
   * - R2.1 Start-up never tested slow and cold at low supply (second review, case 1)
     - No sign-off corner is slow and cold at 3.0 V, and the crossing run
       uses only iq, an operating point, so a start-up that fails there (or a
       common-mode dead zone) would go unseen.
     - high
     - The op-amp's crossing run includes powerup, gm_cm and loopgain at the
       crossing corners, ss at 3.0 V and -40 C among them, against their
       existing limits, repeated before each op-amp release.
     - signoff/opamp_crossings.toml, run with ``signoff sim`` outside CI. On
       the schematic iq, powerup (startup and startup_cold), gm_cm and
       loopgain meet their rows at all five crossing corners (the op-amp of
       commit 62defc2 with the benches of commit eeef103; the README's
       table). The run on the extracted
       netlist is open under ``release2:crossings:opamp``.
   * - R2.2 The loop-gain bench can miss the hand-over (second review, case 2)
     - The hand-over voltage is not tied to the three loopgain points, so at a
       fast corner all three can see one pair while the gm peak between them
       takes the margin below the limit.
     - high
     - At first the gm_cm sweep was to find the common mode of greatest gm
       for loopgain to add as a fourth point. Finding 13 replaced that with a
       loopgain sweep from 0.2 V to the supply less 0.2 V in steps of at most
       0.1 V, which holds the gm peak at every corner and reads only ports.
     - The loopgain bench as in row 13. At every corner the least ugbw lies
       at 0.2 V and the least margin between 2.0 V and 2.2 V, in the
       hand-over (``signoff run signoff/opamp.toml`` on commit 2991c4f).

Status of the covers
--------------------

The covers that run today are signoff's drc, lvs, pex and rebuilt items of
the six primitive cells, the offset and mirror-ratio rows of the four cells
that carry them, the distortion rows of the two pairs, the faults pair_aabb
and ring_opened, ``make checks``, ``make compare`` and the tests in tests/,
all run by ``make test``, and ``make study``, which runs outside CI. The
op-amp is held on its schematic by the iq, powerup, offset, gm_cm,
loopgain, hd3, swing, slew, steps, psrr, cmrr and noise benches and by three
faults in signoff/opamp.toml. Its layout and the layouts of cap_cmim_array
and rppd_array are not built yet, so their rows are covered only by their
pending rows. R2.1 is
simulated on the schematic only, outside CI. The
severities of R2.1 and R2.2 are the project's own rating, since the second
review gave none.
