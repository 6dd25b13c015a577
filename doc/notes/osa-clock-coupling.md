# osa: clock coupling into the two sides

## 1 Design

A clock edge that reaches XP through more wiring capacitance than XN leaves a differential charge on the summing nodes, which the channel reads as offset. The same holds for B, H, F and the outputs. The drawn osa (layout/osa.tcl) therefore gives every switch phase the same wiring to both sides, by three rules.

1. Every metal4 track of the lower and the upper channel spans its whole row. The devices of the two sides are placed in mirrored (lower row) or repeated (upper row) order, so each stub of one side crosses the same tracks as its partner's.
2. Each side switch of the lower row, the S_OR device and each driver block sit between VSS fences on metal3, with 6 um more between the drivers and the side switches in the lower row. Magic couples metal3 edges up to 8 um apart, so without a fence a stub beside a driver picked up that driver's clock and its partner on the other side did not.
3. In the lower channel the X tracks are screened from the clocks below them by VDD, and from each other by VCMI (order from the devices: PH1, RST, PH2, VDD, XP, VCMI, XN, VCMO, OP, ON, VSS, FP, FN, SHIELD). SHIELD is a VSS track joined by the fences, so that the X jumps of all four columns face VSS rather than FN. At the left edge the RST and PH2 risers are the outermost, and OP and ON each run between two quiet risers (RST, PH2, VDD, OP, VSS, ON, VCMI).

The fences and gaps widen the cell from 182.2 um to 202.2 um. The height is unchanged at 174.4 um.

## 2 Coupling of the phases

The table below gives the wiring capacitance from each phase to both nets of every pair, before and after the change. Each figure is the sum of all capacitors between the two nets in build/extracted/osa.spice, written by `signoff extract signoff/osa.toml osa` from the drawn layout (Magic, capacitance only). PH1 and PH1N reach only the nets listed.

| phase | to | before (fF) | after (fF) |
|---|---|---|---|
| PH2 | XP, XN | 1.956, 0.536 | 0.053, 0.048 |
| PH2 | BP, BN | 0.237, 0.121 | 0.236, 0.232 |
| PH2 | OP, ON | 16.318, 0.082 | 0.102, 0.100 |
| PH2 | HP, HN | 0.263, 0.114 | 0.219, 0.224 |
| RST | XP, XN | 0.063, 0.026 | 0.051, 0.048 |
| RST | BP, BN | 0.234, 0.120 | 0.234, 0.231 |
| RST | OP, ON | 0.168, 0.465 | 0.104, 0.103 |
| RST | HP, HN | 0.496, 0.111 | 0.226, 0.222 |
| RST | FP, FN | 0.328, 0.054 | 0.098, 0.097 |
| PH1 | XP, XN | 0.027, 0.026 | 0.049, 0.048 |
| PH1 | OP, ON | 0.025, 0.023 | 0.046, 0.046 |
| PH1N | BP, BN | 0.232, 0.258 | 0.232, 0.229 |
| PH1N | OP, ON | 0.054, 0.054 | 0.053, 0.053 |
| PH1N | HP, HN | 0.221, 0.249 | 0.217, 0.221 |

The internal enables of the switches (SX_EN, SFR_EN, SHR_ENB and the others) follow the same rules. Before the change the largest difference among them was 0.369 fF (SHR_ENB to HP and HN). After it, the largest difference of any switching net to any pair is 0.014 fF (SOR_EN and SOR_ENB to OP and ON, where the S_OR device joins the two outputs itself).

## 3 Channel offset

The output offset is vod at 0 g in the frame record of the typical bench (frames.txt), from `signoff sim signoff/linosa.toml typical --corner tt --samples 0 -j 1 --out build/signoff/h2_typ`, with ota, cmfb and osa from their extracted layouts and the other cells from their schematics. The figures before the change come from the same command with `--out build/signoff/h2_typ_before`, run on the layout script as it stood before the change. The table gives vod of the three measured frames.

| frame | dc_ff | vod before (V) | vod after (V) |
|---|---|---|---|
| 1 | +55 | +0.501751 | +0.496945 |
| 2 | 0 | +0.005288 | -0.000043 |
| 3 | -55 | -0.491262 | -0.496939 |

