# noise: operating points reached only by the transient fallback

## Failure
In the sign-off run (`signoff run signoff/linosa.toml`), the noise row failed at ss (1.08 V, 85 C, cap wcs). In the PH2 configuration, gmin stepping, source stepping and the transient fallback all failed ("NOISE operating point failed", every node at NaN), so the row had no value. At tt and ff the figures (221.5 aF at tt) came from operating points that only the transient fallback reached.

## Cause
Every operating point starts with all nodes at 0 V. At that point the bias lines are at 0 V, so the OTA tail and cascode sources, the cmfb amplifier and the C_F and refresh plates behind their switches have almost no conductance. The first Newton step throws these nodes far outside the supply, the PSP model overflows, and the next iterate is NaN on every node. The log reports rst because it comes first in the node list. The S_C driver in osa (five inverters in a row) causes the same failure by itself: a bare chain of five of these inverters gives NaN on the first step, and a chain of four does not. After this, dynamic gmin stepping stalled near 1e-5 S and source stepping stalled at 14 % of the supply. The transient fallback cannot settle the 1e9 H helpers in its 10 us, so it either fails or returns unsettled points (outputs at 0.18 V and 0.59 V in PH1 at tt). Figures from such points can look plausible and still be wrong. In a trial without the amplifier nodesets, the fallback gave noise_af = 156 aF at ss instead of 250.5 aF. The rhigh vmax warnings came from these excursions, which pulled VCMI and VCMO far outside the supply.

## Fix
Nodesets now start these nodes at their known levels, within 60 mV of the solution at every corner: the bias lines and references, the OTA ports and inner nodes, the C_F and refresh plates, the input common-mode amplifier and one node of the S_C driver. The DC helpers are unchanged. Leaving out any one group sent at least one corner back to the fallback. Each operating point now converges directly or through dynamic gmin stepping, and the logs contain no "Transient op" line. The differential outputs, B and G - Y settle to within 1e-11 V.

The results of `signoff sim signoff/linosa.toml noise --corner tt`, `--corner ss` and `--corner ff`, all at 85 C, are given in the table below.

| corner | x_reset_af | cosa_sample_af | ota_phi2_af | noise_af (aF) |
|---|---|---|---|---|
| tt | 106.92 | 183.40 | 63.05 | 221.46 |
| ss | 118.72 | 208.28 | 72.71 | 250.52 |
| ff | 96.05 | 163.57 | 55.65 | 197.68 |

Note that X in PH2 and H in PH1 settle where the switch leakage puts them (X at 0.616 V at tt, with VCMI at 0.540 V), because at 85 C the 1e9 ohm helpers are weaker than the open switches. Holding X at VCMI through inductors changed noise_af by less than 0.01 aF, so the resistors were kept.
