# osa: drawn OSA network

## 1 Layout

The cell is drawn by layout/osa.tcl, which writes build/layout/osa.mag. It measures 202.2 um by 174.4 um (osa.area_um2 = 35255 in `signoff run signoff/osa.toml`). The capacitor array sits in the middle, with the upper block (S_C with its dummies, S_HR, S_BR, S_OR and their drivers) above it and the lower block (S_X, S_FR, S_FO and their drivers) below it. Each block is one row of transistors, PMOS on the left and NMOS on the right, with a channel of metal4 tracks between the row and the array. Every device terminal reaches its track through a metal3 stub, and the array reaches the channels through TopMetal2 (top plates) and metal4 (bottom plates). Every track spans its whole row, and VSS fences on metal3 separate the side switches of the lower row, S_OR and the driver blocks, so that every phase couples equally into both sides (see "osa: clock coupling into the two sides", section 1). RST, PH2, VDD, OP, VSS, ON and VCMI run on metal3 along the left edge between the two channels, in that order. Every port is a label on its track, on metal4 except BP and BN.

B is the OTA input and a virtual ground in PH2, so it is kept off every net that moves with the output. In the upper channel BP and BN run on metal5 above a VSS plate on metal4, with a VSS guard on metal5 on each side. Every other stub passes under the plate, and a B stub reaches its track through a hole in it. HP, HN, OP and ON take the tracks between the plate and the array, where only the array exits reach them. In the upper row the gate stub of every device sits between its drain and source stubs, so that the B and H stubs of S_C do not face each other. The B exit of each column leaves the top C_OSA unit through a via6 and crosses C_H and the dummy row on TopMetal2, beside a VSS wall on TopMetal2 over the column gap. Under it a VSS plate on metal5 covers the H and O tracks. The C_H top plate is widened on TopMetal1 over the rim of its bottom plate, and the output leaves C_H on the far side of the H exit.

The array has six columns (dummy, P, N, N, P, dummy). The columns are listed in the table below from bottom to top.

| rows | units | top plate | bottom plate |
|---|---|---|---|
| 1 | dummy, 5.36 um | VSS | VSS |
| 2 to 4 | C_F, 5.36 um | F | X |
| 5 to 8 | C_OSA, 12.86 um | B | X |
| 9 | C_H, 12.86 um | H | opposite output |
| 10 | dummy, 12.86 um | VSS | VSS |

The dummy columns and rows form a ring of 16 large and 12 small units with both plates on VSS. LVS drops them as shorted devices, so the schematic sheet is unchanged. A VSS strip on TopMetal1 runs between rows 4 and 5 and joins the dummy columns.

## 2 Matching

Both sides have two columns each, in the order P N N P, so their C_F, C_OSA and C_H units share one centroid, and the dummy ring keeps the array's edge away from every active unit. C_F and C_OSA share one X plate per column, which is narrowed to the C_F units' own enclosure under C_F. The C_F units use a top contact of 40% coverage, which moves the TopMetal1 edge 1.7 um inside the MIM edge and cuts its fringe onto X.

The S_C main device, its B-side dummy and its H-side dummy sit next to each other in the order dummy, main, dummy, for both types and both sides. Both sides' devices are placed in the same order, so that each S_C device has the same neighbours as its partner. Every track of the upper channel, B and H included, spans the whole row, so that the B stubs and the array exits of both sides cross the same tracks. Every column has its B exit 3 um from its left edge and its H exit 6.86 um to the right of it, and the VSS wall over each column gap stands between a B exit and the H exit of the column on its left.

## 3 Results

Every figure below comes from the extracted layout (Magic, capacitance only), not from the schematic. DRC has no violation in the kit's KLayout deck (`signoff run signoff/osa.toml --only drc`), and LVS matches 106 devices and 14 ports (`signoff extract signoff/osa.toml osa`).

The wiring capacitance between F and X adds to C_F. It is read from build/extracted/osa.spice, written by `signoff extract signoff/osa.toml osa`, against the 263.7 fF of the six drawn units.

| side | F to X wiring (fF) | share of C_F |
|---|---|---|
| P | 1.88 | 0.71% |
| N | 1.88 | 0.71% |

The capacitance from B to the nets that move with the output is listed below, from the same netlist. The first drawn cell is given for comparison (section 4.4).

