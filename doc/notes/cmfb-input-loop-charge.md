# cmfb: common-mode charge of the channel in the input loop

## 1 Design

In the transfer phase the channel puts common-mode charge on both X nodes (C_CM against the sensor's rest capacitance, the trim side and the wiring), and the input common-mode loop moves it onto C_IC, so that Y moves by about Q/C_IC. At ss the cap corner makes C_CM larger than the bench sensor and Y rises by about 0.19 V. At ff it falls by about 0.27 V, and at fast_hot_low with a 990 fF sensor by about 0.45 V. The amplifier has to keep its gain over that swing, and its auto-zero has to settle within PH1.

The table below lists the devices that were changed. The amplifier current is unchanged. MA1 carries 12.9 uA at tt, 11.4 uA at ss and 15.4 uA at ff in the cell deck of section 3.

| device | before | now | reason |
|---|---|---|---|
| CSP1 to CSN4 | 44 fF units (5.36 um) | 75 fF units (7.0 um) | more of the X swing reaches G, and the larger G node weakens the Miller effect of the G to Y wiring |
| CICP, CICN | 0.48 pF (17.8 um) | 0.50 pF (18.2 um) | the limit of the LINOSA architecture, section 3, so that Y moves less per fC |
| MB2 | 0.3u/8u | 0.5u/8u | VNC lower by about 0.1 V, so that MA3 stays saturated longer while Y falls |
| MPAZ, MNAZ | 0.6u, 0.3u | 1.2u, 0.6u | G settles to Y within PH1 at ss |
| MPAD, MNAD | 0.3u, 0.15u | 0.6u, 0.3u | half-size dummies of the wider switch |

The layout keeps its outline (96.3 um by 119.6 um). The sensing units sit on a pitch of 8.9 um in the same common-centroid order, and the G drop moved to the new end of the row.

## 2 Failures

### 2.1 Auto-zero not settled at ss

The gain bench at ss was run by hand with Y and G saved. The transmission gate of the auto-zero switch conducts poorly there, because G and Y rest near 0.55 V at 1.08 V and -40 C, where neither device has much gate drive. In attempt 1, G lagged Y by up to 28 mV after the reset phase, and Y was still rising by about 0.3 mV/ns when PH1 ended. The loop then restores X to a level set by an unsettled G. With the earlier cell this offset was positive and hidden by the larger negative error of the loop's finite gain. Once the loop gain was raised (attempt 1 below), it showed as +1.45 mV. Doubling the width of the switch and its dummies left -0.73 mV (attempt 2).

### 2.2 Coupling from G to Y

The extracted G to Y wiring capacitance acts as a Miller capacitor round the amplifier. It was 0.58 fF in the earlier cell and is 0.83 fF with the wider switch, most of it inside the switch and its dummies (doc/notes/cmfb-layout-coupling.md). The cell's loop gain is 4 to 7 dB below the schematic for this reason (section 4). It was located by erasing regions of the extracted layout in a copy of its GDS and extracting the rest again. With the earlier cell, removing its 0.56 fF from the extracted netlist by hand raised the loop gain at ss in the cell deck of section 3 from 31.2 dB to 38.0 dB.

### 2.3 Swing at fast_hot_low

With the 990 fF sensor at fast_hot_low, Y falls about 0.45 V from its rest near 0.71 V, and MA3 leaves saturation. At the end of PH2 its margin in the cell deck of section 3 is -0.18 V in the earlier cell and -0.12 V in this one. The lower VNC gives MA3 about 0.1 V more room at fast_hot_low, but at ss MA4 then keeps only 27 mV at rest, so VNC cannot come down further with the present diode.

## 3 Attempts

The table gives the X common-mode error at the sampling edge (xcm_error_mv) and, for fast_hot_low with the 990 fF sensor, the gain error with that error in brackets. All figures come from the extracted core. The first row is the earlier cell, with ss from `signoff sim signoff/linosa.toml gain --corner ss --samples 0 -j 1`, tt and ff as recorded for the last sign-off run, and fast_hot_low from a hand run as described below. Attempts 1 and 2 are hand runs of the deck that `signoff sim signoff/linosa.toml gain --corner ss --samples 0 -j 1` writes, with the cmfb subcircuit replaced by the attempt's extracted netlist and the corner, supply, temperature and crest lines changed. That deck reproduced the earlier cell's ss figures exactly (+0.115% and -2.04 mV). Attempt 2 is the cell of this branch, and section 4 gives its figures from `signoff sim`.

| attempt | change | tt (mV) | ss (mV) | ff (mV) | fast_hot_low, 990 fF (%) |
|---|---|---|---|---|---|
| 0 | earlier cell | -0.22 | -2.04 | +0.93 | -0.572 (+3.39 mV) |
| 1 | 75 fF sensing units, C_IC 0.50 pF, MB2 0.5u | -0.19 | +1.45 | +0.56 | -0.430 (+1.44 mV) |
| 2 | attempt 1 with the auto-zero switch and dummies at twice the width | -0.24 | -0.73 | +0.67 | -0.441 (+1.59 mV) |

The gain error at ss moved from +0.115% to -0.186% in attempt 1 and to -0.021% in attempt 2, which roughly follows -δ/VDD for the change δ of the X common-mode error.

Other levers were tried only in a hand deck of the cmfb cell with the loads of the cmloop bench and the channel's EXC and C_CM steps, and were dropped.

| lever | result in the cell deck |
|---|---|
| MB5 at 40u or 80u (VPC higher) | MA1 leaves saturation at ff and fast_hot_low at rest |
| MB5 at 10u (VPC lower) | MA2 leaves saturation earlier, -1.71 mV at tt with 810 fF against -1.26 mV |
| MB2 at 1u | MA4 leaves saturation at ss, loop gain there falls from 31.2 dB to 24.5 dB |
| MA1 at 32u | MA2 keeps no margin at ff at rest (-20 mV), and the loop gain there falls by 7 dB |

## 4 Results

The cmfb sign-off (`signoff run signoff/cmfb.toml`) ends in SIGNOFF PASS, with the input common-mode phase margin at 87.8, 88.1 and 88.6 degrees at tt, ss and ff. The cmloop bench gives the figures below, from `signoff sim signoff/cmfb.toml cmloop --corner C --samples 0 -j 1` with `--schematic` for the schematic rows.

| corner | netlist | loop gain (dB) | crossover (MHz) | margin (deg) | +60 fC (mV) | -60 fC (mV) |
|---|---|---|---|---|---|---|
| tt | schematic | 38.6 | 2.42 | 86.9 | +0.12 | -0.18 |
| tt | layout | 31.3 | 2.31 | 87.8 | +0.30 | -0.32 |
| ss | schematic | 39.3 | 2.59 | 87.2 | +0.12 | -0.13 |
| ss | layout | 32.4 | 2.48 | 88.1 | +0.28 | -0.24 |
| ff | schematic | 32.5 | 2.41 | 87.5 | +0.15 | -0.87 |
| ff | layout | 28.1 | 2.29 | 88.6 | +0.37 | -0.99 |

The pm bench on the extracted core (`signoff sim signoff/linosa.toml pm --corner C --samples 0 -j 1`) gives the input loop below. The row cm_phase_margin, the lower of the two common-mode loops, reads 86.1, 82.3 and 89.0 degrees.

| corner | loop gain (dB) | crossover (MHz) | margin (deg) |
|---|---|---|---|
| tt | 31.3 | 2.33 | 88.2 |
| ss | 32.3 | 2.74 | 88.4 |
| ff | 27.9 | 2.15 | 89.0 |

The gain bench on the extracted core gives the figures below, from `signoff sim signoff/linosa.toml gain --corner C --samples 0 -j 1` at each corner. The fast_hot_low rows are the runs of the ff corner at 1.08 V (row gain_error_fast_hot_low) and of section 4 of doc/notes/crossings.md (990 fF). The earlier cell's figures are those of the last sign-off run (gain error and X common-mode error).

| case | gain error (%) | X common-mode error (mV) | settling step (mV) | earlier cell, gain error (%) | earlier cell, X error (mV) |
|---|---|---|---|---|---|
| tt | -0.026 | -0.24 | -0.191 | -0.023 | -0.22 |
| ss | -0.021 | -0.73 | -0.269 | +0.115 | -2.04 |
| ff | -0.070 | +0.67 | +0.147 | -0.075 | +0.93 |
| fast_hot_low, 900 fF | -0.336 | +0.58 | -0.110 | not run here | not run here |
| fast_hot_low, 990 fF | -0.441 | +1.59 | +0.145 | -0.572 | +3.39 |

The same runs give the other gain rows, all within 0.5%. The rest capacitance row at tt reads +0.132% at 810 fF and -0.074% at 990 fF, with X common-mode errors of -2.11 mV and +0.52 mV. The full-trim row reads -0.042% at tt. At ff the rest capacitance cases read -0.006% and -0.129% and the full trim -0.057%. At ss with 810 fF (not a row) the gain error is +0.282% and the X common-mode error -4.01 mV.

The mismatch row at ss (`signoff sim signoff/linosa.toml gain --corner ss --samples 3 --at crest=9e-13 -j 1`, three fixed-seed samples) reads +0.143%, +0.122% and -0.203%, with X common-mode errors of -1.03 mV, -1.26 mV and -0.79 mV. The design review gives -0.224% to +0.229% there for the earlier cell (row F5), with X common-mode errors of -0.43 mV to -1.97 mV.

## 5 Open

- The X common mode at the sampling edge misses the 0.5 mV of the LINOSA architecture, section 6.4, at ss (-0.73 mV) and ff (+0.67 mV) and at fast_hot_low (+0.58 mV at 900 fF, +1.59 mV at 990 fF). With 810 fF it reaches -2.11 mV at tt and -4.01 mV at ss, where Y rises by about 0.23 V and MA2 leaves saturation.
- The coupling from G to Y (section 2.2) is the largest single loss of loop gain. A T-shaped auto-zero switch, two switches in series with their middle node held at YR in PH2, would remove the part inside the switch and let it grow wider for ss.
- The cascoded PMOS input leaves MA1 and MA2 only 48 mV and 25 mV of margin at ff at rest (cell deck), because Y rests one VSG of MA1 below VDD. More loop gain at ff and a larger swing for the rest capacitance cases need a different input stage, for example a folded one with Y's rest level set apart from the input's VSG.
- Two attempts on the 0.5 mV are recorded here. The earlier ones (a longer VPC diode with longer cascodes, then VPC from a replica of MA1 through a follower) are in doc/notes/cmfb-input-loop-gain.md and doc/notes/cmfb-input-loop-bias.md, four in all, and the figure stays in signoff/pending with its best values.
