# ota: gain at the 85 C, 1.08 V crossing

## Failure
The crossing run of review finding R6 (`signoff sim signoff/linosa.toml ota --corner ff --at vdd=1.08`) stopped with ngspice errors (`vid_hi equals what?`) and printed no gain. The DC sweep of ±3 mV never took the differential output to 0.62 V, so the measures at 0.31 V per side failed, and the lines that used them broke the run. The operating points meant for full swing then ran at rest, and the stack margin they printed (42 mV) was not the margin at swing.

## Cause
At ff and 85 C the gain falls steeply away from the common-mode level, because the output stack leaves saturation before 0.31 V per side. With a gain of about 38 at that point the input needed 3.7 mV, just outside the sweep.

## Fix
The sweep now covers ±20 mV. The gain at 0.31 V per side and the stack margin are measured only where the output reaches that swing, and otherwise the bench prints `swing_reached = 0` with the largest swing reached per side (`swing_max_v`). The gain at the corner's full scale (`a_fs_db`, at VDD × 55 fF / C_F per side with C_F read from a cap_cmim unit at the corner) is measured the same way.

## Crossing run recorded
The crossing run at 85 C and 1.08 V (process ff, cap bcs) gives the figures below, beside the ff corner at 1.32 V for comparison.

| figure | ff, 1.08 V | ff, 1.32 V | unit |
|---|---|---|---|
| a0_db | 54.3 | 57.2 | dB |
| swing_max_v | 0.430 | 0.553 | V |
| a_swing_db (0.31 V per side) | 31.5 | 47.6 | dB |
| C_F | 237.9 | 237.9 | fF |
| full scale per side | 0.250 | 0.305 | V |
| a_fs_db | 40.1 | 48.3 | dB |
| margin_mv (0.31 V per side) | -136 | -69 | mV |
| gm of the input device | 571 | 639 | uS |
| OTA current | 96.5 | 106.3 | uA |
| output common mode | 0.517 | 0.626 | V |

Row ota_gain is met at the crossing. The gain at full scale (100) is the weakest of all corners, and the output common mode sits 23 mV below VCMO (0.54 V), which takes that much from the NMOS side of the stack. Whether 40 dB at full scale keeps the gain error within 0.5% has to be shown by the gain bench at the same crossing.

## Update with the replica-biased cascodes and the rsil reference
The same crossing run after the changes of ota-swing-margin.md and
bias-current-spread.md gives a0_db 55.61, swing_max_v 0.434, a_swing_db 31.2,
OTA current 89.6 uA (tail 62.9 uA) and output common mode 0.512 V. The margin
at rest is 59 mV, and at 0.31 V per side it is -121 mV (PMOS cascode -111,
NMOS cascode -121). At 1.08 V and 85 C the two stacks have 460 mV between
them at that swing, against about 800 mV needed, so 0.31 V per side can't be
reached there. pm at the crossing: pm_deg 91.9 (PH1 95.3, PH2 91.9),
cm_pm_deg 88.0, fc_phi2 2.27 MHz.