| coupling | first drawn cell (fF) | this cell (fF) |
|---|---|---|
| BP to ON | 0.855 | 0.023 |
| BP to OP | 0.353 | 0.009 |
| BN to OP | 0.771 | 0.024 |
| BN to ON | 0.263 | 0.009 |
| BP to FP, BN to FN | 0.207 | below 0.001 |
| BP to HN | 0.923 | 0.022 |
| BN to HP | 0.858 | 0.032 |
| BP to HP | 23.81 | 18.84 |
| BN to HN | 24.61 | 19.03 |

The pedestal bench holds the outputs at VCMO with ideal sources, loads B with 0.2 pF and X with 3.4 pF, and runs one step with PH1N falling at 687.5 ns. It prints offset_ff, the differential step on B across the fall of PH1N referred to the input as (dV_BP - dV_BN)/2 * C_X/VDD with C_X = 5.4 pF. The table gives the five fixed-seed mismatch samples at each corner from `signoff run signoff/osa.toml`, which ended in SIGNOFF PASS, against the limit of +-1.5 fF.

| corner | offset_ff (fF) |
|---|---|
| tt | -0.102 to -0.010 |
| ss | -0.058 to +0.070 |
| ff | -0.334 to -0.001 |

Without mismatch (`signoff sim signoff/osa.toml pedestal --corner tt --samples 0 -j 1`) the layout gives -0.020 fF, the schematic 0.000 fF (same command with `--schematic`). Before the tracks were extended and the fences added, the same runs gave -0.016 to +0.059 fF at tt, -0.016 to +0.047 fF at ss, -0.062 to +0.036 fF at ff and +0.014 fF without mismatch.

## 4 Failures and fixes

### 4.1 Earlier views left in the cell

`load osa` reads the view that an earlier run left in build/layout, so every run painted over the last one and the extraction kept the old shapes. The script now deletes everything in the cell after loading it. The F to X figure of the narrowed X plate was only correct after this fix.

### 4.2 Fringe of the C_F top plates onto X

The first layout had the X plate at full column width under C_F, and `signoff extract signoff/osa.toml osa` gave 6.35 fF from FP to XP and 6.58 fF from FN to XN, 2.4% of C_F. Most of it is the fringe from the TopMetal1 edge of each unit's top contact down to the 0.6 um bottom-plate enclosure that MIM.c requires (65.9 aF/um in the kit's extraction rules). Narrowing the X plate under C_F gave 3.57 fF and 3.68 fF. The 40% top contact then gave 2.07 fF and 2.15 fF.

### 4.3 Systematic pedestal offset from the wiring

The first drawn cell gave offset_ff = -0.477 fF at tt without mismatch (`signoff sim signoff/osa.toml pedestal --corner tt --samples 0 -j 1`), against 0.000 fF from the schematic. The B nets of the two sides coupled differently to the S_C clocks (for example 0.224 fF from BP to PH1N against 0.102 fF from BN), because the tracks and stubs of the two sides crossed different sets of tracks. The steps below were each run with the same command.

| change | offset_ff at tt (fF) |
|---|---|
| first drawn cell | -0.477 |
| N-side S_C devices in the same order as the P side | -0.403 |
| port tracks end at their last connection | -0.215 |
| S_C clocks across the whole row | +0.163 |
| B and H tracks across the whole row | -0.173 |
| VSS shields beside the B and H tracks | -0.135 |
| B and H exits moved into the column | -0.134 |

### 4.4 Gain loss from the capacitance of B

With osa from the first drawn cell, the channel's gain bench gave a gain error of -0.302% at tt with c_f_ff = 265.82 fF (`signoff sim signoff/linosa.toml gain --corner tt --samples 0 -j 1`), against -0.012% with every cell from its schematic (the same command with `--schematic`). Runs of the same deck with capacitors deleted from the extracted osa (build/extracted/osa.spice) gave the gain errors below.

| capacitors deleted | gain error at tt |
|---|---|
| none | -0.303% |
| every capacitor on BP or BN | +0.05% |
| BP to BN only (36 fF) | -0.30% |
| BP and BN to VSS only (49 fF, 45 fF) | -0.30% |
| BP to HP and BN to HN only (24 fF each) | -0.25% |
| every capacitor on HP or HN | -0.25% |

