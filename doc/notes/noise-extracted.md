# noise: bench on the drawn OTA and osa

## 1 Design
The noise bench (benches/noise.sp) now runs on the netlist that signoff supplies, the schematic or the extracted layouts of ota and osa, with the same estimate. The deck runs every analysis and computes what needs no device name: the capacitors at the corner, C_F, C_X and the three X terms. It writes the noise spectra of the C_OSA sample and of the PH2 output as ASCII raw files in its run folder (noise_cosa.raw, noise_phi2.raw). The post script tcl/noise_post.tcl, with the package part tcl/linosa/noise.tcl, reads both files and does the per-device combination and the bin sums that the deck did before.

The script takes as OTA devices every vector named onoise_n.xota.INSTANCE.nsg13_lv_nmos or onoise_n.xota.INSTANCE.nsg13_lv_pmos, whatever the instance is called, so dummies are included. Their noise does not reach the output. Each device's channel noise is its total less its ibd, ibs, igd and igs generators. Any other noise source inside xota, a missing vector, file or section, a value that is not a number, a point with too few values, two spectra on different grids, and a grid without a point at 10 kHz are errors. None of them is read as zero. After printing, the script rewrites each file with only the vectors it read (frequency, onoise_spectrum and five vectors per OTA device), which it can read again.

The table below gives where each figure of the bench comes from.

| figure | from | meaning |
|---|---|---|
| cf_ff, cx_ff | deck | C_F and the capacitance at X at the corner, fF |
| x_reset_af, cf_reset_af, plate_phi1_af | deck | X sample and its parts, aF |
| cosa_sample_af, phi2_charge_af | script | C_OSA sample and PH2 output without the OTA, aF |
| ota_cosa_af, ota_phi2_af, ota_cds_af | script | OTA in each sample and after CDS, aF |
| ota_devices | script | number of OTA devices found |
| noise_af | script | root sum of squares of x_reset, cosa_sample, phi2_charge and ota_cds, aF |

The extracted OTA splits every schematic device into single-finger instances (76 with its dummies, against 11). For the fingers of one device the per-device combination adds up to that of the whole device, because the fingers share one transfer and so one scale factor at 10 kHz. This was not checked numerically.

The tcltest cases in tests/tcl/noise.test run the script's procedures on two hand-written spectra (tests/cases/noise_cosa.raw and noise_phi2.raw) with flat spectra, whose terms are known in closed form to 1e-9. The same sum with the cross term added, doubled or halved differs by more than 1% from it. Replacing the cross term's sign, doubling it, or doubling the PH2 scale made at least two cases fail.

## 2 Failure: device names
On the extracted OTA the deck stopped, because it read each device's spectrum by its schematic name (onoise_n.xota.xm0.nsg13_lv_nmos and so on, eleven names in the deck). The extracted netlist numbers the devices X0 to X75. The control language cannot list vectors by pattern, and `.save` accepts exact names only, so the deck cannot find the names itself. The fix is the split described in section 1.

## 3 Failure: operating points with osa from its layout
With the extracted osa, the operating points failed. At tt (`signoff sim signoff/linosa.toml noise --corner tt --samples 0 -j 1 --at temp=85`) the first operating point went through dynamic gmin, true gmin and source stepping, all failed, and the transient fallback ran for over three minutes of CPU time for each analysis. The run was stopped by hand. The extracted osa has the same nets and the same devices as the schematic, except that its devices are single fingers, its wiring capacitors are present, and its junction areas come from the layout. The operating point is therefore unchanged, only the way to it is less robust. In hand decks with the schematic OTA and the extracted osa, removing the wiring capacitors, or the junction areas, was enough to make the operating point converge, so small changes to the matrix decide the outcome.

The attempts are listed below in order. The hand decks were copies of the signoff run decks of this section with `op` in each of the three configurations (PH1, PH1N, PH2) in place of the control section.

| attempt | schematic | extracted |
|---|---|---|
| nodesets of every S_C driver node, at its PH1 level | not run | PH1 reached only by the transient fallback (hand deck, tt) |
| nodesets of every switch driver node, at its PH1 level | not run | PH1 failed, the transient fallback too (hand deck, tt) |
| gminsteps=100 srcsteps=100 (fixed gmin stepping) | PH1N failed, row without value (signoff sim, tt) | all converged (signoff sim, tt, 218.346 aF) |
| srcsteps=100 | not run | PH1 failed (hand deck, tt) |
| gminsteps=20, dynamic stepping in PH1N | PH1N failed with gminsteps=20 (hand deck, tt) | PH1N failed (hand deck, tt) |
| PH1N started with its own S_C level | converged directly (hand deck, tt) | failed, with gminsteps=20 and with dynamic stepping (hand deck, tt) |
| nodesets of H at VDD/2 | not run | PH2 failed (hand deck, tt) |
| itl1=1000 | converged, 223.638 aF (signoff sim, tt) | converged at tt and ff; at ss the first X analysis failed after `reset`, though the same operating point had converged in the analysis before it |
| itl1=1000 gminfactor=2 | not run | PH1 failed (hand deck, ss) |
| rshunt=1e12 | not run | failed (hand deck, ss, up to the first X analysis) |
| itl1=1000 rshunt=1e12 | converged, tt, ss, ff | converged, tt, ss, ff, and the ss hand deck |

