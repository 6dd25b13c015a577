# cmfb: loop gain of the input common-mode loop

## Failure
The pm bench at tt gave a low-frequency loop gain of 19 dB for the input common-mode loop, against about 34 dB (a factor of 50) needed to hold the X common mode within 0.6 mV for 150 fC. The PMOS input MA1 sat in triode (VDS 0.10 V, VDSAT 0.16 V) because VPC was only 0.62 V, and the 0.5 um cascodes gave an output resistance near 1.5 MOhm.

## Fix
VPC was lowered with a longer diode (MB4 0.3u/3u), both cascodes were drawn at twice their length, the sink MA4 at 4 um, and the sensing capacitors were raised to four units a side so that more of the X swing reaches G. The pm bench now gives 33.9 dB and a crossover of 2.5 MHz at tt, with 15 uA in the amplifier.

## Open
At ff (1.32 V, 85 C) the loop gain falls to 9.7 dB, because VPC drops to 0.42 V and the PMOS cascode MA2 leaves saturation (VDS 0.09 V, VDSAT 0.21 V). At ss it is 29.1 dB. VPC needs a bias that tracks the PMOS threshold more closely. The crossover of 2.5 MHz gives a time constant near 65 ns, so the loop settles to about 15% of a charge step in 125 ns rather than to 0.6 mV. A faster loop needs more than the 20 uA allowed, because the amplifier drives both X nodes (about 5.2 pF each) through C_IC.

## Status
VPC now comes from a replica of MA1 and a follower, and the cascode was widened. The pm bench gives 37.6 dB at tt, 38.8 dB at ss and 30.7 dB at ff, with every amplifier device saturated at rest. The figures are in doc/notes/cmfb-input-loop-bias.md.
