# ota: output-stack margin with replica-biased cascodes

## 1 Design
VBPC and VBNC come from replica stacks in bias.sch instead of plain diodes:

- NMOS: MN4 (6u/0.5u) as a diode on MN5 (0.45u/0.5u), whose gate is VBNC.
  MN5 is sized so that its drain NX sits about 55 to 80 mV above the sinks'
  VDSAT. When M7/M8 run at the current density of MN4, their sources SN/SP
  sit at NX.
- PMOS: MP3 (24u/0.5u, the density of M5/M6) as a diode on MP5 (0.7u/0.3u,
  gate VBPC), so that the folding sources M3/M4 sit at VDD - PX.

Both stacks run from a unit at 5 uA (MN3, MP4), as the old diodes did. The
Vds that MN5/MP5 set rises with temperature much as PSP's VDSAT does, so the
sinks and sources keep their margin over the corners.

Other OTA sizes: PMOS cascodes 48u (eight 6u fingers), sinks in two 9u
fingers, NMOS cascodes M7/M8 24u in four 6u fingers. VCMO stays at 0.5 VDD.
Lowering it to 0.49 VDD would balance tt and ss but cost 13 mV at ff.

## 2 NMOS cascodes at 24u
M7/M8 were 12u in two fingers. They are now 24u in four fingers, for a lower
saturation voltage at swing, and their row in the layout holds four units a
side. The wider device lowers VDSAT by only 4 to 6 mV, because the cascodes
already sit near the weak-inversion floor (section 4).

The replica no longer matches. At tt the cascodes carry 11.8 uA, which is
0.49 uA/um in 24u against 0.83 uA/um in MN4 (5.0 uA in 6u). Their VGS is
therefore lower than that of MN4, and SN sits 23 mV above NX at tt and 42 mV
at ff (0.214 V against 0.191 V, and 0.258 V against 0.216 V). The sinks gain
that much margin and the cascodes lose it at swing, so the lowest margin at
0.31 V per side falls by 8 to 22 mV and the gain at that swing by 0.3 to
1.2 dB (section 3).

The replica in bias.sch was changed to match:

| device | before | after | reason |
|---|---|---|---|
| MN4 | 6u/0.5u, 1 finger | 12u/0.5u, 2 fingers | density of M7/M8 at 24u (10.2u for an exact match at 11.8 uA) |
| MN5 | 0.45u/0.5u | 0.6u/0.5u | brings NX, and with it SN, back to about 55 mV above the sinks' VDSAT |

MN4 at 12u alone restores the density, but NX rises by the same amount,
because MN5 sets VBNC, so the margin stays with the sinks (a_swing_db 47.44,
46.64, 48.30 and 30.99 dB at tt, ss, ff and the crossing). With both changes
the figures are those of the last rows in section 3. They were first read
from hand reruns of the decks of section 3 with the two devices edited in the
copied bias netlist, and the same commands on the edited sheet gave the same
margins to 1 mV.

## 3 Figures
The table below gives the figures of the OTA with the 24u cascodes and the
bias sheet unchanged, and in its last rows those with the replica of
section 2. The gains come from `signoff sim signoff/linosa.toml ota --corner
C --schematic --samples 0 -j 1` (C = tt, ss, ff, and ff with `--at vdd=1.08`
for the crossing). The margins come from `signoff sim crossings/crossings.toml
ota_margin --corner C --samples 0 -j 1` (C = tt, slow_cold, fast_hot_low),
and for ff from a hand rerun of the ff_passive_wcs deck of that command with
the resistor, capacitor and HBT libraries at bcs. That hand rerun gives the
figures of the 12u design exactly. Every figure is from the schematic.
Margins are VDS - VDSAT in mV, for the lower device of each pair.

| figure | tt | ss | ff | ff, 1.08 V, 85 C |
|---|---|---|---|---|
| a0_db | 57.82 | 57.08 | 58.56 | 55.65 |
| a_swing_db (0.31 V per side) | 47.30 | 46.54 | 48.05 | 30.95 |
| output common mode (V) | 0.580 | 0.536 | 0.619 | 0.510 |
| rest: sources, PMOS casc, NMOS casc, sinks | 83, 278, 250, 89 | 58, 284, 268, 78 | 109, 284, 224, 112 | 82, 181, 135, 90 |
| margin_rest_mv | 83 | 58 | 109 | 82 |
| swing: sources, PMOS casc, NMOS casc, sinks | 77, -28, -46, 72 | 52, -22, -31, 64 | 104, -22, -69, 91 | 53, -110, -132, 31 |
| margin_mv (0.31 V per side) | -46 | -31 | -69 | -132 |
| with the replica of section 2: a_swing_db | 48.47 | 47.75 | 49.79 | 31.38 |
| with the replica of section 2: margin_rest_mv | 64 | 55 | 81 | 61 |
| with the replica of section 2: margin_mv | -29 | -23 | -40 | -115 |

