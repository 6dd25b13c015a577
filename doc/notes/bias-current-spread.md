# bias: reference current spread over the corners

## Failure
The bias bench gave a reference current of 4.9 uA at tt, 3.0 uA at ss and
7.4 uA at ff, because the weak-inversion beta multiplier is PTAT and rppd
(+170 ppm/K) does not offset it. At ss the OTA tail fell to 23.9 uA (47.9 uA at
tt), and at ff the OTA drew 106 uA.

## Fix
RS is now rsil (7 ohm/sq, +3100 ppm/K), 0.5u wide in ten 105u legs (b=9),
about 15 kOhm as before. Its temperature coefficient cancels most of the
multiplier's PTAT rise. The remaining spread comes from the rsil sheet corners
(-14%/+14%) and from the supply. The PMOS mirror MP1/MP2 works at different
VSD, and VDD moves 1.08 to 1.32 V with the corner.

| figure | tt | ss | ff | ff, 1.08 V, 85 C |
|---|---|---|---|---|
| iref_ua, rppd (before) | 4.92 | 2.97 | 7.36 | |
| iref_ua, rsil | 5.11 | 3.81 | 6.74 | 6.10 |
| bias cell current (uA) | 27.4 | 19.3 | 38.7 | 33.4 |
| OTA tail (uA) | 49.6 | 30.5 | 73.4 | 62.9 |
| OTA current (uA) | 73.2 | 52.8 | 98.3 | 89.6 |
| input gm (uS) | 534 | 462 | 603 | 538 |
| PH2 crossover fc_phi2 (MHz) | 2.37 | 2.26 | 2.53 | 2.27 |
| 1/(2 pi fc_phi2) (ns) | 67 | 71 | 63 | 70 |
| bias_startup (us) | 0.24 | 0.46 | 0.03 | 0.11 |

The tail at ss is 30.5 uA, not 10 x 3.81 = 38 uA, because the tail has only
0.13 V across it at ss (VCMI = 0.45 VDD) and loses about 20% to its output
conductance against the unit diode at 0.35 V. The OTA's own current was left at
its first-cut sizing (1.0x, well inside the 1.5x allowed). The PH2 crossover
already meets the time-constant target with margin, and more current would
raise VDSAT and cost output-stack margin (ota-swing-margin.md).

## PH2 time constant
The estimate is tau = 1/(2 pi fc_phi2), with fc_phi2 the unity crossing of the
PH2 (transfer) loop gain from the Tian probe of benches/pm.sp (0.5 pF C_H).
The closed loop of a one-pole loop settles with that time constant. The
transient of doc/notes/gain-ss-error.md measured 113 ns at ss with C_H halved,
where the crossover estimate of the same circuit gave 90 ns (fc_phi2 1.763 MHz).
A transient therefore reads about 1.25 times the estimate (slewing of the
first jump, the CMFB capacitors). With that factor the figures above become
84, 88, 79 and 88 ns, all below 110 ns. 6.5 of them take at most 575 ns of the
750 ns PH2. No transient ran with the longer PH2, because that change is in
the sequencer, outside this block.

The gain bench checks this with the present 562 ns PH2 (9 cycles):
`signoff sim signoff/linosa.toml gain --corner tt,ss,ff` gives
gain_error_pct = -0.070% at tt, -0.054% at ss and -0.079% at ff. At ss the
same bench on the commit before this change (C_H already 0.5 pF) gives
-0.221%. With 0.5 pF the output jump in PH2 is about 25% of vod, so -0.05%
means about 6.2 time constants in 562 ns (91 ns), and -0.22% means about 4.7
(120 ns). These agree with 1.25 times the crossover estimates (88 ns and
113 ns). With the 750 ns PH2, the ss time constant of about 90 ns gives about
8 time constants.

## Layout cost
RS in rsil is about 1060 squares, roughly 1060 um x 0.5 um in ten legs. The
rppd resistor was 57 squares.
