# cmfb: wiring couplings into G

## 1 Failure

The first layout that matched the schematic lost most of the loop gain of the input common-mode loop. The cmloop bench on the extracted netlist gave 8.6 dB at tt against 37.5 dB on the schematic, with a phase margin of 107.5 degrees (`signoff sim signoff/cmfb.toml cmloop --corner tt --samples 0 -j 1 --out build/signoff/cmloop_tt`, extracted layout). Once the loop gain was partly back, the same command showed the X common mode shifted by -8.5 mV (+60 fC) and -9.3 mV (-60 fC) at the end of PH2, against 0.13 mV and -0.23 mV on the schematic.

## 2 Cause

The extraction gave 11.6 fF between G and Y. It acts as a Miller capacitor round the amplifier, whose DC gain is near 40 dB, so G is held by the amplifier itself and no longer follows X. Removing only that capacitor from the extracted netlist restored 38.2 dB, and 1 fF costs about 10 dB. The schematic has no capacitance between G and Y at all.

The X shift came from 3.1 fF between G and REFB. The G track of the upper channel ran beside the REFB track for about 20 um, so the end of auto-zero put about 3.7 fC into G. Removing every capacitor on REFB from the extracted netlist brought the shift to +1.4 mV and +0.6 mV.

## 3 Fix

Each step below was checked with the bench command of section 1. The figures are for tt on the extracted layout. At the third step the bench stopped in its transient, so that X shift comes from a hand run of the same deck with cshunt=1e-17 added, and the fourth step ran with cshunt=1e-17 in the configuration (doc/notes/cmfb-layout-bench.md).

| step | C(G,Y) (fF) | loop gain (dB) | X shift (mV) |
|---|---|---|---|
| first layout | 11.6 | 8.6 | not measured |
| G risers and tracks moved away from Y | 3.5 | 18.4 | not measured |
| auto-zero devices on lanes of their own | 1.06 | 26.9 | -8.3, -9.3 |
| auto-zero columns joined at the rows | 0.63 | 30.0 | -8.5, -9.3 |
| G on the top track of the upper channel over a VDD shield | 0.65 | 29.8 | +0.47, -0.32 |
| capacitor rows reordered, Y riser at the far end | 0.58 | 30.1 | +0.46, -0.29 |

1. The G riser stands between the XP and XN risers, and Y has the last riser. G reaches the transistors only through the upper channel.
2. The Y columns of the auto-zero switch join the outer drain columns of MA2 and MA3 at the rows, and its G columns join the dummies beside it. No G and Y drops run side by side.
3. G takes the top track of the upper channel, above a VDD track tied to the n-tap row, and comes down between the REF and REFB gate drops, so that their couplings cancel. C(G,REFB) fell to 0.24 fF and C(G,REF) is 0.28 fF.
4. The sensing row is first above the channels and the refresh row last, so no switched plate or bus runs beside the G plates.

## 4 Open

The remaining 0.58 fF is mostly the drain-source capacitance of MPAZ and MNAZ, which an extraction of the two devices alone puts at 0.25 fF. It still costs 4 to 8 dB of loop gain at the three corners. A lower sensitivity has to come from the circuit, for example more capacitance on G or a lower amplifier gain with the same crossover.
