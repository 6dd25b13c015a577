# cmfb: cascode bias of the input common-mode amplifier

## 1 Failure

The input common-mode amplifier (MA1 to MA4) left saturation at both ends of the corner range. Its PMOS cascode bias VPC came from a long diode (MB4, 0.3u/3u) at 1 uA, which does not follow the gate-source voltage of MA1. The pm bench gave the input loop gains below (`signoff sim signoff/linosa.toml pm --corner C --samples 0 -j 1`, schematic).

| corner | loop gain (dB) | crossover (MHz) | margin (deg) | MA1 VDS - VDSAT (mV) | MA2 VDS - VDSAT (mV) |
|---|---|---|---|---|---|
| tt | 33.9 | 2.47 | 88.6 | 59 | 80 |
| ss | 29.1 | 1.87 | 87.5 | -34 | 305 |
| ff | 9.7 | 2.05 | 107.5 | 123 | -136 |
| ff, 1.08 V, 85 C | 12.1 | 2.01 | 102.7 | 102 | -102 |

The saturation margins come from an operating point of the transfer half of the pm bench, run by hand at each corner.

## 2 Cause

During auto-zero G is tied to Y, so Y rests one VSG of MA1 below VDD, and MA1 and MA2 must share exactly that VSG. Both stay saturated only while VSG1 exceeds VDSAT1 + VDSAT2. The slack left is about VTH of MA1 less VDSAT of MA2: 0.31 V at ss, 0.14 V at tt and under 0.03 V at ff with the first cascode (16u/1u). A fixed diode sets A1 a roughly fixed distance below VDD, so it cannot follow a window that moves with temperature and process.

## 3 Fix

VPC now follows the auto-zero level of Y.

1. MB4 (0.6u/0.5u) is a diode replica of MA1 at its current density, fed with 0.5 uA by MB3, so YR rests where Y rests at every corner.
2. MB5 (20u/1u, weak inversion, 0.5 uA from MB6) follows YR one VGS down to VPC. MA2 then takes VGS of MB5 less its own VDSAT, and MA1 the rest of VSG1.
3. MA2 was widened to 112u/0.7u, which lowers its VDSAT to about 0.13 V at ff and doubles the slack there.
4. Half-size dummies (MPAD, MNAD) on G take back the channel charge of the auto-zero switch, which shifted X by about -0.5 mV at tt.

The figures below come from the same pm bench command (schematic). The margins come from the hand operating points as in section 1, and the amplifier current is MA1 plus the three bias branches (MB1, MB4, MB6).

| corner | loop gain (dB) | crossover (MHz) | margin (deg) | MA1 / MA2 / MA3 / MA4 margin (mV) | amplifier current (uA) |
|---|---|---|---|---|---|
| tt | 37.6 | 2.36 | 88.7 | 79 / 111 / 319 / 161 | 15.1 |
| ss | 38.8 | 2.52 | 89.4 | 116 / 192 / 266 / 83 | 12.6 |
| ff | 30.7 | 2.32 | 89.3 | 45 / 28 / 352 / 260 | 19.2 |

The crossings were run with the hand operating point only.

| crossing | MA1 / MA2 / MA3 / MA4 margin (mV) | amplifier current (uA) |
|---|---|---|
| ff, 1.08 V, 85 C | 19 / 52 / 146 / 234 | 17.4 |
| ss, res and cap bcs | 119 / 193 / 233 / 100 | 15.0 |
| tt, res and cap wcs | 77 / 110 / 340 / 149 | 13.8 |
| tt, res and cap bcs | 81 / 112 / 293 / 175 | 16.7 |
| ff, res and cap wcs | 41 / 25 / 414 / 225 | 15.8 |

## 4 Charge steps

The cmloop bench (benches/cmloop.sp, the cmfb cell alone with its X loads) injects 60 fC into each X node 20 ns after PH2 rises and reads the X common mode at the end of a 750 ns PH2 against its level when PH1 falls. It is not listed in the configuration yet. The tt, ss and ff rows come from `signoff sim CONFIG cmloop --corner C --samples 0 -j 1` with CONFIG a copy of signoff/linosa.toml that adds the bench, and the crossings from hand runs of the deck with the crossing's model sections and the same numerics in front of it.

| corner | loop gain (dB) | margin (deg) | +60 fC (mV) | -60 fC (mV) |
|---|---|---|---|---|
| tt | 37.5 | 88.4 | +0.13 | -0.23 |
| ss | 38.7 | 89.0 | +0.20 | -0.08 |
| ff | 30.6 | 89.0 | +0.17 | -1.10 |
| ff, 1.08 V, 85 C | 30.1 | 89.1 | +0.21 | -0.85 |
| ss, res and cap bcs | 36.4 | 89.6 | +0.06 | -0.32 |
| tt, res and cap wcs | 38.6 | 88.1 | +0.11 | -0.19 |
| tt, res and cap bcs | 36.3 | 88.7 | +0.15 | -0.29 |
| ff, res and cap wcs | 32.2 | 88.3 | +0.12 | -0.65 |

Its input-loop margin agrees with the pm bench within 0.4 degrees and its loop gain within 0.2 dB at tt, ss and ff.

## 5 Attempts and open points

1. A plain PMOS diode for VPC was swept over widths of 0.15 to 0.6 um and lengths of 0.5 to 2 um with the wide cascode. No size kept both MA1 at ss and MA2 at ff in saturation. The best (0.15u/0.5u) left MA1 at -13 mV at ss and MA2 at -10 mV at ff, because the diode's VSG grows from ss to ff by about 140 mV more than the window does.
2. The same held for a low-voltage cascode bias of two stacked diodes (Sooch type): MA1 at -11 mV at ss and MA2 at -7 mV at ff in the best case.
3. Shifting the auto-zero level of G about 0.1 V above Y (0.5 uA through 150 kOhm to 250 kOhm) was tried to make room for Y to rise. The loop gain fell to 8.3 dB and -7.6 dB at ff, so it was dropped.
4. The plan's 0.5 mV at the sampling edge is missed at ff for -60 fC (-1.10 mV, and -0.85 mV at 1.08 V). A negative charge lifts Y by Q/C_IC, about 125 mV, while MA2 has only 28 mV of margin at rest at ff, so MA2 enters triode during the step. The 34 dB aim is missed at ff by 3.3 dB for the same reason. Closing it needs more headroom above Y than a cascoded PMOS input gives at 85 C, for example a folded input stage.

## 6 Gain bench at ss

The gain bench at ss (`signoff sim signoff/linosa.toml gain --corner ss --samples 0 -j 1`, schematic, with the sequencer's nine-cycle PH2 of this tree) reads the gain errors below. The earlier cell and the new amplifier with the earlier refresh phases were run through copies of the configuration that pointed at their netlists.

| cell | plain (%) | rest capacitance 810 and 990 fF (%) | full trim (%) |
|---|---|---|---|
| earlier cell | -0.221 | -0.246 to -0.239 | -0.242 |
| new amplifier, earlier refresh phases | -0.233 | -0.252 to -0.243 | -0.231 |
| this cell | -0.234 | -0.254 to -0.244 | -0.233 |

The new amplifier moves the plain figure by -0.012%, and the cause has not been found. The bench does not print the X common mode yet, so the effect of the loop on it could not be read there.
