Distortion of the input pair
============================

The op-amp's NMOS input pair is pair_abba: two units a side of sg13_hv_nmos,
60 um by 1.8 um, biased here at 15 uA a device from an ideal 30 uA tail, with
both drains held 0.5 V below the 3.3 V supply. This guide compares its
extracted layout with the weak-distortion analysis of W. Sansen,
*Distortion in Elementary Transistor Circuits* (IEEE Transactions on Circuits
and Systems II, 1999), which drape.sansen derives again with sympy. You can
use it to judge how far the square-law formulas of that paper carry for a
pair that runs in moderate inversion, and how the pair's mismatch shows up
as second harmonic.

Running the study
-----------------

Run ``make study`` from the project's root. It extracts pair_abba with
``signoff extract signoff/primitives.toml pair_abba`` and runs
``python -m drape.study``, which drives ngspice 45 through spicelib with the
compatibility mode unset, one ngspice thread a run and one run folder a
worker (build/study/). It writes build/study/*.json, the figures in
doc/figures/ and the tables in doc/distortion_results.rst. Every figure and
table names the command and the commit that made it. The three parts take
about 300 ngspice runs, a few minutes on 8 cores. ``--only pair``,
``--only degeneration`` or ``--only probe`` runs one part, and ``--workers
N`` sets the number of parallel runs.

The relative current swing x is the peak AC current of one device over its
DC current. The drive for a given x is set from gm and ID measured in a DC
run of the same netlist, V = 2 x ID / gm, and the x in the tables is the one
measured from the fundamental. Harmonics are read from the differential drain
current by drape.spectrum: a whole number of periods after one period of
settling, resampled on a uniform grid and read by an FFT without a window.

The model
---------

drape.sansen writes each device law as a power series of the output current
in the input voltage and expresses HD2 and HD3 in x:

.. list-table::
   :header-rows: 1

   * - circuit
     - HD2
     - HD3
   * - MOS stage (square law)
     - x/8
     - 0
   * - MOS pair (square law)
     - 0
     - x^2/32
   * - bipolar stage
     - x/4
     - x^2/24
   * - bipolar pair
     - 0
     - x^2/12

IM3 is 3 HD3, IIP3 is sqrt(4/3 |a1/a3|), and the 1 dB compression point is
sqrt(4/3 (1 - 10^(-1/20)) |a1/a3|), about 9.6 dB below IIP3. Series feedback
with a loop gain T turns a1, a2, a3 into b1 = a1/(1+T), b2 = a2/(1+T)^3 and
b3 = (a3 (1+T) - 2 a2^2 T / a1)/(1+T)^5, so a pair's HD3 at equal output
swing falls as 1/(1+T). The model's operating point is the measured one: the
effective overdrive Vov = 2 ID / gm that a square-law device would need for
the measured gm.

The paper's section "Distortion in a MOST Differential Amplifier" states that
the MOS pair gives 1.6 times the HD3 of the bipolar pair at equal swing. The
derivation gives x^2/32 against x^2/12 when both swings are counted over the
current of one device, so tests/test_sansen.py keeps that example as a listed
miss (doc/design_review.rst, row P4).

Results
-------

.. include:: distortion_results.rst

.. figure:: figures/study_pair.png

   HD2, HD3 and IM3 against x beside the model (left), and the output
   fundamental and IM3 against the input amplitude with the slope-1 and
   slope-3 lines that meet at IIP3 (right).

.. figure:: figures/study_degeneration.png

   HD3 and the effective transconductance of the pair degenerated with rppd
   resistors, against the loop gain T.

.. figure:: figures/study_probe.png

   Signed HD2 against the input offset of each Monte Carlo sample, with the
   fitted line and the line HD2 = 6 HD3 Vos / V (left), and the offsets
   beside Pelgrom's sigma (right).

Where the pair departs from the square law
------------------------------------------

The figures in this section are those of the tables above, except the 1 dB
points of the exact square-root and tanh transfers, which come from their
FFTs in closed form.

At gm/ID of about 19 the pair runs in moderate inversion, where the transfer
lies between the square law and the exponential law. Its HD3 follows about
x^2/18.5 at small swing, 4.8 dB above x^2/32 and 3.7 dB below the bipolar
pair's x^2/12, which is the weak-inversion limit. Mobility reduction would
lower HD3 a little below the square law, so the excess comes from the
exponential part of the transfer. The excess grows to 5.3 dB at x = 0.39,
where the higher terms of the series add to HD3.

IIP3 lies 2.4 dB below the model, half the HD3 excess, as it must since IIP3
goes as |a1/a3|^(1/2). The 1 dB compression point comes at 0.84 times
2 ID / gm, 2.2 dB below the third-order estimate of 1.08 times, and between
the exact square-law pair (1.04 times) and the exact tanh pair (0.71 times).
IM3 stays within 0.05 dB of 3 HD3 (9.54 dB) up to x = 0.2.

The matched pair's HD2 is not zero in the extracted layout. It follows
6 HD3 Vos / V with the 8 uV input offset that the layout's asymmetry leaves,
so the CI row pair_abba_hd2 (-106 dBc at tt) measures that offset.

Degeneration
------------

pair_abba's two devices share one source net, so the degenerated pair is
built from two instances of the extracted cell, each using its device A with
device B held off, and the kit's rppd model as the source resistors. These
resistors are schematic elements of the study, not an extracted layout,
because rppd_array is not built yet. The substrate of each device stays on
ground, so the source moves with the signal and the body effect adds gmb to
the feedback: the loop gain is T = (gm + gmb) RS, with (gm + gmb)/gm = 1.23
measured on a source follower. On that loop gain the effective
transconductance follows 1/(1+T) within 0.005 %, and HD3(T)/HD3(0) follows
1/(1+T) within 0.15 dB up to T = 5. HD3 itself keeps an excess of 4.9 dB to 5.0 dB
over the square law at every T. An ideal resistor of the same value at T = 5 gives
the same HD3 within 1e-5 dB, so the rppd's own nonlinearity does not show at
this bias.

Matching probe
--------------

An input offset added to a pair whose transfer is odd gives HD2 = 6 HD3 Vos
/ V to first order. The probe runs 120 fixed-seed Monte Carlo samples with
the kit's mismatch models at tt, reads each sample's offset from a DC sweep
and its HD2 with its sign (the phase of the second harmonic against the
fundamental) from a transient at the nominal amplitude for x = 0.2. The
fitted slope lies within 0.13 % of 6 HD3 / V with the measured HD3, and the
next term of the series, 10 HD5, closes the gap. So an HD2 reading at a
known swing gives the pair's offset to about 7 uV, the scatter about the
fit. The offset sigma of the 120 samples is 0.90 of the Pelgrom figure with
the kit's AVT, and seeds 1 to 30 give the 0.551 mV of the CI row.

Crossing corners
----------------

The crossing corners of signoff/crossings.corners.toml (ss_cold,
ff_hot_low_supply, ss_low_passives and ff_high_passives) were run once,
outside CI, through signoff/primitives_crossings.toml, which includes
signoff/primitives.toml and the crossing corners. Each bench ran with
``signoff sim signoff/primitives_crossings.toml BENCH --samples 0`` on the
tree of commit 2d98988 with that configuration added. The mirror benches are
the primitives' shortest, and every other bench ran as well. Every row is met
at every crossing corner:

.. list-table::
   :header-rows: 1

   * - row (limit)
     - worst over the 4 crossing corners
     - corner
     - worst over the CI corners
   * - mirror_n_ratio_error (at most 1 %)
     - 0.0039 %
     - ss_cold
     - 0.0041 % (ff_cold)
   * - mirror_p_ratio_error (at most 1 %)
     - 0.0014 %
     - ss_cold
     - 0.0015 % (ff_cold)
   * - pair_abba_hd2 (at most -80 dBc)
     - -105.7 dBc
     - ss_cold
     - -105.4 dBc (ff_cold)
   * - pair_cc2d_hd2 (at most -80 dBc)
     - -118.2 dBc
     - ss_cold
     - -118.3 dBc (ff_cold)

The nominal offsets without mismatch stay between 7.9 uV and 8.2 uV for
pair_abba and between -3.1 uV and -3.0 uV for pair_cc2d at all seven
corners. The offset sigma rows are read over mismatch samples at tt only, so
the crossing corners do not bear on them. The stretch rows at the crossing
corners: pair_abba_hd3 from -54.03 dBc (ss_cold) to -52.65 dBc
(ff_hot_low_supply), its excess over the square law from 4.1 dB to 5.5 dB,
and IM3 over HD3 from 9.54 dB to 9.60 dB.

The passive arrays were run once at the same four corners, outside CI, on
the tree of commit 67e4c42, on the netlists that signoff extracts with
capacitance only. Each of the two benches ran with the following command,
with cap_cmim_array_value or rppd_array_value as BENCH:

``signoff sim signoff/primitives_crossings.toml BENCH --corner ss_cold,ff_hot_low_supply,ss_low_passives,ff_high_passives --samples 0 -j 1``

A corner that names no res or cap section takes the typical one.
cap_cmim_array_c and rppd_array_r are measured rows without a limit in
signoff/primitives.limits.toml, so no limit applies at any of the four
corners:

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply
     - temperature
     - res/cap section
     - capacitance (cap_cmim_array_c)
     - resistance (rppd_array_r)
   * - ss_cold
     - ss
     - 3.0 V
     - -40 C
     - typ/typ
     - 2.5394 pF
     - 4094.82 ohm
   * - ff_hot_low_supply
     - ff
     - 3.0 V
     - 125 C
     - typ/typ
     - 2.5409 pF
     - 4206.01 ohm
   * - ss_low_passives
     - ss
     - 3.3 V
     - 27 C
     - bcs/bcs
     - 2.2880 pF
     - 3723.38 ohm
   * - ff_high_passives
     - ff
     - 3.3 V
     - 27 C
     - wcs/wcs
     - 2.7920 pF
     - 4535.24 ohm

Between ss_cold and ff_hot_low_supply only the temperature moves the values,
by 0.06 % for the capacitor and 2.7 % for the resistor, so the res and cap
sections set the spread. At ss_low_passives, drape.bench.passives gives
2.2811 pF and 3723.36 ohm from the kit's model cards. The capacitor reads
6.84 fF (0.30 %) above its hand value, which is the wiring capacitance that
Magic's extraction adds between PLUS and MINUS, and the resistor reads
0.02 ohm above its own. The tool reads its corners from a limits file that
must hold tt, so it was run with ``--limits`` on a scratch file that holds
tt and the four crossing corners.
