# Drawn OTA

The ota cell is drawn by layout/ota.tcl, one Magic script that places the
kit's sg13_lv_nmos and sg13_lv_pmos generator cells in six rows and wires them
on metal1 to metal4. The cell is 33.0 um wide and 57.9 um tall (1910.7 um2).
The vertical axis at x = 0 is the axis of symmetry, with the INP side (FN,
OUTN, SN) on the left.

## 1 Floor plan

Every matched pair shares one row with dummies at both ends, and the rows
follow the signal from the tail at the bottom to the sinks at the top. The
rows are listed below, from the bottom up. A, B and T are the units of the
devices named, X is a dummy, and a lower-case letter is a unit mirrored
about its own centre.

| row | devices | unit (w/l, fingers) | pattern |
|---|---|---|---|
| tail | M0 | 6u/1u, 2 | X T T T T T X |
| input pair | M1 (A), M2 (B) | 6u/0.5u, 1 | X A B B A b a a b X |
| folding sources | M3 (A), M4 (B) | 6u/0.5u, 2 | X A B B A B A A B X |
| PMOS cascodes | M5 (A), M6 (B) | 6u/0.5u, 2 | X A B B A B A A B X |
| NMOS cascodes | M7 (A), M8 (B) | 6u/0.5u, 1 | X A B b a A B b a X |
| sinks | M9 (A), M10 (B) | 9u/1u, 1 | X A B b a X |

The input pair and the two PMOS rows use the sequence ABBABAAB, which is
common-centroid and maps every A unit onto a B unit in the mirror, so both
sides see the same neighbours, the dummies included. The input pair's right
half is mirrored unit by unit for the same reason. The sinks have too few
units for that sequence and use ABBA. The NMOS cascodes repeat the ABBA group
twice, which is common-centroid and gives each device two units in each
orientation, but maps A onto A in the mirror (section 3). Every device keeps
the finger width and finger count of the schematic.

Each dummy has its gate, drain and source joined at its top and tied to its
row's supply strap (VSS for NMOS, VDD for PMOS), so that LVS drops it. Four
p-tap strips tie the substrate to VSS, at the bottom, above the input pair,
below the NMOS cascodes and at the top. One n-well holds both PMOS rows,
with an n-tap strip to VDD along each of its long sides.

## 2 Routing and ports

Each diffusion column of a generator cell carries metal1 and metal2 along its
length. Every net of a row gets a horizontal metal3 strap across the row, and
via2 joins each column to the strap of its own net only. The straps of a row
are ordered symmetrically about its middle one (for example OUTN, FN, VDD, FP,
OUTP in the PMOS cascode row), so that the two outputs never run side by
side. Metal4 trunks join the straps of one net from row to row, at mirrored x
(FN and FP at -5.5 and 5.5 um, OUTN and OUTP at -4.0 and 4.0 um, SN and SP at
-2.5 and 2.5 um, TAIL at 0, VDD at -10.0 and 10.0 um). Two metal3 rails at the
cell's sides carry VSS. Gates are joined by a metal1 line above their row,
with a stub down to each finger's contact. In the input pair, INP runs above
the row and INN below it.

The ports are labelled on metal in the top cell, as follows.

| port | layer | place |
|---|---|---|
| VDD | metal4 | left VDD trunk |
| VSS | metal3 | left rail |
| INP | metal1 | left edge, above the input pair |
| INN | metal1 | right edge, below the input pair |
| OUTP, OUTN | metal4 | their trunks, between the PMOS and NMOS cascodes |
| CMC, VBP, VBPC, VBN, VBNC | metal1 | left edge, on the gate line of their row |

The inputs stay below y = 17 um and the outputs above y = 28 um, and Magic
extracts no coupling between an input and an output.

## 3 Results

The figures below come from `signoff run signoff/ota.toml`, which ended in
SIGNOFF PASS. DRC (the kit's KLayout deck, without density and antenna
rules) reports no violation, and LVS matches 11 devices and 11 ports. Magic
extracts 199.5 fF of wiring capacitance and no resistance.

The gain row ran on the extracted netlist (`signoff run signoff/ota.toml`)
and on the schematic (`signoff sim signoff/ota.toml ota --corner C
--schematic --samples 0 -j 1`), with the results below. The crossing column
is `--corner ff --at vdd=1.08 --at temp=85`, run both ways with `signoff
sim`.

| a0_db (dB), limit at least 42 | tt | ss | ff | ff, 1.08 V, 85 C |
|---|---|---|---|---|
| extracted | 56.972 | 55.595 | 58.760 | 55.520 |
| schematic | 56.972 | 55.595 | 58.760 | 55.520 |

The two agree to the printed digits, because the extraction adds capacitance
only and the DC gain does not see it.

The wiring capacitance of each net of a pair, summed over all its coupling
capacitors in build/extracted/ota.spice, is given below.

| net pair | N side (fF) | P side (fF) |
|---|---|---|
| INP, INN | 6.92 | 7.17 |
| FN, FP | 39.39 | 39.02 |
| OUTN, OUTP | 25.88 | 27.35 |
| SN, SP | 16.41 | 14.09 |

The differences between SN and SP (2.3 fF) and between OUTN and OUTP
(1.5 fF) come from the rows that repeat ABBA, where only the A units touch
the dummies and the mirror maps A onto A. Against the 0.5 pF of C_H and the
next stage on each output they are below 0.3%.

## 4 Failures met while drawing

The first cut of the script failed DRC with two rules. NW.e (0.24 um of
n-well around an n-tap) failed because the n-tap strips ended 0.2 um inside
the well, and the strips were shortened to leave 0.4 um. M1.d (0.09 um2 of
metal1) failed on 58 unused gate contacts, whose own metal1 is just under the
limit. Each unused contact now gets a metal1 patch of 0.4 um by 0.3 um,
drawn away from the diffusion.

The gain bench then gave no value on the extracted netlist, because its
operating-point print read the tail current as @n.xota.xm0.nsg13_lv_nmos[ids]
and the extraction renumbers the devices. The print now uses the supply
current and node voltages only.

## 5 Channel benches on the drawn OTA

A copy of the channel configuration with a layout key on the ota cell (kept
in build/, not committed) ran the pm and gain benches with the extracted OTA
and every other cell from its schematic. Each run was `signoff sim COPY BENCH
--corner C --samples 0 -j 1`, once as it is and once with `--schematic`. The
results are below.

| figure | corner | extracted OTA | schematic OTA |
|---|---|---|---|
| pm_deg (deg) | tt | 91.32 | 91.34 |
| pm_deg (deg) | ss | 94.63 | 94.69 |
| pm_deg (deg) | ff | 91.15 | 91.16 |
| cm_pm_deg (deg) | tt | 86.69 | 86.81 |
| cm_pm_deg (deg) | ss | 82.28 | 82.52 |
| cm_pm_deg (deg) | ff | 88.96 | 89.05 |
| gain_error_pct (%) | tt | 0.0240 | 0.0226 |
| gain_error_pct (%), rest capacitance 810 fF | tt | 0.2722 | 0.2711 |
| gain_error_pct (%), rest capacitance 990 fF | tt | -0.0061 | -0.0074 |
| gain_error_pct (%), TRIM +15 against -24 fF | tt | 0.0153 | 0.0139 |

The drawn OTA moves no figure by more than 0.25 degrees or 0.0015%. The ota
and noise benches give no value with the extracted OTA, because they read
device quantities by the schematic's instance names (@n.xota.xm1...,
onoise_n.xota.xm0...), which the extracted netlist does not have.