The loss therefore comes from the capacitance of B to nets that move with the output. A capacitor from B to the output that it feeds back to moves X by its ratio to C_OSA, so it acts roughly as C_X/C_OSA (about 2.7) times its value added to C_F, and OSA suppresses it only in part. In the first cell this was about 1.2 fF on each side: the B stubs crossed the OP, ON, HP and HN tracks, the output exits of the array ran beside the B exits, the B exits crossed the rims of the C_H bottom plates (the opposite output) and passed within the 8 um side halo of the next column's H exit, and the top C_F unit faced the bottom C_OSA unit on TopMetal1. Capacitance from B to VSS, VCMI or the other B does no harm, and B to its own H costs about 0.002% per fF.

The B routing was redrawn in the steps below. Each figure is the larger of the two sides, from `signoff extract signoff/osa.toml osa`.

| change | B to O (fF) | B to F (fF) | B to other H (fF) | B to own H (fF) |
|---|---|---|---|---|
| first drawn cell | 0.855 | 0.207 | 0.923 | 24.61 |
| B on metal5 over a VSS plate, H and O below it, B leaving the top C_OSA unit through a via6, C_H top plate over its bottom plate's rim, output tab away from B | 0.133 | 0.207 | 0.080 | 24.94 |
| VSS strip on TopMetal1 between the C_F and C_OSA rows | 0.133 | below 0.001 | 0.080 | 24.94 |
| VSS walls on TopMetal2 over the column gaps, H tracks 1.2 um further from the plate | 0.031 | below 0.001 | 0.031 | 24.89 |
| gate stub between drain and source stubs in the upper row, walls up to the B tracks, H exit 2 um short of the next wall | 0.024 | below 0.001 | 0.033 | 19.03 |

Of the 18.84 fF from BP to HP, about 13.5 fF lies in the S_C devices and their B stubs, and 5.1 fF in the array, where the B exit crosses its own C_H top plate and runs 4.9 um from the H exit. This split comes from Magic extractions of variants of layout/osa.tcl without the B exits and without the B stubs of S_C, which are not kept.

After the VSS strip step, the tt row of the same command gave -0.009% with c_f_ff = 265.79 fF. That run was stopped after its tt row, and its post-processing (`tclsh tcl/bench_post.tcl gain`) was run by hand on the row's frames. The finished cell gives the figures in section 5.

## 5 Channel gain with the drawn cell

The channel's gain bench simulates osa from build/extracted/osa.spice, with c_f_ff taken from the extracted units and wiring between F and X. The table gives its rows from `signoff sim signoff/linosa.toml gain --corner C --samples 0 -j 1` for the first drawn cell (tt only), for the cell before the clock tracks were balanced, for this cell (tt only) and, with `--schematic`, for every cell from its schematic.

| row | first drawn cell | before balancing | this cell | schematic |
|---|---|---|---|---|
| tt, gain_error_pct | -0.302% | -0.002% | -0.007% | -0.012% |
| tt, c_f_ff | 265.82 fF | 265.79 fF | 265.59 fF | 263.71 fF |
| tt with the sensor's rest capacitance at 810 fF | -0.098% | +0.199% | +0.202% | +0.172% |
| ss, gain_error_pct | not run | +0.159% | not run | +0.138% |
| ss, c_f_ff | not run | 291.58 fF | not run | 289.50 fF |
| ff, gain_error_pct | not run | +0.014% | not run | -0.021% |
| ff, c_f_ff | not run | 239.98 fF | not run | 237.91 fF |

## 6 Open points

The F to X wiring adds 0.7% to C_F, which the gain bench takes into c_f_ff. The wiring from X to the opposite output is 0.67 fF on each side (XP to ON, XN to OP). B still sees 0.66 fF of the other side's X and about 19 fF of its own H, most of it inside the S_C devices.

The cell before balancing gave the channel an output offset of about 5 mV at every corner (+0.5018 V and -0.4914 V at +55 fF and -55 fF at tt in the gain bench), because PH2 reached XP with 1.96 fF and XN with 0.54 fF. The clock tracks are now balanced (see "osa: clock coupling into the two sides"), and the gain bench at tt reads +0.49701 V and -0.49694 V. The other corners have not been run with this cell.
