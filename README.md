# drape-cells

drape-cells is a library of analog layout primitives on the thick-oxide devices of IHP SG13G2 (sg13_hv_nmos, sg13_hv_pmos, rppd and cap_cmim). Each cell is described once by its parameters, and its layout and its schematic netlist are generated from that description, so LVS compares two views that were made apart. A 3.3 V rail-to-rail op-amp (opamp_r2r) will be assembled from the same cells.

## Cells

| cell | devices | pattern | ports |
| --- | --- | --- | --- |
| pair_abba | sg13_hv_nmos, 2 units per side, w = 60 um, l = 1.8 um, 8 fingers a unit | `D A B B A D` | G1 G2 D1 D2 S B |
| pair_abba_4units | pair_abba at 4 units per side | `D A B B A A B B A D` | G1 G2 D1 D2 S B |
| pair_cc2d | sg13_hv_pmos, 2 units per side in two rows, w = 60 um, l = 1.8 um, 8 fingers a unit | `D A B D / D B A D` | G1 G2 D1 D2 S B |
| mirror_n1to4 | sg13_hv_nmos, 1 reference and 4 output units, w = 6 um, l = 4 um, 2 fingers a unit | `D B B A B B D` | IN OUT S B |
| mirror_p1to4 | sg13_hv_pmos, as mirror_n1to4 with w = 12 um | `D B B A B B D` | IN OUT S B |
| device_array | sg13_hv_nmos, devices A and B on a 2 by 2 grid, w = 10 um, l = 1 um, 2 fingers a unit | `D D D D / D A B D / D B A D / D D D D` | DA GA DB GB S B |
| device_array_tall | sg13_hv_pmos, devices A and B on a 4 by 2 grid of 10 um fingers (w = 20 um, l = 4 um, 2 fingers a unit), about 41 um of rows with a tap row through the middle, as the op-amp's sources_p needs | `D D D D D D / D A B B A D / D B A A B D / D D D D D D` | DA GA DB GB S B |
| device_row | sg13_hv_nmos, the bias core's 1:4 pair: A (drain and gate NB, source VSS) and B (drain PB, gate NB, source RS), w = 19.8 um, l = 4 um, 2 fingers a unit, every unit on a diffusion island of its own | `D B B A B B D` | NB VSS PB RS B |
| device_row_pair_p | sg13_hv_pmos, two devices of one unit of w = 96.8 um, l = 1 um, 8 fingers, each split into two units of 4 fingers: A (drain and gate XP, source XP1) and B (drain GN, gate XP, source GP), the class-AB reference and the device that it mirrors | `D A B B A D` | XP XP1 GN GP B |
| device_array_lean_n | sg13_hv_nmos, devices A and B on a 2 by 2 grid, w = 2.2 um, l = 0.5 um, 2 fingers a unit, whose fingers of 1.1 um are too narrow for their source and drain tracks, so those run below each row | `D D D D / D A B D / D B A D / D D D D` | DA GA DB GB S B |
| device_array_short | sg13_hv_nmos, device_array at the least length, w = 10 um, l = 0.45 um, 2 fingers a unit | `D D D D / D A B D / D B A D / D D D D` | DA GA DB GB S B |
| device_array_tall_short | sg13_hv_pmos, device_array_tall at the least length, w = 20 um, l = 0.4 um, 2 fingers a unit, with its tap row through the middle | `D D D D D D / D A B B A D / D B A A B D / D D D D D D` | DA GA DB GB S B |
| device_array_abc_p | sg13_hv_pmos, devices A, B and C on a 3 by 2 grid, w = 10 um, l = 0.4 um, 2 fingers a unit | `D D D D D / D A B C D / D C B A D / D D D D D` | DA GA DB GB DC GC S B |
| pair_cc2d_short | sg13_hv_pmos, pair_cc2d with 2 units per side in two rows, w = 4 um, l = 0.4 um, 2 fingers a unit, whose fingers of 2 um put the source and drain tracks below each row, as in device_array_lean_n | `D A B D / D B A D` | G1 G2 D1 D2 S B |
| pair_abba_island | pair_abba drawn with `ring = false`, inside a ptap ring drawn by ring_substrate 3 um outside its frame | `D A B B A D` | G1 G2 D1 D2 S B |
| pair_cc2d_island | pair_cc2d drawn with `ring = false`, inside an ntap ring drawn by ring_nwell 3 um outside its frame | `D A B D / D B A D` | G1 G2 D1 D2 S B |
| cap_cmim_array | cap_cmim, 4 units of 20 um by 21 um in parallel on a 2 by 2 grid (the op-amp's Miller capacitor) | `A A / A A` | PLUS MINUS |
| cap_cmim_array_decoupling | cap_cmim, two capacitors of 4 units of 20 um by 21 um in common centroid (the op-amp's bias_decoupling_n and startup_decoupling, which share VSS) | `A B A B / B A B A` | PLUS_A PLUS_B MINUS |
| rppd_array | rppd, 1 segment of w = 1 um, l = 15.8 um (the op-amp's nulling resistor) | `D R D` | P N B |
| rppd_array_bias | rppd, 4 segments of w = 1 um, l = 16.15 um in series (the op-amp's bias resistor folded) | `D R R R R D` | P N B |

A pattern is read left to right and top to bottom, with rows separated by `/`. The units of a row abut, so neighbouring units share a source diffusion, and every row has a dummy (D) at both ends. A dummy beside a device has its drain and source on S and its gate on B, which holds it off without shorting S to B. A dummy in a row of dummies has every terminal on B. The schematic lists every dummy, because signoff's LVS keeps such a device.

NMOS cells sit in a closed ptap ring and PMOS cells in a closed ntap ring inside an n-well that covers the whole cell. The ring is port B in both cases, so B is the n-well net of a PMOS cell. The ports are labelled on Metal2, on the lowest track of their net, and B on the ring's Metal1. Inside a row, Metal2 tracks run over the diffusion (source and drains) and above the gate strap (gates), and Metal3 columns near the middle join the tracks of a net across rows. Where a finger is too narrow for its tracks, they run below the row instead.

| generator | parameters | notes |
| --- | --- | --- |
| pair_abba | device, w, l, ng, units_per_side | NMOS only; units_per_side even |
| pair_cc2d | device, w, l, ng, units_per_side | PMOS only; each row holds units_per_side units, A and B alternating and crossed between the rows |
| mirror | device, w, l, ng, ratio, reference_units | A is the diode-connected reference (drain and gate on IN), B the outputs (drain OUT, gate IN); the row is symmetric about its middle, so the reference and output counts cannot both be odd (1:1 takes `reference_units=2`, `D B A A B D`) |
| device_array | device, w, l, ng, rows, matched, ring | rows such as `AB/BA`, capital letters other than D, spaces ignored; a full row of dummies is added above and below; device L has ports DL and GL; with `matched = true` (the default) the devices are one matched group, and rows in which they do not share the mean row and the mean column of their slots are refused |
| device_row | device, w, l, ng, pattern, nets, split, matched, ring | one row such as `BBABB`, with a dummy added at each end; nets gives each device's drain, gate and source as `A=DRAIN,GATE,SOURCE B=...` (spaces or `/` between devices), and the ports are those nets and B; two nets that differ only in case, or a net that is B in any case, are refused, because signoff's LVS does not tell such names apart; `split = true` draws each unit as two of half the width and fingers and mirrors the row, so `AB` becomes `D A B B A D`; with `matched = true` (the default) the devices are one matched group and a pattern without a common centroid is refused |
| cap_cmim_array | w, l, count, columns, capacitors, ring | count units to each capacitor, in rows of `columns` units; one capacitor may leave its last row short; two need an even count and a full grid; no ring in either case |
| rppd_array | w, l, count, ring | count segments of w by l um in series |

Every generator but cap_cmim_array, which holds no diffusion, takes `ring = false` for a cell that stands inside a block's ring. The tap diffusion of the ring is then left out and its Metal1 kept, on B, as a frame that the end dummies' gates and the dummy rows are tied to, and that the block joins to its own ring; a PMOS cell keeps its n-well. The own checks ring, latchup and dummies do not apply to such a cell, because its ties are the block's. pair_abba_island and pair_cc2d_island are signed off to show that such a cell, placed in a ring of ring_substrate or ring_nwell and tied to it by a Metal1 strap on each side, is clean in drc and lvs.

### Rows of different sources and tap rows

device_row draws one row of units. Where all its devices share a source net, the units abut and share it, as in the other cells. Where they do not, every unit, the two dummies included, stands on a diffusion island of its own, all of one length and 0.6 um apart, and the dummies have every terminal on B. The islands keep a common-centroid pattern such as `D B B A B B D` possible for devices of different sources. A device of one unit can only share a centroid with another when it is split, so the op-amp's one-unit pairs are drawn `D A B B A D` with `split = true`. The pSD of PMOS islands is joined across the gaps, which would otherwise be narrower than pSD.b.

An array whose rows stand farther from the ring than the kit's latch-up distance (LU.a for P+ Activ in NWell, LU.b for N+ Activ outside it, 20 um each) gets tap rows: a strip of tap diffusion in the gap between two rows, 1 um clear of both, under the array's ThickGateOx and tied to the ring on Metal1. drape.build puts them into the fewest gaps that are symmetric about the array's middle (the middle gap of an even row count, the two middle gaps of an odd one), so the pattern keeps its centroid. The distance is judged across the rows only, as if the ring's sides were far away, because a cell drawn with `ring = false` may stand in an island much wider than itself. device_array_tall is the case that needs one; without it, its inner rows reach 23.8 um and 26.0 um from the nearest n-well tie, and the kit's LU.a flags both (the own latch-up check on the planted fault tap_row_removed in CI, and signoff's drc once on the same drawing, from a configuration that is not kept, on the tree of commit fee8765).

A finger too long for any tap row to reach is refused by drape.build and drape.netlist alike, with its distance from the nearest tie in the message. The gate tracks above a row add to that distance, so the longest finger differs from cell to cell. With two fingers a unit:

| cell | longest finger drawn | the next 0.1 um is refused at |
| --- | --- | --- |
| device_array, NMOS, `AB/BA` | 35.1 um | 20.045 um |
| device_array, PMOS, `AB/BA` | 35.0 um | 20.045 um |
| device_row, NMOS, the default `BBABB` | 36.0 um | 20.045 um |
| device_row, PMOS, `AB` with `split = true` | 35.9 um | 20.045 um |

The figures come from drape.plan.plan_cell on catalogue entries of each width in steps of 0.1 um at l = 1 um, on the tree of commit 5a5cefb. The length does not move them: the NMOS device_row reads the same at l = 4 um. tests/test_sizes.py builds and netlists the device_array and the NMOS device_row on both sides of their edges, and device_array_tall (PMOS, `ABBA/BAAB`) at 35.0 um and 35.1 um.

The defaults are the units that the op-amp's sizing starts from. Its input pairs scale them for the hand-over offset step (see Op-amp): the NMOS pair 1.5 times wider and twice as long, the PMOS pair twice as wide. The mirror and device_array sizes are first choices that the sizing code of the op-amp will revisit. The rings are drawn by ring_substrate and ring_nwell in drape/build.py, which every cell with a ring calls. They are not cells of their own, because a ring alone holds no device and signoff's LVS refuses a schematic without one.

### Passive arrays

cap_cmim_array places the kit's cap_cmim units on a grid over one Metal5 sheet, which joins their bottom plates as MINUS. The units stand 1.2 um apart, or farther where the kit's top plate needs it to keep the TopMetal1 space of 1.64 um (TM1.b). The top plates of one capacitor are bridged to their neighbours on TopMetal1 and labelled PLUS. Two capacitors share MINUS and are placed in common centroid, with slot (r, c) and slot (R-1-r, C-1-c) of an R by C grid holding the same capacitor, so both have the grid's centre as their centroid. Their top plates run on TopMetal1 buses in the gaps between the rows and outside them, A and B in turn, with each unit stubbed to the bus of its own capacitor beside its row. The A buses are joined on the left and the B buses on the right, so no bus crosses another. PLUS_A and PLUS_B are labelled on a top plate of each, and MINUS on the Metal5 sheet. A capacitor array holds no diffusion, because it is meant to stand over other cells on Metal5 and TopMetal1 only, so it has no ring. Note that the schematic lists the top plate first, as the kit's cap_cmim and signoff's LVS expect.

rppd_array places count rppd segments side by side, 1 um apart, with a dummy segment at each end, inside a closed ptap ring on B. The segments are joined in series by Metal1 straps between their heads, at the top after the first segment and then alternately at the bottom and the top, so P is the bottom head of the first segment and N the free head of the last. Both heads of each dummy are tied to the ring. P and N are labelled on their Metal1 heads and B on the ring. The schematic lists the active segments only, because a dummy with every terminal on B is a shorted device, which signoff's LVS drops.

The generators refuse a unit below the kit's least side (1.14 um for cap_cmim, 0.5 um for the width and length of rppd), off the PCells' 5 nm grid, or, for cap_cmim, below the least MIM area of 1.3 um2 (MIM.f). Below about 2.5 um a side, the kit's PCell draws the top plate of a cap_cmim 1.26 um wide, narrower than TopMetal1's least width of 1.64 um (TM1.a), so drape.build refuses such a unit with the plate's size in the message. The sizes of tests/test_passives.py, from 5 um by 7.5 um capacitors to 0.5 um by 0.5 um resistors, are built, realised and checked by the own layout checks in CI. They and 2.5 um units were also passed through signoff's drc and lvs on commit 12e209a, with a configuration for each size that is not kept.

The op-amp's sizing writes its bias resistor as one segment of 64.6 um. rppd_array_bias draws the same body length in four segments of 16.15 um, which adds six heads of 35 ohm (210 ohm, 1.3 %) to its 16.7 kohm. The op-amp's role cells, which follow its sizing file, are not drawn yet.

## Set-up

You need the tools of the machine image on PATH: KLayout with the SG13_dev PCells, Magic, Netgen, ngspice 45, `python3.11`, the kit at `$PDK_ROOT/ihp-sg13g2` (PDK_ROOT defaults to /opt/pdk), and `signoff`, the sign-off command that judges the built cells. Two commands do the rest:

```
make        # builds every layout and netlist and the sizing file, then runs signoff on them
make test   # builds, runs the tests and the layout checks, then signoff/primitives.toml and signoff/opamp.toml whole
```

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list. signoff/primitives.toml passes today, with its 20 cells clean in drc, lvs and pex (`bash .ci/run` on a clean clone of commit 5db6bcc, 1,509 tests passed and 3 listed misses, test stage 1,427 s on 8 cores). signoff/opamp.toml ends open, because the op-amp is held on its schematic until its layout is drawn and several of its benches are not written yet; signoff/pending lists those rows with the parts of the plan that are not built.

Every make target sets PDK=ihp-sg13g2, because the machine's default PDK is another kit. CI runs `.ci/run`, which installs the two virtual environments, builds everything from source, runs `make test`, and prints signoff/pending and the time of each stage.

## Environments

| environment | holds | used for |
| --- | --- | --- |
| .venv (Python 3.11) | klayout, numpy, sympy, spicelib, matplotlib, pytest (requirements.txt) | netlists, layout checks, distortion figures, the study and tests |
| .venv-laygo2 (Python 3.11) | laygo2 0.6.9, numpy, matplotlib, pyyaml (requirements-laygo2.txt) | placement and routing |
| `klayout -zz -r` | KLayout's own Python with the kit's PCell library | catalogue and realise steps |

laygo2 imports numpy and matplotlib without declaring them, so its environment installs both beside it. Every package that the plan names (numpy, scipy, sympy, spicelib, matplotlib, klayout, pytest, laygo2) is served by PyPI. spicelib brings scipy with it.

## Flow

| step | command | writes |
| --- | --- | --- |
| catalogue | `klayout -zz -r layout/catalogue.py -rd cells="CELL NAME=VALUE ...;CELL ..."` | build/catalogue/VARIANT.json: outline, diffusion strips, gates and pSD of each MOS variant that the named cells use, the MIM, Metal5 and TopMetal1 boxes of each cap_cmim, and the body and Metal1 heads of each rppd |
| place and route | `.venv-laygo2/bin/python -m drape.build CELL` | build/layout/CELL.json: devices with PCell parameters and transforms, wires, vias, labels |
| realise | `klayout -zz -r layout/realize.py` | build/gds/CELL.gds |
| netlist | `.venv/bin/python -m drape.netlist CELL` | build/netlist/CELL.spice, which sign-off reads; the step reads the catalogue (`--catalogue`, build/catalogue by default) only to refuse every size that the place-and-route step refuses |
| sign-off | `signoff run signoff/primitives.toml` | build/signoff/primitives/report.json |

`--set NAME=VALUE` changes a parameter of drape.build, drape.netlist and drape.checks from the cell's own size, for example `--set units_per_side=4` or `--set w=30u`. A length is given in um, with or without the suffix u. A value may hold spaces. Each word that does not begin with a lower-case NAME and = is taken as part of the value before it, joined by one space, so `--set "nets=A=X,G,S1 B=Y,G,S2"`, `--set "pattern=B A B"` and `--set "rows=A B/B A"` are read alike by the three commands and by the catalogue step in `-rd "cells=device_row nets=A=X,G,S1 B=Y,G,S2"`. Each `--set` is read on its own, so one value cannot run on into the next `--set`. A value that is not a number where one belongs, an unknown parameter, or a size that the kit cannot draw (an odd unit count, a finger below 0.30 um or off the 10 nm grid, a length below the device's minimum, an unknown device or kit) stops the step with an error that names the parameter, and nothing is written.

The catalogue step describes the unit variants of the cells that it is asked for, at any size, so a size of your own takes the same settings in both steps:

```
klayout -zz -r layout/catalogue.py -rd out=build/catalogue -rd "cells=pair_abba w=30u l=2u"
.venv-laygo2/bin/python -m drape.build --set w=30u --set l=2u pair_abba
```

From Python, `drape.library.make_cell("pair_abba", ["w=30u"])` or `drape.cells.pair_abba(w=30.0)` gives the cell, and `drape.build.build_cell(cell, "build/catalogue")` its layout, once the catalogue holds the variant. `make` asks the catalogue for every cell in the Makefile's CELLS, each at its own size, and with `-rd sizing=sizing/opamp_r2r.toml` for the unit of every role of the op-amp, so each role can be drawn at its size.

The netlists that sign-off reads are written to build/netlist/. Their committed copies in cells/ are for users of the library, and signoff's rebuilt check holds each equal to the one just written, so a generator change must come with `make cells`, which copies the new netlists into cells/.

The JSON bridge exists because laygo2 0.6.9 cannot evaluate KLayout PCells. laygo2 owns the placement grid (at the finger pitch that the catalogue step reads from the PCell, 2.18 um for l = 1.8 um) and the Metal1 and Metal2 routing grid, with its wires and via positions. It is not used for three points, where klayout.db or plain rectangles serve instead:

| point | drawn by | reason |
| --- | --- | --- |
| via and contact cuts | realise step (klayout.db) | laygo2's via templates carry no geometry, so the bridge passes each via as a box and realise fills it with cuts at the kit's size and space |
| gate straps, tap ring, ThickGateOx | plain laygo2 rectangles in drape.build | they lie off the routing grid, at distances set by the kit's rules |
| GDS | realise step (klayout.db) | laygo2's GDS writer depends on gdspy and ignores instance transforms |

Note that laygo2 stores a routed wire as its centre line with extensions on both axes, and drape.build turns it into a box before writing the JSON.

## Sign-off and open items

signoff/primitives.toml includes the locked specification signoff/primitives.limits.toml, lists the built cells, asks for RC extraction and holds the committed netlists equal to the built ones. The passive arrays are extracted with capacitance only, because Magic's resistance extraction can fail on a cell without a MOS device; their wiring is short Metal1, Metal5 and TopMetal1 beside kilohm bodies and picofarad plates. The locked files in signoff/ are copies of the specification and are never edited. signoff/pending holds every row, cell and check that is not met or not built yet, with its reason.

`make test` runs both sign-offs and prints how long each took, and after the op-amp's it prints the wall time of each bench summed over its runs (drape.bench.times, from the start and end times of the run folders in build/signoff/opamp/spec).

On two cores (`taskset -c 0,1 signoff run signoff/opamp.toml` on commit c665298) the op-amp's sign-off took 27 min 12 s against the plan's 30 minutes: 20 min for the rows and 7 min for the three faults, which rerun their rows on the faulted builds. Of the 40 min of bench runs, powerup took 15 min (its twelve runs, the six at -40 C and 3.0 V the longest), loopgain 7 min, gm_cm 6 min and hd3 6 min (36 runs, 30 of them mismatch samples).

The holds of the operating points (see Op-amp, Operating points) were timed the same way on three commits whose figures agree: commit 1235de1 before the holds, commit f421115 with them, and commit f199867, whose decks also skip ngspice's first Newton attempt (gm_cm excepted) and step gmin by 30, so that each operating point takes fewer iterations. Each figure is a bench's wall time summed over its runs (drape.bench.times), on two cores of `taskset -c 0,1` or `2,3`:

| bench | runs | 1235de1 | f421115 | f199867 | e4d76ca |
| --- | --- | --- | --- | --- | --- |
| iq | 6 | 10 s | 13 s | 10 s | 10 s |
| offset | 30 | 104 s | 125 s | 83 s | 166 s |
| gm_cm | 6 | 373 s | 338 s | 319 s | 276 s |
| loopgain | 6 | 449 s | 641 s | 456 s | 541 s |
| hd3 | 36 | 347 s | 400 s | 345 s | 292 s |
| swing | 6 | 12 s | 16 s | 14 s | 12 s |
| slew | 6 | 35 s | 43 s | 40 s | 35 s |
| steps | 6 | 77 s | 101 s | 76 s | 65 s |
| psrr | 6 | 24 s | 38 s | 28 s | 22 s |
| cmrr | 6 | 20 s | 26 s | 20 s | 18 s |
| noise | 6 | 16 s | 27 s | 18 s | 19 s |
| powerup | 12 | 912 s | 926 s | 1087 s | 826 s |
| rows, whole | | 1197 s | 1353 s | 1252 s | 1146 s |
| faults, whole | | 491 s | 631 s | 553 s | 490 s |
| sign-off, whole | | 28 min 8 s | 33 min 5 s | 30 min 5 s | 27 min 17 s |

Other simulations shared the machine during all four runs (the runs of 1235de1 and f421115 side by side on cores 0-1 and 2-3), so a figure moves by some 10 % between runs: powerup, whose deck none of these commits changes, read 912 s to 1087 s. The hold adds one operating point to each common mode of loopgain, which cost 43 % on f421115; with the lighter operating points loopgain is back within 2 % of its time before the holds, and the benches other than powerup take 1409 s against 1467 s. The whole sign-off on f199867 took 30 min 5 s against the plan's 30 minutes, of which powerup's 1087 s is the largest part, as before. Commit e4d76ca, the sizing for the hand-over step, took 27 min 17 s on cores 6 and 7 (`taskset -c 6,7 signoff run signoff/opamp.toml`), while four crossing runs (and, at its start, a 300-sample offset draw) shared the machine for its first part, so offset (166 s) and loopgain (541 s) read longer than before and powerup shorter; its decks are those of f199867. The op-amp's figures of f421115 and f199867 agree with those of commit 208c2e5 to six significant digits at every corner and sample, the precision to which the decks now echo them, except gm_variation on f199867, which the shunt of gm_cm moves by at most 0.0005 percentage points. Those of 1235de1, the commit that moved the post scripts into drape.bench, agree with 208c2e5's to the last digit.

The tail switch of commit 2290740 (see Op-amp, Start-up at low supply) was timed against commit 203dac2, the design before it, in two runs side by side on cores 0-1 (203dac2) and 2-3 (2290740), with nothing else running but each other. Each figure is a bench's wall time summed over its runs (drape.bench.times):

| bench | runs | 203dac2 | 2290740 |
| --- | --- | --- | --- |
| iq | 6 | 10 s | 12 s |
| offset | 30 | 94 s | 127 s |
| gm_cm | 6 | 279 s | 463 s |
| loopgain | 6 | 490 s | 628 s |
| hd3 | 36 | 364 s | 345 s |
| swing | 6 | 14 s | 18 s |
| slew | 6 | 41 s | 53 s |
| steps | 6 | 77 s | 94 s |
| psrr | 6 | 30 s | 30 s |
| cmrr | 6 | 20 s | 22 s |
| noise | 6 | 26 s | 25 s |
| powerup | 12 | 920 s | 79 s |
| rows, whole | | 1186 s | 952 s |
| faults, whole | | 496 s | 663 s |
| sign-off, whole | | 28 min 3 s | 26 min 57 s |

powerup no longer integrates through an oscillation, and its twelve runs take 79 s instead of 920 s. The switch costs time elsewhere: the common-mode sweeps of loopgain and gm_cm, which find an operating point at every common mode, took 28 % and 66 % longer, and so did the faulted loopgain run of miller_cap_halved (1319 s against 985 s), so the whole sign-off gained only 4 %. Why those operating points take longer with the switch was not looked into; it is the next lever for the extracted sign-off.

## Layout checks

drape.checks reads a primitive's GDS with klayout.db and checks what the generator meant against what was drawn. `make checks` runs every check that applies on every GDS of CELLS, and `make test` calls it, so a violation fails CI. To run them on a GDS of your own:

```
.venv/bin/python -m drape.checks build/gds/pair_abba.gds
.venv/bin/python -m drape.checks my_mirror.gds --check centroid --group "IN/IN/S,IN/OUT/S"
.venv/bin/python -m drape.checks my_caps.gds --check centroid --group "PLUS_A,PLUS_B"
```

| check | passes when |
| --- | --- |
| centroid | the area-weighted centroids of the devices of every matched group coincide within 0.005 um in x and in y. A MOS device is the set of gate fingers with the same gate net and the same pair of diffusion nets, traced from the port labels, so a mirror's reference (IN, IN, S) is told apart from its outputs (IN, OUT, S). A capacitor is the set of MIM plates whose top plate reaches the same PLUS net through Vmim and TopMetal1, and a resistor the set of PolyRes bodies whose two heads reach the same pair of nets. A declared group in which fewer than two devices are found fails |
| dummies | the first and the last gate finger of every row belong to dummies, which have their gate on the ring's net or all terminals on one net. In a row of rppd bodies (PolyRes), the first and the last body belong to dummies, which have both heads on the ring's net or on one net |
| ring | the widest piece of merged tap diffusion is one polygon with one hole and one width all round, every other Activ shape lies in the hole, and the Metal1 over the ring is one closed loop. Other tap pieces, such as the tap rows through a tall array, must lie in the hole without a hole of their own, and are counted as inner taps |
| latchup | every part of N+ Activ outside NWell lies within 20 um of a substrate tie (rule LU.b), and every part of P+ Activ in NWell within 20 um of an n-well tie (rule LU.a). The distance is measured in a straight line, while the kit's deck grows n-well ties inside NWell only, so the check is the looser of the two where an NWell is not convex |
| spacing | wide-metal spacing: 0.22 um on Metal1 beside a line wider than 0.3 um, 0.24 um on Metal2 to Metal5 beside a line wider than 0.39 um, each over a parallel run above 1 um; 0.6 um where width and run both pass 10 um; 5 um on TopMetal2 beside a line wider than 5 um over a run above 50 um |

The matched group of a library cell is the set of its devices (`matched` of the cell in drape.cells and drape.passives) at the size given by `--set NAME=VALUE`, which drape.checks reads as drape.build does and applies to every GDS named, and `--group` gives one for any other GDS, each MOS device as GATE/DRAIN/SOURCE, each resistor as its two terminals (P/N) and each capacitor as its PLUS net. A library cell also names the checks that do not apply to it, with the reason (`not_applicable`): a capacitor array has no diffusion, so no ring, dummies or latch-up, a single capacitor and a resistor in series have no matched group. Without `--check`, the command prints an `N/A` line for each of those and runs the rest; a check named with `--check` always runs. The library's group and reasons are taken only when the labels of the GDS are the ports of the library cell at those settings. A GDS drawn at another size is otherwise judged as a cell that the library does not know, and the centroid check cannot run on it without `--group`: a two-capacitor array named cap_cmim_array, for example, needs `--set capacitors=2`, and its message names the labels found and the ports expected. Each check prints what it read and every violation with its place. The command exits with 1 on a violation and with 2 when a check cannot run (a missing, empty or unreadable GDS, or one without the labels or layers that the check needs).

Planted faults show that the checks catch what they are for. Each is a patch in tests/faults/ that is applied to a copy of the generators: the pair drawn `D A A B B D` (pair_aabb) and a tap ring with one side left out (ring_opened) are faults of signoff/primitives.toml, which must make `make checks` fail, and the mirror drawn `D A B B B B D`, the pair without its right-hand dummy, the two capacitors of cap_cmim_array_decoupling drawn `A A B B` (and `A A A A / B B B B`) (cap_aabb) rppd_array without its right-hand dummy (rppd_dummy_removed), device_array_tall without its tap row (tap_row_removed, caught by LU.a) and device_row_pair_p drawn `D A B A B D` (split_unmirrored) are cases of tests/test_layout_faults.py.

## Benches

Each bench in benches/ is a plain ngspice deck with a title line. signoff/primitives.toml names it, and signoff runs it on the extracted netlist at the corners of the specification, with the models, temperature, supply and seeds of each run. Each deck does its analysis in a control block that starts with `set num_threads=1`, because ngspice runs two threads unless told otherwise.

| bench | cell | prints | how |
| --- | --- | --- | --- |
| pair_abba_offset, pair_cc2d_offset | pair_abba, pair_cc2d | vos_v | the input common mode at half the supply, a 30 uA tail, the drains held 0.5 V from the rail that they face (the supply for NMOS, ground for PMOS); a 0.1 mV sweep of the differential input, and vos_v where the two drain currents are equal; over the 30 mismatch samples of the row |
| mirror_n1to4_ratio, mirror_p1to4_ratio | mirror_n1to4, mirror_p1to4 | iunit_a, iout_a, error_signed_pct, error_pct | 7.5 uA into IN, OUT held at the voltage of IN by a controlled source, error_pct the magnitude of iout/(4 iunit) - 1 in percent |
| pair_abba_hd, pair_cc2d_hd | pair_abba, pair_cc2d | gm_s, id_a, vpeak_v, swing_x, hd2_dbc, hd3_dbc, hd3_model_dbc, hd3_error_db | as the offset benches; a DC step of the input measures gm and the drain current, the control block sets the 10 kHz drive to x = gm V / (2 ID) = 0.2, and the transient runs one period to settle and five of record at 2000 steps a period; the post script reads the differential drain current |
| pair_abba_im3 | pair_abba | hd3_single_dbc, im3_dbc, im3_over_hd3_db | one tone at 7 kHz, then tones at 7 kHz and 8 kHz of the same amplitude (x = 0.2 each), on a 1 kHz base with one base period to settle and one of record |
| cap_cmim_array_value | cap_cmim_array | c_f | both plates at half the supply, a 1 MHz AC source on PLUS, and c_f the imaginary part of the current into MINUS over 2 pi f, so the plates' capacitance to the substrate is left out |
| rppd_array_value | rppd_array | r_ohm | 0.1 V between P and N about half the supply, B on ground, and r_ohm the voltage over the current |

The distortion benches write raw files that their post script, `.venv/bin/python -m drape.bench.distortion hd` or `im3`, reads in the run folder. It takes a whole number of periods after settling, resamples them on a uniform grid and reads the harmonics by an FFT without a window (drape.spectrum). hd3_error_db is the measured HD3 less the square-law pair's x^2/32 at the measured swing (drape.sansen, derived with sympy after Sansen, "Distortion in Elementary Transistor Circuits"). The two tones sit on bins 7 and 8 of the record, where no product up to the fifth order lands on the IM3 bins 6 and 9.

Comparisons hold the figures to something else than the bench itself. `make compare` (run by `make test` after signoff) reads the offset sigma of each pair from build/signoff/primitives/spec/values.csv and compares it with Pelgrom's law, sqrt(2) AVT / sqrt(W L) of one side, with AVT read from the kit's mismatch cards by drape.pelgrom. It fails when the ratio lies outside the 0.999 band of a 30-sample sigma (0.59 to 1.45), which a factor of 2 either way leaves. tests/test_mirror_ratio.py runs the mirror benches at tt on the schematic netlists, where equal units at equal drain voltage give an error of zero, and on wrong netlists of tests/cases (1:2, 1:8, IN and OUT swapped), where the hand figures are -50 %, +100 % and -93.75 %, so a wrong ratio in the bench or a swapped sign fails. The passive values are held to the kit's model cards by drape.bench.passives, which reads the capacitance per area (cap_carea of cornerCAP.lib) and per perimeter (CJSW of cmim_core), the sheet resistance (rsh_rppd of cornerRES.lib), the head resistance (rzspec) and the widening (xw, applied twice) of rppd, and the temperature coefficients of both. `make compare` reads the tt rows of both from values.csv and fails outside 25 % of the hand value, which a factor of 2 either way leaves. tests/test_passive_values.py runs both benches on the schematic netlists at all three corners, where they agree with the hand values within 1e-5, and on wrong netlists (half the units reads half, two segments read twice, P on the substrate terminal reads far off, garbled and missing netlists fail). On a clean clone of commit 12e209a (`bash .ci/run`), the rows read as follows, against the hand values of drape.bench.passives:

| row | tt | ss_hot | ff_cold | by hand at tt |
| --- | --- | --- | --- | --- |
| cap_cmim_array_c | 2.5400 pF | 2.7930 pF | 2.2874 pF | 2.5331 pF |
| rppd_array_r | 4129.31 ohm | 4620.27 ohm | 3692.78 ohm | 4129.29 ohm |

The capacitor reads 0.27 % above its hand value at tt, because Magic's extraction adds 6.8 fF of wiring capacitance between PLUS and MINUS, where TopMetal1 lies over the Metal5 sheet outside the MIM. The resistor's wiring adds no resistance, because the passives are extracted with capacitance only. The distortion figures are compared in tests: drape.spectrum against ngspice's `fourier` on the same transient (a weakly nonlinear source in tests/test_spectrum.py, and pair_abba_hd on the schematic in tests/test_distortion.py, within 0.5 dB), and the post script against synthetic drain currents with known harmonics.

## Op-amp

opamp_r2r is a two-stage, rail-to-rail-input, class-AB-output op-amp at 3.3 V, built only from the primitives above. A beta multiplier with an rppd resistor and a start-up branch biases it. The NMOS pair (pair_abba) and the PMOS pair (pair_cc2d) share one tail current, which a current switch steers from the PMOS pair to the NMOS pair through a 1:1 mirror above a common mode that follows the supply. The switch's gate sits at SW, one source-gate voltage of a narrow diode-connected PMOS in strong inversion (switch_ref) below the supply. The switch's own source-gate voltage at the whole tail is smaller, and the difference is what the PMOS tail source keeps across it when the NMOS pair works: 0.27 V at ss, -40 C and 3.0 V (0.28 V with low-value passives), 0.33 V at tt and 0.47 V at ff, 125 C and 3.6 V. The hand-over is centred near 1.75 V at ss, -40 C and 3.0 V with low-value passives, 2.1 V at tt and 2.35 V at ff, 125 C and 3.6 V (DC sweeps of the buffer on the schematic of commit 62defc2, scratch runs). A folded cascode adds the pair currents and drives a floating class-AB control, whose two translinear references set the quiescent current of the common-source output devices; a diode in series with its NMOS keeps that device's drain-source voltage, and with it its impact ionisation, low. Two Miller capacitors, each with an rppd nulling resistor, compensate it.

| port | function |
| --- | --- |
| INP | non-inverting input |
| INN | inverting input |
| OUT | output |
| VDD | supply, 3.0 V to 3.6 V |
| VSS | ground |

Every device belongs to a primitive that is instanced by its role (input_n, summing_mirror_n, class_ab_ref_n_outer, output_p and so on). The roles and their connections are in drape/opamp.py, and their sizes in sizing/opamp_r2r.toml. A sizing file that lacks a role, names one that the op-amp does not have, or gives a role another primitive stops the build with an error.

`make sizing` sweeps gm/ID tables of sg13_hv_nmos and sg13_hv_pmos at lengths of 0.5 um to 4 um through the kit's models at the six corners of the specification (build/sizing/tables), and derives every size from them: each unit from its current and the gm/ID that its role needs, each input pair from the library's unit scaled as the table Sizing for the hand-over step gives, the Miller capacitors from 2.4 pF (four units each), the nulling resistors at four times (1 + CL/Cc)/gm2, and the bias resistor from operating points of the core. It then runs the buffer at every corner and cuts the core current until the supply current at ff_hot is under 330 uA, a margin below the 360 uA of finding 6. It prints each stage's planned current at tt and the bias spread, then Pelgrom's expectation of the hand-over step with its parts, and stops with an error when the expectation is above 0.635 mV. Otherwise it writes build/sizing/opamp_r2r.toml. The committed sizing/opamp_r2r.toml is a copy that the build reads and never rewrites, and signoff/opamp.toml holds the two equal, as it holds cells/opamp_r2r.spice equal to the netlist that drape.opamp writes.

signoff/opamp.toml holds the op-amp on its schematic until the layout is drawn, so each row is judged as the item ROW/schematic. Its benches are plain ngspice decks with a title line:

| bench | set-up | figures |
| --- | --- | --- |
| iq | the buffer at half the supply, no load | iq_a |
| powerup | the supply ramped from 0 V in 1 us and then in 1 ms with `uic`, the output read 200 us after each ramp; drape.bench.powerup prints the larger error and the ringing of the 1 ms ramp (see Start-up at low supply) | vout_error_mv, ringing_mv |
| offset | the buffer at 0.2 V, half the supply and the supply less 0.2 V | vos_low_v, vos_mid_v, vos_high_v, handover_step_v |
| gm_cm | the open-loop gain at 50 kHz to 200 kHz times 2 pi f Cc, with the output held at half the supply by a DC-only servo, over common modes from 0 V to the supply in 0.1 V steps; drape.bench.gm_cm picks the greatest and least | gm_dev_pct, gm_max_s, gm_min_s |
| loopgain | Middlebrook's double injection at INN in the buffer loop with 10 pF, over common modes from 0.2 V to the supply less 0.2 V in 0.1 V steps with half the supply among them; drape.bench.loopgain picks the least ugbw and phase margin, and reads a0_db at half the supply | ugbw_hz, pm_deg, a0_db |
| hd3 | the buffer with 2 Vpp at 10 kHz about half the supply into 10 kOhm to half the supply, one period to settle and two periods of record at 500 steps a period; drape.bench.hd3 reads the record's coherent FFT (drape.spectrum), and the deck also prints ngspice's fourier of the last period | hd3_dbc, hd2_dbc, fundamental_v |
| swing | open loop, INN at half the supply and INP 100 mV below and then above it, 10 kOhm to half the supply, so that the output stage and its gate drive alone set the swing | vol_v, vdd_minus_voh_v |
| slew | the buffer into 10 pF, a 2 V input step in 2 ns about half the supply and back; drape.bench.slew reads each edge from 20 % to 80 % of the output's own levels | sr_rise_v_us, sr_fall_v_us |
| steps | the buffer at half the supply into 10 pF: a 0 to 100 uA load step and back in 2 ns, then the supply from 3.0 V to 3.6 V in 1 us and back at every corner; drape.bench.steps prints the worse edge of each | load_step_mv, line_step_mv |
| psrr | the buffer at half the supply into 10 pF, AC on the input, then on VDD, then on VSS; drape.bench.psrr divides the signal gain by each supply's gain at 1 kHz and picks the worse | psrr_1khz_db, psrr_vdd_1khz_db, psrr_vss_1khz_db |
| cmrr | the buffer with one common-mode source at INP and one between OUT and INN, so that the loop holds the operating point; drape.bench.cmrr divides the input's gain by the common mode's at 1 kHz | cmrr_1khz_db |
| noise | `.noise` of the buffer at half the supply, at 1 kHz and integrated from 10 Hz to 1 MHz | vn_1khz_nv, vn_rms_uv |

### Operating points

Every bench above except powerup starts from an operating point, and it gives a figure only from a state that the circuit holds. Before its analysis the deck runs a 10 us transient from the operating point with every stimulus still, and echoes one line for each state that it uses (each common mode of a sweep), as iq did at tt in `signoff run signoff/opamp.toml` on commit f421115:

```
hold iq: window_s 10e-6 supply_a 0.000215984 0.000215984 output_v 1.64989 1.64989
```

The line gives the supply current and the output at the start and at the end of the hold. drape.bench.state fails the run when the supply current moved by more than 1 %, the output by more than 0.5 mV, or when a hold line is missing, extra or garbled. Its message names the bench, the corner (and the mismatch seed) and what moved, and the run gives no figure. The decks of iq, offset, swing and noise echo their measurements as `value NAME NUMBER`, and their post, `drape.bench.state --bench NAME --holds N`, prints them as figures only after the check. The other posts run the same check before their own. iq, offset, swing and gm_cm read their operating point from the first point of the hold itself. hd3, slew and steps hold the state with the stimulus off, and their hold line compares the start of the real run with the end of the hold, so it also shows that the run started where the hold did. The AC analyses of psrr, cmrr, noise, loopgain and gm_cm compute their operating point again, by the same method from the same circuit as the hold that comes just before them.

A state that ngspice reaches by a transient cut short moves at once. In scratch runs on the schematic of commit 208c2e5 at ss_cold (ss, -40 C, 3.0 V, input at 1.5 V), every stepping method of `op` failed, and ngspice's 10 us transient fallback left the buffer at 780.7 uA with its output 31 mV low. A transient from that state reached 183.4 uA within 5 us. Every deck therefore sets the fallback to 100 us (`optran 0 1 1 100n 100u 0`), and the hold refuses whatever is still moving. The same line (`optran 0 ...`) skips ngspice's first Newton attempt from the initial guess, which failed at every operating point of every bench at the six corners (the logs of commit f421115), where dynamic gmin stepping found each point; an operating point of the iq deck at tt then takes 344 iterations instead of 444 and gives the same state to seven digits (a scratch run with `rusage`). gm_cm keeps that attempt (`optran 1 ...`), because it starts from the deck's nodesets: without it, gmin stepping put the servo's input at 1.8 kV at ff_cold and 1.7 V, which the post's own check of the output refused (`signoff run signoff/opamp.toml` on commit bcee935). gm_cm also divides gmin by 30 a step first, like the other decks, but where the state found moves by more than the hold allows or its output lies over 1 mV from half the supply, it finds the point again with 10 and then 3 a step, and echoes a `gm_cm_retry` line for each refused attempt. At ss, -40 C, 3.0 V and 2.8 V one factor failed with low-value passives and another with typical ones, each leaving the output on the rail with the servo's trim unbalanced (`signoff sim signoff/opamp_crossings.toml gm_cm` at ss_cold and ss_cold_low_passives on commit 62defc2 with each factor). The AC analysis reads its operating point with the factor of the last hold, and tests/test_gm_cm.py holds one, two and no refused attempts at tt to one hold line and the same gain. A hold shows that a state is one the circuit keeps; it cannot show that no other stable state exists, which only the powerup bench's ramps from zero supply look for. tests/test_operating_point.py forces a state on the way up, by cutting ngspice's transient fallback to 3 us, and the iq and loopgain posts must refuse it. The case of iq is a listed miss since commit 62defc2: the hold's transient from that state stops at 4.3 us with "timestep too small" at NB before ngspice completes it, and the test's runner refuses any such line before the post runs, although the hold in that log moved (7.026 mA to 7.043 mA, the output by 7.6 mV) and signoff voids a run with an ngspice error. The case of loopgain, a listed miss of the same kind from commit e4d76ca to commit 62defc2, passes since its hold integrates with gear (commit eeef103).

### Crossing corners

signoff/opamp_crossings.toml adds the crossing corners of signoff/crossings.corners.toml to signoff/opamp.toml, and each bench runs there outside CI with `signoff sim signoff/opamp_crossings.toml BENCH --corner CORNER`. ss_cold_low_passives is ss at -40 C and 3.0 V with low-value passives. On the schematic every binding row that these benches carry holds at all five corners:

| row | limit | ss_cold | ff_hot_low_supply | ss_low_passives | ff_high_passives | ss_cold_low_passives |
| --- | --- | --- | --- | --- | --- | --- |
| iq | at most 400 uA | 190.6 uA | 268.5 uA | 261.4 uA | 195.6 uA | 222.3 uA |
| startup | at most 10 mV | 0.062 mV | 0.508 mV | 0.078 mV | 0.103 mV | 0.061 mV |
| startup_cold (-40 C, 3.0 V) | at most 10 mV | 0.062 mV | 0.078 mV | 0.061 mV | 0.079 mV | 0.061 mV |
| ringing | at most 100 mV | 18.8 mV | 0.0001 mV | 18.8 mV | 30.4 mV | 21.0 mV |
| ringing_cold (-40 C, 3.0 V) | at most 100 mV | 18.8 mV | 16.0 mV | 21.0 mV | 16.6 mV | 21.0 mV |
| gm_variation | at most 20 % | 13.07 % | 9.99 % | 12.41 % | 10.03 % | 15.29 % |
| ugbw (least of the sweep) | at least 5 MHz | 9.98 MHz | 8.84 MHz | 11.53 MHz | 8.35 MHz | 12.10 MHz |
| phase_margin (least of the sweep) | at least 55 deg | 77.4 deg | 75.6 deg | 71.2 deg | 83.2 deg | 70.9 deg |
| open_loop_gain (stretch), at half the supply | at least 90 dB | 106.0 dB | 78.1 dB, missed | 103.6 dB | 100.3 dB | 106.4 dB |

These figures come from `signoff sim signoff/opamp_crossings.toml BENCH --corner ss_cold,ff_hot_low_supply,ss_low_passives,ff_high_passives,ss_cold_low_passives` on the op-amp of commit 62defc2, for iq and powerup on that commit and for gm_cm and loopgain with the decks of commit eeef103. At ss_cold_low_passives the hand-over reference of commit 18c2c3f, two NMOS gate-source voltages above ground, let the switch take the PMOS tail source's headroom, and gm_variation read 22.48 % there (`signoff sim signoff/opamp_crossings.toml gm_cm --corner ss_cold_low_passives` on the tree of commit 18c2c3f; design review, P17).

On the sizing before commit e4d76ca (commits f199867 and f421115) the same rows held as well, with a least margin of 62.5 deg at ss_low_passives and open_loop_gain at 77.4 dB at ff_hot_low_supply. On f421115, gm_cm at ss_cold gave no figure: at 1.5 V every stepping method failed, ngspice's transient fallback left the output on the rail with the servo's trim unbalanced, and the hold refused the state (63.7 uA moving to 118.5 uA). Commit c6352e5 gives gm_cm a 1 Tohm shunt from every node to ground (`option rshunt=1e12`), with which Newton converges at every common mode there; at tt it moves gm_max_s and gm_min_s by less than 0.01 % (scratch runs of the bench at tt with and without the shunt). The stretch row open_loop_gain misses at ff_hot_low_supply as it does at ff_hot (see below); the cause at ff_hot_low_supply was not looked into. These runs are on the schematic; the crossing run on the extracted netlist is still open (`release2:crossings:opamp`).

handover_step_v is held by a row of the project's own, handover_step_sigma, to the plan's 0.8 mV (finding 4). The hd3 input crosses the hand-over twice a period, so with the mismatch samples of hd3_mismatch the bench sees the offset step there.

Every row of signoff/opamp.limits.toml and the project's own rows, with its figure on the schematic at the worst of the six corners (signoff runs the mismatch samples at tt alone, so the three offset_sigma rows, handover_step_sigma and hd3_mismatch are figures at tt), from `signoff run signoff/opamp.toml` on commit 62defc2:

| row | limit | figure | corner |
| --- | --- | --- | --- |
| offset_sigma | at most 2 mV | 0.759 mV | tt, 30 samples |
| offset_sigma_cm_low | at most 2 mV | 0.756 mV | tt, 30 samples |
| offset_sigma_cm_high | at most 2 mV | 0.444 mV | tt, 30 samples |
| ugbw | at least 5 MHz | 7.27 MHz | ss_hot, 2.8 V |
| phase_margin | at least 55 deg | 69.5 deg (70.5 deg at ff_cold) | ff_hot, 2.4 V |
| iq | at most 400 uA | 324.7 uA (223.9 uA at tt) | ff_hot |
| gm_variation | at most 20 % | 13.3 % | ff_cold |
| hd3 | at most -66 dBc | -85.1 dBc | ss_hot |
| startup | at most 10 mV | 0.75 mV | ff_hot |
| startup_cold | at most 10 mV | 0.078 mV | ff_cold, -40 C, 3.0 V |
| handover_step_sigma (own row) | at most 0.8 mV | 0.593 mV | tt, 30 samples |
| ringing (own row) | at most 100 mV | 26.1 mV | fs |
| ringing_cold (own row) | at most 100 mV | 28.0 mV | fs, -40 C, 3.0 V |
| hd3_mismatch (stretch) | at most -66 dBc | -86.4 dBc | tt, sample 12 of 30 |
| open_loop_gain (stretch) | at least 90 dB | 75.2 dB at half the supply, missed | ff_hot |
| swing_low (stretch) | at most 0.2 V | 4.3 mV | ss_hot |
| swing_high (stretch) | at most 0.2 V | 9.0 mV | ss_hot |
| psrr (stretch) | at least 70 dB | 70.02 dB | ss_hot, positive supply |
| area (stretch) | at most 40000 um2 | not measured: no layout yet | |
| cmrr | none | 69.8 dB least, 127.1 dB at tt | ss_hot |
| noise_1khz | none | 93.1 nV/rtHz most, 75.0 nV/rtHz at tt | ss_hot |
| noise_rms | none | 21.9 uV most, 17.5 uV at tt | ss_hot |
| slew_rise | none | 5.35 V/us least, 5.41 V/us at tt | fs |
| slew_fall | none | 5.67 V/us least, 5.76 V/us at tt | ss_hot |
| load_step | none | 45.1 mV most, 37.0 mV at tt | ss_hot |
| line_step | none | 6.66 mV most, 5.13 mV at tt | ss_hot |

The sizing for the hand-over step (commit e4d76ca) moved the figures of commit c665298: the margin rose from 60.5 deg to 69.2 deg and ugbw fell from 8.55 MHz to 6.91 MHz with the fourth Miller unit, gm_variation fell from 17.0 % to 12.9 % with the pairs' gm closer together, and the slew rates fell by 28 % at tt with the larger Miller capacitors.

One stretch row is missed. At half the supply open_loop_gain is 75.2 dB at ff_hot and 93.3 dB or more elsewhere. Away from half the supply the gain at 10 Hz is lower, and it misses 90 dB at ss_hot as well: 85.7 dB at 0.2 V in the loopgain bench's log, which prints the gain at every common mode. The least of each sweep is 68.3 dB at ff_hot and 96.3 dB or more at the four other corners, each at 0.2 V (`signoff run signoff/opamp.toml` on commit 62defc2). At ff_hot half the supply lies where the PMOS pair works alone, and there the summing branches' right-hand cascodes run below their saturation voltage (0.11 V to 0.16 V against 0.25 V to 0.30 V in scratch operating points at 0.5 V, 1.8 V and 2.5 V on commit c665298's netlist). psrr meets 70 dB at every corner, with the least margin on the positive supply at ss_hot (70.02 dB). Before commit 62defc2 half the supply lay in the hand-over at 3.6 V, where the negative supply's rejection follows the common-mode rejection, and psrr read 53.7 dB at ff_hot on commit e4d76ca. Two further sizings were tried on scratch netlists of commit c665298's sizing and not kept: cascode bias diodes at gm/ID 4.5 and 3.6 read 45.1 dB of psrr and -68.2 dBc of hd3 at ff_hot, and wider cascodes on top of that read 54.6 dB and -77.4 dBc but cost 3.3 deg of margin at ff_cold (57.2 deg).

The iq row reads the buffer at half the supply, where the PMOS pair works alone at tt and at ff_hot. Where the NMOS pair works the supply current is 45 % to 51 % higher: at ff_hot it is 324.7 uA at 1.8 V and 472.1 uA at 3.0 V, above the row's 400 uA, and at tt 224.7 uA at 1.8 V and 339.5 uA at 3.0 V (DC sweeps of the buffer on the schematic of commit 62defc2, scratch runs). The cause was not traced; the spec's row does not reach those common modes, and no row of the project's own does either.

handover_step_sigma reads 0.593 mV against its 0.8 mV (`signoff run signoff/opamp.toml` on commit 62defc2), and Pelgrom's expectation of it is 0.588 mV (`make sizing` on the same commit), under the 0.635 mV that a 30-sample row needs (see Sizing for the hand-over step). Before that sizing, the summing mirror at L = 8 um read 0.593 mV (a sign-off run on that scratch sizing, nulling resistors then at three times (1 + CL/Cc)/gm2) but cost 11 deg of margin at ff_cold (45.7 deg against 57.1 deg with the mirror at L = 4 um and the same resistors), the pole of its gate line coming near the crossover, and L = 6 um cost 5.6 deg (loopgain bench at ff_cold and ff_hot on scratch netlists of commit 2991c4f's sizing), so the mirror stays at L = 4 um. The planned supply current at tt is 239.5 uA (`make sizing` on commit 62defc2), against 223.9 uA simulated (iq at tt in `signoff run signoff/opamp.toml` on the same commit).

`make compare` holds iq at tt within 15% of the plan in the sizing file (drape.sizing.check), and tests/test_opamp.py holds the output 200 us after the 1 ms ramp within 1 mV of the buffer's operating point at tt. tests/test_gm_cm.py holds the bench's gm within 15% of the input devices' gm from operating points at three common modes, tests/test_loopgain.py holds ugbw within 25% of gm1/(2 pi Cc) at tt (10.65 MHz against 9.69 MHz on commit e4d76ca); its comparison of pm with a two-stage estimate within 10 deg is a listed miss since commit c665298 (84.7 deg against 97.2 deg then, the nulling zero giving 29 deg of the estimate, and 84.4 deg against 98.9 deg on commit e4d76ca), and tests/test_offset.py holds the offset sigma within 30% of Pelgrom's law for the pairs and the summing mirror referred to the input. tests/test_hd3.py holds drape.bench.hd3 within 1 dB of ngspice's fourier on the same run at tt and ff_hot (they agree to 0.01 dB). tests/test_slew.py holds the slew rates within 25% of the tail current over both Miller capacitors, which the class-AB control charges together (6.49 V/us against 5.31 V/us at tt on commit e4d76ca; the folding source gives 5.53 V/us). tests/test_swing.py holds the swing within 5% of copies of the output devices at the bench's gate voltages and load currents. tests/test_steps.py holds the load step between 0.4 and 1.0 of 100 uA times the peak closed-loop output impedance from an AC run (0.825 at tt on commit e4d76ca), and the sign of each edge. tests/test_psrr.py and tests/test_cmrr.py hold both rejections within 0.5 dB of open-loop gains divided with the loop broken by 1 GH and 1 F. tests/test_noise.py holds the density within a factor of 1.5 of 16kT/(3 gm) for the input pair, the folding sources and the summing mirror from the operating point; flicker noise is 96 % of the noise power at 1 kHz, so that comparison is made at 1 MHz, where the density has flattened (16.1 nV/rtHz simulated against 13.9 nV/rtHz at tt on commit e4d76ca).

| fault | patch | caught by |
| --- | --- | --- |
| class_ab_bias_shrunk | the diode-connected reference of the NMOS-side translinear loop at a quarter of its width in sizing/opamp_r2r.toml | iq at ff_hot (449.0 uA, commit 62defc2); every other corner stays under 400 uA |
| startup_removed | drape/opamp.py leaves the start-up branch out of the top cell | startup_cold at every run, 183 mV to 275 mV (commit 62defc2) |
| miller_cap_halved | both Miller capacitors at half their area in sizing/opamp_r2r.toml | phase_margin at all six corners, 26.0 deg to 45.3 deg (commit 62defc2) |

The sizing was changed for these rows in drape.sizing: the PMOS pair at four units a side, so that its gm on the shared tail comes near the NMOS pair's (gm_variation was 24 % to 27 % with two); the summing mirror at L = 4 um, which halves its threshold mismatch referred to the input (offset_sigma_cm_low was 2.36 mV); the NMOS pair's unit 1.5 times wider and longer (90 um by 2.7 um in 12 fingers), the same W/L at 2.25 times the area, for the hand-over step (0.929 mV with the library's unit), and since commit e4d76ca twice as long (see Sizing for the hand-over step); Miller capacitors of 1.9 pF each with nulling resistors of about 5 kohm (19.3 squares of rppd), four times (1 + CL/Cc)/gm2, for ugbw at ss_hot and the margin at the fast corners, and since commit e4d76ca of four units (2.5 pF) with 15.8 squares; a tail of 14 units; the floating NMOS class-AB device at gm/ID 10; and the output devices' references at gm/ID 13 (PMOS) and 16 (NMOS) instead of 18.5 and 23.1. With the output devices in weak inversion their gates sat at 0.42 V from VDD and 0.48 V from VSS at ff_hot, and the right-hand cascodes of the summing branches ran at 0.08 V and 0.10 V (operating points at ff_hot and 0.5 V on the netlist of commit 2991c4f, scratch runs), so the DC gain at ff_hot fell to 66 dB where the PMOS pair works alone (loopgain, same commit), and the buffer's offset stepped by 2.1 mV across the hand-over (`signoff sim signoff/opamp.toml offset --samples 0`, same commit). That step put hd3 at ff_hot at -66.04 dBc (`signoff sim signoff/opamp.toml hd3`, same commit). The narrower output devices raise both gate voltages by about 0.09 V (the same operating points on commit c665298's netlist), and hd3 at ff_hot reads -75.5 dBc, with the margin at ff_cold at 60.5 deg (sign-off on commit c665298); gm/ID 11 and 14 read -79.5 dBc but only 56.7 deg there (loopgain and hd3 benches on a scratch netlist of that sizing).

At ff_cold the loop gain was negative at DC for common modes from 1.9 V to 2.5 V, and an open-loop AC run there showed the differential gain itself reversed. A current injected at the output gates read a negative conductance of about 8 nS at 2.2 V (scratch AC runs on the netlist of commit 67ddd04). With the kit's hv models copied to /tmp and impact ionisation switched off in every hv device (swimpact = 0), the gain's sign came back. The currents at the output gates, read through zero-volt sources, left a residue at the floating pair, and its NMOS runs at 2.3 V drain-source, where the hv NMOS's impact ionisation is largest of the devices at those nodes: its impact-ionisation current follows its drain current, which swings with the output gates, and this outweighed the cascodes' conductance of a few nS. The role class_ab_n_drain, a diode-connected NMOS of the same unit in series with its drain, takes a gate-source voltage off that drain-source voltage, and with it alone added the reversal was gone at every common mode of ff_cold; with the sizing of commit 2991c4f ff_cold reads 60.6 deg at 2.0 V. The earlier reading that the floating pair's gm_p - gm_n caused it was wrong: that term cancels in the output gates' common conductance.

The powerup bench integrates with gear at a reltol of 1e-4, because with the trapezoidal default, or with gear at the default reltol, ngspice stops with "timestep too small" at NB on the start-up edges of the bias core within the first 10 us (see Start-up at low supply). Decoupling capacitors on the core's gate lines and on the start-up node are part of the design for the same reason: without them the kick and the core relaxed against each other while the supply ramped through about 1.5 V. The output devices and their references were widened for a third reason: with references a quarter as wide, the class-AB control shorted both output gates while the supply ramped through about 1.5 V, the buffer oscillated there and ngspice stopped, which the wider devices removed in the same powerup runs.

### Start-up at low supply

While the supply ramps up, the class-AB control runs out of headroom long before the input stage does. Each translinear reference is a stack of two diode-connected devices fed from the bias lines (XN from sources_p, XP from sources_n), and the stack needs about 1.5 V to 1.6 V. Below about 1.7 V at tt and 2.0 V at ss, -40 C it no longer fits under the supply, its current source falls into triode, and the floating NMOS of the control is off. The output devices then sit in weak inversion, at 2.6 uA each at 1.5 V and tt against 79 uA at 3.3 V, and the output stage's gm falls by a factor of 20. The output pole (about gm2 / (2 pi 10 pF)) drops below the crossover, and the nulling resistor, sized at four times (1 + CL/Cc)/gm2 of the normal operating point, now exceeds 1/gm2 and moves the zero into the right half-plane. The PMOS input pair still works at 1.5 V (227 uS a side), so the main loop through the Miller capacitors is unstable there. A charge kicked into GN with the loop open died out within 1 us, so the translinear loops, the bias core and the current switch are stable on their own; with the loop closed the same kick grew into a limit cycle at OUT. The least phase margin of the loopgain bench on the schematic before the fix:

| supply | 1.4 V | 1.5 V | 1.6 V | 1.75 V | 1.8 V | 2.0 V | 3.0 V |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | -70.9 deg | -16.2 deg | 33.7 deg | 68.5 deg | | 73.6 deg | 77.0 deg |
| ss_cold (ss, -40 C) | -95.9 deg | -96.4 deg | -95.5 deg | -61.3 deg | -23.0 deg | 69.3 deg | 77.8 deg |

These are scratch runs of `signoff sim signoff/opamp.toml loopgain --at vdd=V --schematic` (ss_cold from signoff/opamp_crossings.toml) and of operating-point decks on the schematic of commit 9235bfd, whose op-amp is that of commit 67e4c42; below 2.0 V at ss_cold several holds moved, so those margins were read from the runs' raw files without the hold.

The role tail_enable mends it: a PMOS switch of 180 um by 0.4 um in series with the PMOS tail (sources_p's tail now drains into TQ, and the switch joins TQ to TP), with its gate on XN. XN stays near the supply until the NMOS reference is biased, so the input stage gets no tail current, and the loop no gain, while the supply cannot bias the output stage. While the tail is off the output sags below the input (by 0.39 V at most at tt and 0.49 V at ss, -40 C), and it rejoins the input in one edge as the tail turns on: the output stays within 10 mV of the input from a supply of 2.00 V on at tt, 2.11 V at fs and -40 C and 2.34 V at ss, -40 C, each above the supply at which the margin returns and below the 3.0 V where the specification starts (the 1 ms ramps of powerup on commit 2290740). A supply detector was chosen over the other remedies because a compensation for the low-supply operating point (eight Miller units a side) left -18 deg at 1.5 V and cost ugbw at ss_hot (4.84 MHz), and a class-AB control with less headroom would still need a supply of VGSp + VGSn for the output devices, about 1.3 V, where the PMOS pair already works. The switch's drop takes headroom from the tail source where the NMOS pair works alone at 3.0 V: at 120 um by 1 um it cost 0.3 % of ugbw at ss_hot, and at 180 um by 0.4 um 0.06 % (loopgain at ss_hot on scratch netlists of each size); a wider switch adds capacitance and costs more.

The row ringing (and ringing_cold at -40 C and 3.0 V) holds the start-up to it. drape.bench.powerup reads the 1 ms ramp's waveform, which the deck writes to powerup_slow.raw, and takes every 5 us window that starts after the supply first passes 1.2 V. In each window it takes the peak-to-peak of the output less the input and subtracts the net change across the window, so a monotonic start-up reads zero and an oscillation about its full swing; ringing_mv is the largest over the windows. The limit is 100 mV at every corner. tests/test_powerup.py holds the search to a monotonic start-up (zero), bursts of 99 mV and 101 mV, two bursts of 150 mV and 60 mV in both orders, a burst that ends before the supply reaches 1.2 V, and records without the supply, too short or unreadable, which must fail.

| run | before (commit 203dac2's op-amp) | after (commit 2290740) |
| --- | --- | --- |
| ringing, six corners | not run at the six corners | 8.8 mV (ss_hot) to 26.8 mV (fs), 0.0001 mV at ff_hot |
| ringing_cold, six processes at -40 C and 3.0 V | 358.45 mV (tt) and 379.19 mV (fs); the other four not run | 13.7 mV (sf) to 27.2 mV (fs) |
| crossing corners, ringing and ringing_cold | | 0.0001 mV to 31.3 mV (ff_high_passives) |

The before figures come from `signoff sim signoff/opamp.toml powerup --corner fs,tt --at temp=-40 --at vdd=3.0` with the new deck and post on the working tree of commit 203dac2, the after figures from `signoff run signoff/opamp.toml` and `signoff sim signoff/opamp_crossings.toml powerup` on commit 2290740. At fs, -40 C and 3.0 V the worst window starts at 466.06 us, as the supply passes 1.398 V. ngspice read the same saved waveform (`load powerup_slow.raw`, `meas tran pp` of v(out) - v(inp) from 466.06 us to 471.06 us, less the change between its ends) as 379.23 mV, against the post's 379.19 mV. The oscillation settles to 0.30 V to 0.32 V peak to peak in 10 us steps of the record, and the 0.34 V that a reading of the same case on commit 67e4c42 gave lies between the two. The 14 mV to 31 mV that remain after the fix come from windows where the supply passes 1.28 V to 1.49 V, while the input stage is still held off, so they do not come from the loop.

Every binding row holds at all six corners with the switch. At the corner that binds each row, from `signoff run signoff/opamp.toml` on commit 203dac2 (before) and on commit 2290740:

| row | limit | before | after | corner |
| --- | --- | --- | --- | --- |
| ugbw | at least 5 MHz | 6.9078 MHz | 6.9035 MHz | ss_hot |
| phase_margin | at least 55 deg | 69.15 deg | 69.33 deg | ff_hot |
| iq | at most 400 uA | 327.293 uA | 327.296 uA | ff_hot |
| gm_variation | at most 20 % | 12.9257 % | 12.9258 % | ff_cold |
| hd3 | at most -66 dBc | -77.158 dBc | -77.151 dBc | ff_hot |
| startup | at most 10 mV | 0.182 mV | 0.182 mV | ff_hot |
| startup_cold | at most 10 mV | 0.078 mV | 0.078 mV | ff_cold, -40 C, 3.0 V |
| offset_sigma | at most 2 mV | 0.827 mV | 0.727 mV | tt, 30 samples |
| offset_sigma_cm_low | at most 2 mV | 0.823 mV | 0.725 mV | tt, 30 samples |
| offset_sigma_cm_high | at most 2 mV | 0.580 mV | 0.558 mV | tt, 30 samples |
| handover_step_sigma | at most 0.8 mV | 0.5805 mV | 0.5673 mV | tt, 30 samples |

Four rows did not keep their margin to the last digit. ugbw lost 0.06 % (the switch's drop, see above), hd3 0.006 dB, iq 0.003 uA and gm_variation 0.0001 percentage points. The mismatch rows read a new draw rather than a better design, because the added device moves every later instance's draw of the fixed seeds. The three planted faults are caught on the new netlist (faults 3 of 3 in both runs).

The bench's tolerances were set to run through that oscillation. With it gone, abstol, vntol and trtol are back at ngspice's defaults, which the start-up edges do not need. Each setting was run at the six corners and at -40 C and 3.0 V for every process on the schematic of commit 2290740 (`signoff sim` with a copy of the deck, on two cores):

| integration | runs through | startup figures | ringing figures | powerup time, 12 runs |
| --- | --- | --- | --- | --- |
| gear, reltol 1e-4, abstol 1e-13, vntol 1e-7, trtol 1 (before) | 12 of 12 | 0.040 mV to 0.182 mV | 0.001 mV to 27.35 mV | 133 s |
| gear, reltol 1e-4 (kept) | 12 of 12 | the same to 0.001 mV | within 0.55 mV of the row above | 92 s |
| gear at the default reltol | 11 of 12: "timestep too small" at NB at 9 us at tt, -40 C | the same where it ran | within 2.2 mV | 95 s |
| trapezoidal default | 7 of 12: the same at NB at five cases | up to 0.81 mV on the 1 us ramp | within 3.3 mV | 93 s |

The iq deck integrates with gear as well. After ngspice's transient fallback, which every stepping method leaves to it at ss, -40 C and 3.0 V, the trapezoidal rule put the supply current of the hold's first point at 215.5 uA, with every node voltage already at the state that draws 179.4 uA, and the hold refused the run; with gear the hold reads 179.43 uA at both ends. Where the stray current comes from was not traced. A fallback with a supply ramp instead (`optran ... 10u`) cleared the same case, but ngspice then left every later operating point of the run with its sources at zero, so the AC analysis of loopgain read no loop; it was not kept.

The loopgain deck integrates with gear for the same reason. At ss, -40 C, 3.0 V and 1.2 V the trapezoidal rule put the first point of the hold after the fallback at 184.07 uA and its last at 189.43 uA, with the node voltages already still, and with gear both ends read 189.43 uA (scratch runs of that point on commit 62defc2's schematic).

### Sizing for the hand-over step

The offset step at the hand-over is sized so that Pelgrom's expectation of its sigma stays under 0.635 mV, the row's 0.8 mV divided by 1.26, because a 30-sample sigma reads up to 1.26 times the true one (finding 22). drape.sizing.step computes the expectation from two operating points of the buffer at tt, at 0.2 V, where the PMOS pair works alone, and at the supply less 0.2 V, where the NMOS pair does. Each pair gives its own threshold and current-factor mismatch. The summing mirror and the folding sources give theirs once, seen at the two ends through their gm (or current) over the gm of the pair at work, so only the difference of those ratios reaches the step. `make sizing` prints each part and stops with an error above 0.635 mV:

| part | commit 8e886ea (threshold terms only) | commit e4d76ca (threshold terms only) | commit e4d76ca |
| --- | --- | --- | --- |
| NMOS pair (input_n) | 0.449 mV | 0.389 mV | 0.393 mV |
| summing mirror (summing_mirror_n) | 0.548 mV | 0.365 mV | 0.379 mV |
| PMOS pair (input_p) | 0.306 mV | 0.217 mV | 0.226 mV |
| folding sources (sources_p) | 0.041 mV | 0.016 mV | 0.017 mV |
| expected sigma | 0.773 mV | 0.576 mV | 0.591 mV |

The summing mirror gave most of the step. At the low end the PMOS pair's current flows through it, at the high end the NMOS pair's current is taken from it, so its gm over the working pair's was 1.034 at the low end and 0.355 at the high end on commit 8e886ea. The kept sizing narrows that gap from both sides. The PMOS pair is drawn twice as wide (units of 120 um by 1.8 um in 8 fingers), which raises its gm, and the NMOS pair twice as long as the library's unit (90 um by 3.6 um in 12 fingers), which lowers its gm towards the PMOS pair's and enlarges it: the ratios are now 0.845 and 0.393. The wider PMOS pair alone cost 10 deg of margin at ff_cold, so each Miller capacitor takes a fourth unit (2.5 pF at the plan's density, nulling resistors of 15.8 squares), and the least margin rises to 69.2 deg. The current switch repeats the PMOS pair's unit, as before.

Other remedies were compared on scratch netlists of commit 8e886ea's sizing with the same expectation (threshold terms only) and the loopgain bench at ff_cold, and were not kept:

| remedy | expected sigma | margin at ff_cold | reason it was not kept |
| --- | --- | --- | --- |
| none (commit 8e886ea) | 0.773 mV | 60.5 deg | |
| rppd degeneration of the summing mirror, 2.2 kohm a side | 0.600 mV with the resistors' mismatch (0.653 mV over 200 samples) | 59.7 deg | the two sides need separate sources, which device_array cannot draw, and the drop takes 0.14 V at ff_hot from a mirror and right-hand cascode that already lack headroom there; at 3.3 kohm ngspice's operating point failed at some samples and common modes |
| summing mirror at lower gm/ID, 9.4 um by 8 um or 6.3 um by 6 um | 0.575 mV, 0.588 mV | 57.7 deg, 60.1 deg | the saturation voltage of the 6.3 um mirror reached 0.75 V at ff_hot and 0.2 V with 0.42 V across it, and open_loop_gain at ff_cold fell from 107 dB to 89 dB and 88 dB |
| PMOS pair 2.5 or 3 times as wide, three Miller units | 0.604 mV, 0.583 mV | 44.4 deg, 38.8 deg | the margin; 2.5 times as wide with four Miller units read 69.1 deg, with less room on the step than the kept sizing (0.574 mV in the same computation) |
| NMOS pair units of 160 um by 3.6 um, 250 um by 4.5 um or 360 um by 5.4 um, W/L 1.3 to 2 times that of 90 um by 2.7 um | 0.711, 0.695 and 0.691 mV | 44.4, 19.5 and -16.0 deg | its gm rose, which widened the mirror's gap, and the margin fell |

The last column of the first table comes from `make sizing` on commit e4d76ca. The columns of threshold terms only, and the remedies, come from the same computation before it took the current-factor terms, in scratch runs on those netlists. CI's 30 fixed seeds read 0.5805 mV (`signoff run signoff/opamp.toml` on commit e4d76ca), and a fresh draw outside CI read 0.637 mV, 8 % over the expectation, at the edge of the 95 % band of a 300-sample sigma (about 8 % either way):

| draw | samples | sigma of handover_step_v |
| --- | --- | --- |
| `signoff run signoff/opamp.toml`, CI's seeds, commit e4d76ca | 30 | 0.5805 mV |
| `signoff sim signoff/opamp.toml offset --samples 300 --seed 20261226`, commit e4d76ca | 300 | 0.637 mV |
| the same command on commit 8e886ea, 200 samples | 200 | 0.8035 mV |

A draw is a score, not a gate: the row in CI keeps its fixed seeds. The other offset rows fell with the step, offset_sigma_cm_low from 1.018 mV to 0.823 mV.

The gate and MIM areas of the roles that changed, summed as w times l over the instances of cells/opamp_r2r.spice of the two commits by a scratch script (active gate, then the dummy gate that today's device_array mapping adds):

| role | commit 8e886ea | commit e4d76ca |
| --- | --- | --- |
| input_n | 972 um2, 486 um2 | 1296 um2, 648 um2 |
| input_p | 864 um2, 432 um2 | 1728 um2, 864 um2 |
| switch | 108 um2, 864 um2 | 216 um2, 1728 um2 |
| miller_cap_p and miller_cap_n, MIM each | 1260 um2 | 1680 um2 |
| whole op-amp: active gate, dummy gate, MIM | 7698 um2, 14247 um2, 7560 um2 | 8994 um2, 15705 um2, 8400 um2 |

The active gate grows by 1296 um2. The switch's dummy gate comes from the full dummy rows of device_array, which the lean role mapping removes, and the plan places the MIM capacitors over the islands, where they add no area.

## Distortion study

`make study` extracts pair_abba and compares it with the weak-distortion model over its whole range: HD2, HD3 and IM3 against the current swing, IIP3 and the 1 dB compression point, source degeneration with rppd resistors, and a Monte Carlo matching probe that reads the pair's offset from its HD2. It runs outside CI, in a few minutes on 8 cores, and rewrites the figures in doc/figures/ and the tables in doc/distortion_results.rst. doc/distortion.rst is its user guide, with the results of the crossing corners.

The plan expected signoff's LVS to drop a shorted dummy. It drops a device only when its drain, gate and source share one net, and a dummy whose gate is on B is kept, so the schematic lists the dummies as devices.

The project's review table is doc/design_review.rst.
