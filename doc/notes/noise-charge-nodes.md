# noise: operating point at ff, 1.08 V and 85 C

## 1 Failure
At the crossing of ff transistors with 1.08 V and 85 C, the PH2 operating
point of the noise bench did not converge. In `signoff sim
signoff/linosa.toml noise --corner ff --at vdd=1.08 --samples 0 -j 1`, on the
extracted core (ota, osa and cmfb from their layouts, bias and caparray from
their schematics), dynamic gmin stepping, true gmin stepping and source
stepping failed for the PH2 analysis. The transient fallback then finished,
and the row printed 240.92 aF. That figure is void. A hand rerun of the
run's deck with `op` in PH2 shows that the fallback point is no DC solution:
G sits at 0.455 V and Y at 1.058 V although the inductor helper holds them
equal at DC, B sits at 0.32 V against a VCMI of 0.486 V, and the outputs
are 27 mV apart.

The nodesets were not the cause. With every nodeset moved to the levels of
the converged PH1N point at the crossing, and with X started at 0.55 V, the
same hand rerun failed in the same way. Neither itl1=5000 nor dropping
rshunt helped.

## 2 Cause
The five charge nodes (q_x, q_cf_reset, q_plate, q_x_reset, q_cosa) are
behavioural sources whose voltages are charges in aC. Each is about 7e6 times
a difference of X voltages (5e6 for q_cosa), and each rests near 0 V because
the circuit is symmetric. Near 0 V ngspice judges a node by its absolute
tolerance (vntol, 1 uV), so Newton's method could only stop once the X
difference changed by less than about 1.4e-13 V from one iteration to the
next. In PH2 X floats on the 1e9 ohm helpers and the open switches, and at
this crossing its iterates never got that close.

Three hand runs, each on a copy of the run's deck at the crossing, show it:

| run | result |
|---|---|
| PH2 `op` without the five charge sources, the deck's own nodesets | converged directly in 1.4 s: G = Y = 0.715 V, B at VCMI, X at 0.551 V |
| `dc vsup 1.32 1.08 -0.01` in PH2 | converged down to 1.22 V, failed at 1.21 V, every node smooth up to there |
| the same step from 1.22 V with vntol=1e-5 | converged |

## 3 Fix
Each charge node now rests at qrest = 10 V (a constant added to each source,
and taken twice out of q_x_reset, which sums three of them). At 10 V the
relative tolerance applies, which allows the X difference about 1.4e-10 V
per iteration. The constant has no small-signal part, so every spectrum and
every figure stays the same. The options itl1=1000 and rshunt=1e12 stay.
Whether the same cause was behind the failures with the drawn osa (the note
on the noise bench on the drawn OTA and osa, section 3) was not tested.

In every run below each operating point converged directly or after dynamic
gmin stepping, and no log holds a "Transient op" line. The runs at tt, ss
and ff are `signoff sim signoff/linosa.toml noise --corner C --samples 0 -j 1`
(85 C, the row's own temperature), on the extracted core with the OTA of that
time (NMOS cascodes at 12u). The reference is the same command with the deck
before the fix.

| corner | reference (aF) | fixed bench (aF) |
|---|---|---|
| tt | 219.58 | 219.58 |
| ss | 248.08 | 248.08 |
| ff | 197.31 | 197.31 |
| ff, 1.08 V | transient fallback, void | 241.87 |

The same crossing on the schematic (the command with `--schematic`) gives
247.05 aF. After the NMOS cascodes of the OTA went to 24u (the note on the
OTA's output-stack margin), the extracted core gives 219.21, 247.68, 196.98
and 241.46 aF at tt, ss, ff and the crossing, and the schematic 246.65 aF at
the crossing. Every figure meets the limit of
300 aF.

The terms of the crossing on the extracted core with the 24u cascodes are
given below, in aF.

| x_reset | cf_reset | plate_phi1 | cosa_sample | phi2_charge | ota_cosa | ota_phi2 | ota_cds | noise_af |
|---|---|---|---|---|---|---|---|---|
| 111.13 | 21.708 | 63.144 | 91.068 | 23.051 | 187.08 | 100.83 | 192.69 | 241.46 |
