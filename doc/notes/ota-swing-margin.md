# ota: output-stack margin with replica-biased cascodes

## Change
VBPC and VBNC now come from replica stacks in bias.sch instead of plain diodes:

- NMOS: MN4 (6u/0.5u, the current density of the cascodes M7/M8 at about
  10 uA in 12u) as a diode on MN5 (0.45u/0.5u), whose gate is VBNC. MN5 is
  sized so that its drain NX sits about 55 to 80 mV above the sinks' VDSAT;
  M7/M8 copy MN4, so their sources SN/SP sit at NX.
- PMOS: MP3 (24u/0.5u, the density of M5/M6) as a diode on MP5 (0.7u/0.3u,
  gate VBPC), so that the folding sources M3/M4 sit at VDD - PX.

Both stacks run from a unit at 5 uA (MN3, MP4), as the old diodes did. The
Vds that MN5/MP5 set rises with temperature much as PSP's VDSAT does, so the
sinks and sources keep their margin over the corners. The PMOS margin spreads
more (58 mV at ss, 109 mV at ff) than the NMOS margin (57 to 81 mV).

Other OTA changes: PMOS cascodes 48u (eight 6u fingers, was 24u), sinks in two
9u fingers (was three 6u fingers; same W/L). The NMOS cascodes stay at 12u in
two fingers. They were kept there because at 24u a planted fault of that
time (M7 and M8 on VBN) no longer dropped the gain below 42 dB at ff, which is
no reason to size a device; that fault has since been replaced by one in the
bias sheet, and widening M7 and M8 to 24u for their own margin at swing, with
the drawn cascode row, is open. VCMO stays at 0.5 VDD. Lowering it to
0.49 VDD would balance tt and ss but cost 13 mV at ff.

## Figures (benches/ota.sp, margins are VDS - VDSAT in mV, lower device of each pair)

| figure | tt | ss | ff | ff, 1.08 V, 85 C |
|---|---|---|---|---|
| a0_db | 57.75 | 56.95 | 58.51 | 55.61 |
| a_swing_db (0.31 V per side) | 48.05 | 47.24 | 49.20 | 31.21 |
| output common mode (V) | 0.581 | 0.536 | 0.620 | 0.512 |
| rest: sources, PMOS casc, NMOS casc, sinks | 83, 277, 272, 63 | 58, 283, 285, 57 | 109, 283, 250, 81 | 82, 180, 160, 59 |
| margin_rest_mv | 63 | 57 | 81 | 59 |
| swing: sources, PMOS casc, NMOS casc, sinks | 77, -29, -27, 48 | 52, -23, -16, 43 | 104, -24, -47, 63 | 52, -111, -121, 15 |
| margin_mv (0.31 V per side) | -29 | -23 | -47 | -121 |

Before the change (rest / swing minimum): tt 36 / -8, ss 4.6 / -1.3,
ff 71 / -69 mV, and the crossing -136 mV at swing. Every device now clears
50 mV at rest at every corner. No corner reaches 50 mV at 0.31 V per side, and
the arithmetic below shows that none can.

## Why 50 mV at 0.31 V per side is out of reach
With each output 0.31 V from the common-mode level VOCM, the PMOS stack of the
high side has VDD - VOCM - 0.31 V and the NMOS stack of the low side has
VOCM - 0.31 V. Each stack needs VDSAT(a) + VDSAT(b) + 100 mV. VDSAT values
are PSP vdss at rest from the final operating points. All four devices sit
near the weak-inversion floor of about 4.5 kT/q.

| | tt | ss | ff | ff, 1.08 V, 85 C |
|---|---|---|---|---|
| VDSAT M3, M5, M7, M9 (mV) | 140, 119, 121, 125 | 109, 94, 95, 100 | 168, 140, 142, 147 | 166, 141, 144, 148 |
| PMOS stack: available / needed (mV) | 309 / 359 | 234 / 303 | 390 / 408 | 258 / 407 |
| NMOS stack: available / needed (mV) | 271 / 346 | 226 / 295 | 310 / 389 | 202 / 392 |
| both stacks: VDD - 0.62 V / needed (mV) | 580 / 705 | 460 / 598 | 700 / 797 | 460 / 799 |

No choice of VOCM closes the sum in the last row. If all four margins were
equal, the best minimum at swing would be (VDD - 0.62 - sum of VDSAT)/4:
+19 mV at tt, +15 at ss, +26 at ff and -35 at the crossing. The brief also
asks for 50 mV at rest. At swing the source and sink keep their rest VDS,
because the cascodes absorb the swing. Holding them at 50 mV therefore leaves
the two cascodes (VDD - 0.62 - sum of VDSAT - 100 mV)/2 each: -12 mV at tt,
-19 at ss, 0 at ff and -120 at the crossing. The design reaches -23 at ss and
-121 at the crossing, close to these bounds. It misses them by 15 mV at tt and
35 mV at ff, because the PMOS replica holds the sources 83 and 109 mV (not
50 mV) above VDSAT there. Only a lower VDSAT (lower current density, which
the PMOS and NMOS units shared with cmfb fix) or a larger VDD would close it.

The gain at 0.31 V per side is still 47 to 49 dB at the three corners (46 dB
designed), because the cascodes only just leave saturation. At the crossing it
is 31 dB, and the full-scale swing there is 0.25 V per side (ota-crossing.md).

## Bench
benches/ota.sp now prints the tail current (itail_ua), the four group margins
at rest (rest_src_mv, rest_pc_mv, rest_nc_mv, rest_snk_mv, margin_rest_mv) and
at 0.31 V per side (sw_src_mv, sw_pc_mv, sw_nc_mv, sw_snk_mv, margin_mv).
