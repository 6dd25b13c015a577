# cmfb: wiring couplings into G and between the sides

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

## 5 Side imbalance of the outputs

With the extracted ota, cmfb and osa in the channel, the gain bench at tt showed the output common mode alternating by 8 mV between the +55 fF and -55 fF frames (0.5814 V and 0.5733 V) and a differential offset of 10.6 mV (vod +0.50197 V and -0.49132 V). With every wiring capacitor of the three cells removed, the same deck gave 0.5787 V and 0.5788 V and vod of +-0.50049 V. At ff, 1.08 V and 85 C the alternation (0.5123 V and 0.5036 V) kept the frames from settling to 1 mV, so the gain bench gave no value there.

The cause was the wiring of OUTP and OUTN in this cell, which did not mirror. The risers stood in the order CMC, OUTP, OUTN, RAP, so OUTP ran beside CMC and OUTN beside the refresh node of the other side for about 60 um each. In the middle channel OUTP ran next to RAN, the N-side switches had their drain and source columns in the same order as the P side rather than mirrored, and every output stub of the CC quad crossed the XP and XN risers on its way to the right edge. A difference between the couplings of the two outputs to CMC or to a refresh node turns the differential output into a common-mode error of the CMFB. The fixed CC capacitors are 86 fF a side, so 5.8 fF of imbalance is about 7 % of the differential output.

## 6 Fix of the side imbalance

The changes to layout/cmfb.tcl are listed below.

1. The risers now stand in the order G, VSS, OUTP, CMC, OUTN, VSS, XP, XN, VSS, then RBP, RAP, RAN, RBN and Y. The outputs sit on either side of CMC between two VSS shields, and both rise to the same height. G stays first, so its track in the upper channel ends before any riser that comes down into the middle channel. No output stub crosses an X or refresh riser, and the X and Y stubs cross both outputs once each.
2. Two VSS lines on metal4 run between the outer OUTP stubs of the CC quad and the Y and X stubs.
3. In the middle channel OUTP and OUTN take adjacent tracks between two VSS tracks, with RAP above and RAN below, mirrored about the outputs, and VSS tracks again beyond those. VCMO moved to the top track and Y two tracks down. These tracks and those of CMC, RBP and RBN start together at the first switch, and the upper ones all end at the RBN riser, so that every diffusion drop and every riser crosses the two sides alike.
4. The N-side switches (MNCBN, MNRBN, MPCAN, MNCAN, MPRAN and MNRAN) name their source first, so their columns mirror the P side and OUTN sits next to RAN exactly as OUTP sits next to RAP.
5. The metal4 drops of each pair (OUTP and OUTN, RAP and RAN, RBP and RBN) reach the lower of their two tracks, and the risers of each pair rise to the same height.
6. The refresh row moved up by 3 um, away from the X drops of the C_IC pair.

The couplings below come from the extracted netlist (`make layout pex`, file build/extracted/cmfb.merged.spice) before and after the change. They are the sums of the Cw capacitors between the two nets.

| coupling | before, P side (fF) | before, N side (fF) | after, P side (fF) | after, N side (fF) |
|---|---|---|---|---|
| OUTP-CMC, OUTN-CMC | 7.91 | 2.15 | 8.02 | 8.10 |
| OUTP-RAP, OUTN-RAN | 2.56 | 2.86 | 2.05 | 2.04 |
| OUTP-RAN, OUTN-RAP | 1.49 | 5.52 | 0.09 | 0.10 |
| OUTP-RBP, OUTN-RBN | 0.23 | 0.02 | 0.27 | 0.23 |
| OUTP-RBN, OUTN-RBP | 0.02 | 0.05 | 0.04 | 0.06 |
| OUTP-Y, OUTN-Y | 0.78 | 0.53 | 0.21 | 0.19 |
| OUTP-G, OUTN-G | 0.01 | 0.00 | 0.01 | 0.01 |
| OUTP-VCMO, OUTN-VCMO | 0.36 | 0.33 | 0.06 | 0.06 |
| OUTP-XP, OUTN-XN | 0.80 | 0.13 | 0.09 | 0.08 |
| OUTP-XN, OUTN-XP | 0.30 | 0.17 | 0.08 | 0.09 |
| RAP-RBN, RAN-RBP | not recorded | not recorded | 0.48 | 0.52 |
| OUTP-VSS, OUTN-VSS | 4.30 | 3.89 | 18.67 | 14.67 |

