# gain: transfer phase too short at ss

## Failure
`signoff sim signoff/linosa.toml gain --corner ss` gives gain_error_pct = -0.58 (c_f_ff = 289.5, vod = ±0.40800 V against the ideal ±0.41036 V), which misses the 0.5% limit. The first frame reads 0.3% lower again, while the output common mode is still 70 mV low.

## Cause
The output has not settled at the end of PH2. When the empty C_F joins, the differential output jumps about 0.10 V (25% of vod) away from its final value, and the loop then settles with a time constant of 148 ns, not the 110 to 118 ns of the LINOSA architecture, section 6.4. The 562 ns of PH2 are 3.8 time constants, so 2.3 mV of vod (0.55%) remains at the sampling edge. The OSA steps do not remove this residue, because the same jump returns in every step. The load in PH2 is about 2.4 pF rather than 2 pF, since C_H (1.1 pF at cap wcs) and the CMFB refresh capacitors (0.19 pF) sit on each output.

The figures below come from the signoff run deck at ss (1.08 V, -40 C, cap wcs), rerun with plain ngspice and extra saved nodes, and read in the last PH2 of frame 4.

| quantity | value |
|---|---|
| X differential 300, 400, 500 ns after the PH2 edge | 0.680, 0.345, 0.176 mV |
| time constant from these | 148 ns |
| X differential extrapolated to full settling | 0.002 mV |
| vod at the sampling edge, extrapolated to full settling | 0.40798 V, 0.41023 V (-0.03%) |
| EXC swing in every PH2 | 1.07999 V |
| X common mode at the end of PH2 against its PH1 level | +1.2 mV |

The settled output is within 0.03% of the ideal, so the OTA gain, the switches and charge injection together cost no more than that. The EXC driver reaches the rails. The X common mode is still moving at the end of PH2 as well (+1.2 mV, about -0.1% of gain on its own).

In the first frame VCMI and VCMO are still 43 mV below their final levels, because the bias dividers settle over about four frames. The OTA input common mode is then 0.405 V, the tail device has 66 mV across it, and the time constant grows to 162 ns, which accounts for the lower first frame.

Each candidate was then changed alone in a copy of the same deck, with the following results.

| run | change | gain_error_pct | X differential at end |
|---|---|---|---|
| base | none | -0.577 | 0.119 mV |
| slow clock | tclk 93.75 ns, so PH2 lasts 843 ns | -0.096 | 0.020 mV |
| half C_H | C_H units 3 and 4 of each side removed (0.5 pF) | -0.237 | 0.049 mV |

With the slower clock the first frame reads -0.16%, and the X common mode ends within 0.03 mV of its PH1 level. With C_H halved the time constant falls to 113 ns, while the jump grows to about 0.13 V.

## Fix
Three levers were used together.

| lever | change | where |
|---|---|---|
| C_H | two 250 fF units a side (0.5 pF) instead of four | cells/osa.sch |
| PH2 | 12 cycles (750 ns) in step + 7 to 18, the longest split that the order rules allow | rtl/sequencer.sv |
| tail current at ss | reference on an rsil resistor, whose temperature coefficient offsets the beta multiplier's; the tail is 30.5 uA at ss against 23.9 uA | cells/bias.sch (doc/notes/bias-current-spread.md) |

The PH2 time constant estimated from the crossover of the PH2 loop in the pm bench, scaled by the 1.25 that relates the two in the transient of section 1, is 84, 88 and 79 ns at tt, ss and ff and 88 ns at ff, 1.08 V, 85 C (doc/notes/ota-swing-margin.md). PH2 therefore lasts 8.5 time constants at the slowest, and the 25% jump of the empty C_F leaves about 0.25 e^-8.5, or 0.005% of the output. The gain bench prints settle_step_mv, the movement of OUTP - OUTN over the last 100 ns of PH2 in the last two frames, which bounds the residue while the time constant is under 144 ns.

With every cell as a schematic, the gain bench gave -0.015%, +0.133% and -0.015% at tt, ss and ff (`signoff sim signoff/linosa.toml gain --corner tt,ss,ff --samples 0 -j 5`, five frames). The +0.133% at ss is no longer settling: the X common mode ends 1.64 mV below its PH1 level, which alone reads +0.15% (doc/notes/channel-numerics.md and doc/notes/cmfb-input-loop-bias.md).
