# Crossings of the supply, temperature and passive ranges

## 1 Runs

Each block's shortest bench was run once, outside CI, at the crossings that the specification's ranges allow. The configuration crossings/crossings.toml holds the seven conditions below and the rows that judge them, and `make crossings` runs it (`signoff run crossings/crossings.toml`). Every cell is simulated from its schematic there. The run recorded here ended in SIGNOFF PASS (every binding row met) on the design of this note's commit.

| name | process | VDD (V) | temperature (C) | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.2 | 27 | typical |
| slow_cold | ss | 1.08 | -40 | wcs |
| fast_hot_low | ff | 1.08 | 85 | bcs |
| tt_passive_wcs | tt | 1.2 | 27 | wcs |
| tt_passive_bcs | tt | 1.2 | 27 | bcs |
| ss_passive_bcs | ss | 1.08 | -40 | bcs |
| ff_passive_wcs | ff | 1.32 | 85 | wcs |

## 2 Block benches

The table gives the figures of that run (schematic), made again after the NMOS cascodes of the OTA went to 24u with their replica and the input common-mode loop of cmfb was strengthened. Margins are VDS - VDSAT of the output stack of the OTA, the lowest device.

| figure | limit | tt | slow_cold | fast_hot_low | tt_passive_wcs | tt_passive_bcs | ss_passive_bcs | ff_passive_wcs |
|---|---|---|---|---|---|---|---|---|
| bias start-up (us) | at most 10 | 0.24 | 0.46 | 0.11 | 0.23 | 0.25 | 0.46 | 0.01 |
| OTA gain at the common-mode level (dB) | at least 42 | 57.9 | 57.2 | 55.7 | 58.6 | 57.2 | 56.0 | 60.4 |
| OTA gain at 0.31 V per side (dB) | target 46 | 48.5 | 47.8 | 31.4 | 50.8 | 45.3 | 41.8 | 54.4 |
| output-stack margin at rest (mV) | target 50 | 64 | 55 | 61 | 60 | 68 | 61 | 73 |
| output-stack margin at 0.31 V per side (mV) | target 50 | -29 | -23 | -115 | -19 | -41 | -42 | -28 |
| phase margin, lower of PH1N and PH2 (deg) | at least 60 | 91.4 | 94.7 | 92.0 | 91.1 | 91.7 | 95.0 | 90.7 |
| output CMFB margin (deg) | at least 45 | 86.8 | 82.7 | 87.9 | 87.3 | 86.1 | 81.8 | 89.7 |
| input common-mode loop margin (deg) | at least 45 | 87.1 | 87.3 | 87.8 | 86.8 | 87.5 | 88.0 | 87.0 |
| S_C pedestal, differential (mV) | within 0.6 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| EXC within 0.01% of its rail (ns) | target 62.5 | 7.6 | 10.0 | 7.2 | 7.6 | 7.6 | 10.0 | 5.7 |

The pedestal reads zero because the schematic is symmetric and has no mismatch; the drawn osa is judged with mismatch in its own configuration (row sc_offset). At fast_hot_low and ff_passive_wcs the operating point of the osa_switch bench converged only through ngspice's transient fallback, which the run notes; the pedestal it gives there is the same as at the other crossings.

No block stopped working and no binding row was missed. The output stack cannot keep 50 mV above saturation at 0.31 V per side at any of these conditions (doc/notes/ota-swing-margin.md). Where the gain at that swing falls below the 46 dB target (fast_hot_low, tt_passive_bcs, ss_passive_bcs), the full scale is smaller than 0.31 V: VDD·55 fF/C_F is 0.25 V per side at fast_hot_low and ss_passive_bcs and 0.28 V at tt_passive_bcs. The channel's gain at fast_hot_low is given in section 3.

## 3 Other benches at the crossings

The noise bench (row noise, 85 C) was run at the crossings that reach 85 C with the bias of the first corner pass (doc/notes/noise-cds-weighting.md): 241.4 aF at fast_hot_low, 223.1 aF at tt with wcs and 245.6 aF at ss with bcs, against 300 aF. With the replica-biased cascodes and the bench that reads the OTA's devices from its own output, the operating point of the PH2 configuration no longer converges at fast_hot_low, on the schematic and on the extracted core alike, so that crossing had no noise figure (doc/notes/noise-extracted.md) until the bench was mended (section 4). The input common-mode loop's charge steps at the crossings are in doc/notes/cmfb-input-loop-bias.md: at fast_hot_low a step of -60 fC a side leaves -0.85 mV at the end of PH2, which misses the 0.5 mV of the plan (open, as at ff).

## 4 Noise at fast_hot_low

The noise row (85 C, at most 300 aF) now has a figure at fast_hot_low. The PH2 operating point failed there because the bench's charge nodes rested at 0 V, where their convergence test asked the floating X nodes to settle to about 1e-13 V. They now rest at 10 V (the note "noise: operating point at ff, 1.08 V and 85 C"). The table below gives the runs of `signoff sim signoff/linosa.toml noise --corner ff --at vdd=1.08 --samples 0 -j 1`, with `--schematic` for the schematic column, on the design of this note's commit (NMOS cascodes of the OTA at 24u). Every operating point converged directly or after dynamic gmin stepping, without the transient fallback.

| netlist | noise_af (aF) | limit | status |
|---|---|---|---|
| extracted core (ota, osa, cmfb drawn) | 241.46 | at most 300 | met |
| schematic | 246.65 | at most 300 | met |

The other crossings that reach 85 C (tt with wcs, ss with bcs) were not rerun with the fixed bench.

## 5 Rest capacitance at fast_hot_low

At fast_hot_low with the sensor's rest capacitance at 990 fF, C_CM (810 fF at cap bcs) leaves about 194 fC of common-mode charge on each X node. The input common-mode loop moves it onto C_IC, and Y falls by about 0.45 V, so the NMOS cascode of the input amplifier leaves saturation and the X common mode ends above its PH1 level. The gain error moves roughly by -δ/VDD for that X common-mode error δ.

The table gives the gain bench there on the extracted core, before and after the input-loop changes of doc/notes/cmfb-input-loop-charge.md. The figures of this cell come from `signoff sim signoff/linosa.toml gain --corner ff --at vdd=1.08 --at crest=9.9e-13 --samples 0 -j 1`, which also runs the full-trim case with the same sensor. The earlier cell's figures come from a hand run of the same deck with the earlier extracted cmfb.

| cmfb | gain error (%) | X common-mode error (mV) | settling step (mV) | gain error, full trim (%) |
|---|---|---|---|---|
| earlier cell | -0.572 | +3.39 | +0.155 | not run |
| this cell | -0.441 | +1.59 | +0.145 | -0.461 |

With the bench sensor of the datasheet, section 4.1 (1 pF on EXC, no resistance in series with the sensor), the limit of 0.5% is met with 0.06% to spare. The remaining X common-mode error is 1.6 mV, against the 0.5 mV of the LINOSA architecture, section 6.4.