With 12u cascodes the same commands gave a_swing_db 48.05, 47.24, 49.20 and
31.21 dB, margin_rest_mv 63, 57, 81 and 59, and margin_mv -29, -23, -47 and
-121. With the replica of section 2 the 24u cascodes gain 0.2 to 0.6 dB at
swing and 6 to 7 mV of margin at ff and at the crossing, and lose 2 mV of
rest margin at ss. Row ota_gain (drawn OTA, benches/ota_cell.sp, whose bench bias copies the
replica) gives 57.04, 55.68 and 58.82 dB at tt, ss and ff on the extracted
cell (`signoff sim signoff/ota.toml ota --corner C --samples 0 -j 1`).

The channel's gain bench at ss on the extracted core with the 24u cascodes
(`signoff sim signoff/linosa.toml gain --corner ss --samples 0 -j 1`) gives
gain_error_pct +0.115%, xcm_error_mv -2.05 mV and settle_step_mv -0.24 mV.
The same command runs the gain rows of the review cases at ss, of which the
sensor rest capacitance of 810 fF gives the largest gain error, +0.473%.
A hand rerun of that case's deck with the extracted 12u OTA in place of the
24u one gives +0.471%, so the margin to the 0.5% limit there is not the
cascodes' doing. That row is judged at tt only. After the later changes to
the input common-mode loop (doc/notes/cmfb-input-loop-charge.md) the same
case read +0.298% at ss in the gain run at ss of `make plots` on commit
05cadd3.

## 4 Why 50 mV at 0.31 V per side is out of reach
With each output 0.31 V from the common-mode level VOCM, the PMOS stack of the
high side has VDD - VOCM - 0.31 V and the NMOS stack of the low side has
VOCM - 0.31 V. Each stack needs VDSAT(a) + VDSAT(b) + 100 mV. VDSAT values
are PSP vdss at rest from the operating points of section 3 (24u cascodes,
bias sheet unchanged). All four devices sit near the weak-inversion floor of
about 4.5 kT/q.

| | tt | ss | ff | ff, 1.08 V, 85 C |
|---|---|---|---|---|
| VDSAT M3, M5, M7, M9 (mV) | 140, 119, 116, 125 | 109, 94, 91, 100 | 168, 140, 137, 147 | 166, 141, 138, 148 |
| PMOS stack: available / needed (mV) | 310 / 359 | 234 / 303 | 391 / 408 | 260 / 406 |
| NMOS stack: available / needed (mV) | 270 / 340 | 226 / 290 | 309 / 383 | 200 / 386 |
| both stacks: VDD - 0.62 V / needed (mV) | 580 / 699 | 460 / 593 | 700 / 791 | 460 / 792 |

No choice of VOCM closes the sum in the last row. If all four margins were
equal, the best minimum at swing would be (VDD - 0.62 - sum of VDSAT)/4:
+20 mV at tt, +17 at ss, +27 at ff and -33 at the crossing. The LINOSA
architecture, section 6.5, asks for every output-stack device to stay 50 mV
above saturation at 0.31 V per side. At swing the source and sink keep their
rest VDS, because the cascodes absorb the swing. Holding them at 50 mV
therefore leaves the two cascodes (VDD - 0.62 - sum of VDSAT - 100 mV)/2
each: -10 mV at tt, -17 at ss, +4 at ff and -116 at the crossing. With the
replica of section 2 the design reaches -23 at ss and -115 at the crossing,
close to these bounds. It misses them by 19 mV at tt and 44 mV at ff,
because the PMOS replica holds the sources 83 and 109 mV (not 50 mV) above
VDSAT there. Only a lower VDSAT (lower current density, which the PMOS and
NMOS units shared with cmfb fix) or a larger VDD would close it.

The gain at 0.31 V per side is still 47.7 to 49.8 dB at the three corners
(46 dB designed), because the cascodes only just leave saturation. At the
crossing it is 31 dB, and the full-scale swing there is 0.25 V per side (the
note on the OTA gain at the 85 C, 1.08 V crossing).

## 5 Bench
benches/ota.sp prints the gain figures on any netlist. benches/ota_margin.sp
reads device quantities by the schematic's instance names and prints the tail
current (itail_ua), the four group margins at rest (rest_src_mv, rest_pc_mv,
rest_nc_mv, rest_snk_mv, margin_rest_mv) and at 0.31 V per side (sw_src_mv,
sw_pc_mv, sw_nc_mv, sw_snk_mv, margin_mv).

## 6 Attempts on the margin at swing
The table lists the smallest output-stack margin at 0.31 V per side (mV,
schematic, commands of section 3) after each attempt. The first column is
the design before the replica stacks, whose rest margins (36 mV at tt,
4.6 mV at ss) were the failure that started this work.

| design | tt | ss | ff | ff, 1.08 V, 85 C |
|---|---|---|---|---|
| plain diodes for VBPC and VBNC | -8 | -1.3 | -69 | -136 |
| 1: replica stacks, NMOS cascodes 12u | -29 | -23 | -47 | -121 |
| 2: NMOS cascodes 24u, replica unchanged | -46 | -31 | -69 | -132 |
| 3: NMOS cascodes 24u, replica at their density | -29 | -23 | -40 | -115 |

Every attempt keeps the rest margin of 50 mV, which the first design did not,
and none reaches 50 mV at swing, as section 4 shows none can. The row stays
in signoff/pending with the figures of attempt 3.