The deck now sets `.option itl1=1000 rshunt=1e12`: up to 1000 Newton iterations before any stepping, and 1e12 ohm from every node to ground. Above 1 kHz the impedance of each node's own capacitance is far below 1e12 ohm, so the shunts leave the spectra unchanged. On the schematic the figures moved by at most 0.002 aF (section 4). In the runs of section 4 every operating point converged directly or after dynamic gmin stepping, and no log holds a "Transient op" line.

## 4 Results
The schematic figures below come from `signoff sim signoff/linosa.toml noise --corner C --samples 0 -j 1 --at temp=85 --schematic` for each corner C. The reference is the same command with the deck of the branch's first commit, run on the same day. The extracted figures come from the same command without `--schematic`, after `make layout`, so ota and osa are simulated from their layouts and bias, cmfb and caparray from their schematics.

| corner | reference (aF) | schematic (aF) | extracted (aF) |
|---|---|---|---|
| tt | 223.638 | 223.639 | 218.347 |
| ss | 252.721 | 252.722 | 247.269 |
| ff | 200.949 | 200.950 | 195.648 |

Every figure meets the limit of 300 aF. The terms of the extracted runs are given in the table below, in aF.

| corner | x_reset | cf_reset | plate_phi1 | cosa_sample | phi2_charge | ota_cosa | ota_phi2 | ota_cds | noise_af |
|---|---|---|---|---|---|---|---|---|---|
| tt | 101.88 | 20.71 | 60.134 | 78.51 | 18.064 | 169.80 | 95.297 | 175.51 | 218.347 |
| ss | 113.12 | 24.202 | 70.877 | 85.75 | 18.69 | 195.59 | 113.65 | 201.60 | 247.269 |
| ff | 91.457 | 17.621 | 51.444 | 72.963 | 21.351 | 150.11 | 81.72 | 155.35 | 195.648 |

Against the schematic at tt, ota_cds falls from 181.15 aF to 175.51 aF and x_reset from 103.94 aF to 101.88 aF. The reasons were not examined.

The table below gives the CPU time of one run (user time of the whole `signoff sim` command, which was sharing the machine with other jobs) and its parts, measured at tt with /usr/bin/time on a hand rerun of the extracted deck and on the script.

| run | CPU time (s) |
|---|---|
| reference deck, schematic | 5.7 |
| this bench, schematic, tt / ss / ff | 14.4 / 17.6 / 14.1 |
| this bench, extracted, tt / ss / ff | 40.5 / 48.0 / 35.8 |
| extracted tt, ngspice alone, with both files written | 33.8 |
| extracted tt, noise_post.tcl alone | 10.2 |

The script held at most 163 MB of memory on the extracted files. Each raw file holds 80 MB on the schematic and 150 MB on the extracted netlist (7242 vectors of 901 points) until the script cuts it to 1.2 MB and 7.9 MB.

## 5 Crossing ff at 1.08 V
The crossing ff at 1.08 V and 85 C (`signoff sim signoff/linosa.toml noise --corner ff --samples 0 -j 1 --at vdd=1.08 --at temp=85`, with and without `--schematic`) gives no value on either netlist. The PH2 operating point fails every stepping method and the transient fallback. A hand rerun of the schematic deck without the two options fails in the same way, and so does one with fixed gmin stepping (gminsteps=100) in PH2 alone, on both netlists. The 241.42 aF recorded for this crossing in the note on CDS weighting came from an earlier state of the design. This is not fixed, and it lies outside the row's corners. It has since been fixed: the cause was the charge nodes of the deck, which now rest at 10 V (the note "noise: operating point at ff, 1.08 V and 85 C").

## 6 Observations
The extracted osa gives four S_C dummies a source junction far larger than their drain: X11 and X18 (pmos on HN and HP, as = 28.0 um², ps = 228 um) and X3 and X32 (on BN, pmos, and on BP, nmos, as = 27.0 um², ps = 219 um), against 0.95 um² and 5.38 um on the drain. HN, HP, BN and BP float in parts of the frame, so the junction leakage of these areas reaches the PH2 output and the C_OSA sample. Whether Magic assigns a shared diffusion or a well tap to these devices was not checked.