C(G,Y) fell from 0.58 fF to 0.56 fF and C(OUTP,OUTN) from 8.2 fF to 5.3 fF. The cell grew from 92.3 um by 116.6 um to 96.3 um by 119.6 um.

A first version of this fix mirrored the outputs but kept the refresh risers in the order RAP, RAN, RBP, RBN. It left 7.77 fF between RAN and RBP against 0.47 fF between RAP and RBN. In the connect phase RBP and RBN are both joined to CMC, so that coupling acts as 7.3 fF more from OUTN to CMC than from OUTP. With that version the channel gain bench at tt still alternated (voc 0.5820 V and 0.5728 V in frames 2 and 3, vod +0.50156 V and -0.49087 V) and gave no gain error, because the output common mode did not settle to 1 mV (`signoff sim signoff/linosa.toml gain --corner tt --samples 0 -j 1`, extracted ota, cmfb and osa). A hand run of the same deck with every wiring capacitor of the ota removed gave the same frames to 0.1 mV, so the ota wiring is not the cause. Items 1 and 5 above fixed the refresh risers.

## 7 Channel results after the fix

The frames below come from the channel gain bench at tt with the extracted ota, cmfb and osa (`make build pex && signoff sim signoff/linosa.toml gain --corner tt --samples 0 -j 1 --out build/signoff/gain_sym2_tt`). Frame 0 is discarded by the bench.

| frame | dc (fF) | vod (V) | voc (V) |
|---|---|---|---|
| 0 | +55 | +0.50143 | 0.56093 |
| 1 | -55 | -0.49126 | 0.57616 |
| 2 | +55 | +0.50179 | 0.57719 |
| 3 | -55 | -0.49126 | 0.57717 |

The output common mode now alternates by 0.02 mV between frames 2 and 3, against 8.1 mV before, and gain_error_pct is -0.023 % at tt. The rows with the rest capacitance at 0.81 pF and 0.99 pF give 0.180 % and -0.079 %, and the row with full trim gives -0.043 %.

At ff with 1.08 V and 85 C (`signoff sim signoff/linosa.toml gain --corner ff --at vdd=1.08 --at temp=85 --samples 0 -j 1 --out build/signoff/gain_sym2_ff108`) the frames now settle. The common mode alternates by 0.08 mV (0.50745 V and 0.50736 V in frames 2 and 3, against 0.5123 V and 0.5036 V before), vod is +0.49697 V and -0.48986 V, and gain_error_pct is -0.332 %. That is inside the 0.5 % limit but outside the 0.1 % goal. The rows with the rest capacitance at 0.81 pF and 0.99 pF give -0.251 % and -0.572 %, so the second misses the 0.5 % limit by 0.072 %, and the row with full trim gives -0.313 %. This crossing is not a sign-off corner, and no run separates the share of each cell here.

The differential offset of about 10.5 mV (vod +0.50179 V and -0.49126 V) is unchanged. A hand run of the same deck with every wiring capacitor of the cmfb removed gave the same vod to 0.1 mV (+0.50179 V and -0.49136 V), and the earlier run without the ota wiring did as well, so the offset does not come from the wiring of either cell. The same deck with every wiring capacitor of the osa removed gave vod of +0.50045 V and -0.50040 V, so the offset comes from the osa wiring.

## 8 Open

- OUTP has 4.0 fF more capacitance to VSS than OUTN. The two VSS lines beside the outer OUTP stubs of the CC quad have no counterpart on OUTN and are the likely source. This loads the ota outputs unequally but does not reach CMC.
- XP has 6.5 fF more capacitance to VSS than XN, XN has 0.26 fF more to CMC than XP, and C(XN,RBN) is 0.30 fF with no counterpart on the P side. The wiring of the X nets was not changed here.