The output offset thus fell from +5.29 mV to -0.043 mV, which is about 0.005 fF at the input. The typical_function row of the same runs gave a gain error of -0.027% before and -0.014% after. The gain bench at tt (`signoff sim signoff/linosa.toml gain --corner tt --samples 0 -j 1 --out build/signoff/h2_gain`) gives gain_error_pct = -0.007% with c_f_ff = 265.59 fF, and vod of +0.49701 V and -0.49694 V at +55 fF and -55 fF.

## 4 Cell sign-off

`signoff run signoff/osa.toml -j 1` on the changed cell ended in SIGNOFF PASS. DRC has no violation in the kit's KLayout deck, LVS matches, and the planted fault osa_crossed_cf is caught by LVS. The sc_offset rows of that run (five fixed-seed mismatch samples at each corner, limit +-1.5 fF) gave -0.102 to -0.010 fF at tt, -0.058 to +0.070 fF at ss and -0.334 to -0.001 fF at ff. The fault patch was moved to the new line of the C_F exit, with its slip unchanged.

## 5 Failures and fixes

### 5.1 PH2 beside one side of X and O

The first layout ran the PH2 track of the lower channel only as far as its last gate, and the VDD track between PH2 and XP ended at x = 26 um. From there to x = 60.5 um XP ran directly beside PH2 at 1.2 um pitch, while XN had XP between itself and PH2 over most of its length. This gave 1.956 fF from PH2 to XP against 0.536 fF to XN. At the left edge the PH2 riser ran beside the OP riser for about 130 um, which gave 16.3 fF from PH2 to OP against 0.08 fF to ON. RST and PH2 also ended short of the N-side stubs in the upper channel, so BP took twice the coupling of BN.

Rules 1 and 3 of section 1 took PH2 to 0.056 fF and 0.051 fF for XP and XN, and to 0.107 fF and 0.103 fF for OP and ON (`signoff extract signoff/osa.toml osa`).

### 5.2 Drivers beside the side switches

After 5.1, RST still reached ON with 0.454 fF and OP with 0.186 fF, and HP with 0.496 fF against 0.222 fF to HN. Extractions of variants of layout/osa.tcl without the RST stubs, the OP stubs or the ON stubs (not kept) placed the difference between the RST gate stubs of the first driver in each block and the stubs of the side switch next to it. The steps below were each measured with `signoff extract signoff/osa.toml osa`.

| change | RST to OP, ON (fF) | RST to HP, HN (fF) | RST to FP, FN (fF) |
|---|---|---|---|
| tracks across the rows (5.1) | 0.186, 0.454 | 0.496, 0.222 | 0.314, 0.103 |
| 4 um gap at each driver block, not kept | 0.187, 0.273 | 0.322, 0.223 | 0.174, 0.104 |
| VSS fences at each driver block | 0.187, 0.201 | 0.226, 0.222 | 0.106, 0.103 |
| fences between the lower side switches | 0.184, 0.201 | 0.226, 0.222 | 0.102, 0.097 |
| 6 um gaps at the lower driver blocks, fences around S_OR | 0.104, 0.103 | 0.226, 0.222 | 0.098, 0.097 |

The fences between the lower side switches also brought SFR_ENB to XP and XN from 0.112 fF and 0.052 fF to 0.048 fF and 0.049 fF. Stubs placed on the left of the N-side devices, as an exact mirror of the P side, changed no figure by more than 0.002 fF and were not kept.

### 5.3 FN beside the X jumps

With the tracks across the whole row, FN was the top track of the lower channel over every column, and the metal4 jump of each column's X plate ended 0.55 um above it. The coupling from F to the other side's X became 0.302 fF (FN to XP) against 0.209 fF (FP to XN), and from F to its own X 1.875 fF (P) against 1.972 fF (N), from `signoff extract signoff/osa.toml osa`. The VSS track SHIELD above FN gave 0.205 fF and 0.209 fF, and 1.875 fF on both sides, from the same command. The coupling of the phases did not change.

## 6 Open points

The largest remaining difference between the two sides is 0.014 fF, from the S_OR enables to OP and ON. The channel's typical and gain benches have been run with this cell at tt only.
