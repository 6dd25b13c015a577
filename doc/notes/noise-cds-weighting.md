# noise: figure set by the integration cut

## 1 Failure
The noise bench integrated every spectrum from 200 kHz to 1 THz and added the three terms without weighting. At 200 kHz the CDS weight 4·sin²(π·f·T) is still close to 1, so the figure depended on where the integration started rather than on the circuit. A hand rerun of the deck of `signoff sim signoff/linosa.toml noise --corner tt --samples 0 -j 1 --at temp=85` (bench at the commit that halved C_H, noise_af = 206.4 aF) with every spectrum from 1 kHz (10 points a decade, summed outside ngspice) gave 151.5 aF for the PH2 output instead of 69.2 aF, and 111.5 aF for the X sample instead of 107.6 aF. From 1 Hz the PH2 output reached 1830 aF. All figures in this note come from the schematic at 85 C.

## 2 Cause
Two effects made the low end grow, and the bench handled neither.

At 1 kHz the PH2 output spectrum is set by the junction and gate leakage (shot noise) of the open S_C, its dummies and S_BR on the floating node B, and by the OTA's flicker noise. Neither belongs in the sample as it stands in a stationary .noise run:

- A leakage current on a floating node is integrated without limit in .noise, so its output spectrum rises as 1/f² below the loop bandwidth. In the circuit, B and X float only from the end of PH1N, so the charge gathered is limited to the 875 ns before the output sample.
- The OTA's noise reaches the output twice, through the C_OSA sample at the end of PH1N and through B in PH2. Its slow part is the same in both and cancels, which is the correlated double sampling of the OSA ("Differential Capacitive Readout Circuit using Oversampling Successive Approximation Technique", section II.D, equations 21 to 30, and the LINOSA architecture, section 6.2). Added in power, the two samples keep the flicker noise twice.

In the X sample B also floated (S_C open, S_X closed), so the C_OSA plate on B carried the same integrated leakage into the X charge.

## 3 Fix
The bench now integrates every spectrum from 1 kHz, and sums the C_OSA and PH2 spectra bin by bin over 100 points a decade. The weighting follows the frame timing: S_C opens at the end of cycle 48, S_X at the end of cycle 49, and the output is sampled at the end of cycle 62, so T = 875 ns between the C_OSA sample and the output.

- For each of the eleven OTA devices, the channel noise (every generator except ibd, ibs, igd and igs) of the two samples is combined as S_cosa + S_phi2 - 2·sqrt(S_cosa·S_phi2)·cos(2πfT). The cosine of each bin is integrated in closed form.
- Below 100 kHz the C_OSA sample sees each OTA device 11% to 18% weaker than the PH2 output (at tt). The input capacitance at B, which q_cosa leaves out, and the difference between the two loops' gain errors, which the OSA removes from step to step, both point this way. Each device's C_OSA spectrum is scaled up to its PH2 level at 10 kHz, so the slow noise cancels as it does in the circuit. The scaling raises the white part as well, so it errs high: at tt ota_cds is 178.9 aF with it, and 162.7 aF in a hand rerun of the tt deck without it.
- Every other source in the PH2 output, the OTA's own leakage included, is weighted with 4·sin²(πfT). This counts the white part of the closed switches up to twice, which errs high.
- The C_OSA sample without the OTA, and the X, C_F reset and plate samples, come from held nodes and keep weight 1.
- The X charge takes B as following X through C_OSA, so C_OSA drops out of it. The floating B of this configuration carried leakage integrated without limit, and B's own sample belongs to the C_OSA term. This moved x_reset at tt from 106.9 aF (from 200 kHz, with B) to 103.8 aF (from 1 kHz, without B).

The bench prints the OTA alone in each sample (ota_cosa_af, scaled, and ota_phi2_af) next to the combined ota_cds_af. In hand reruns of the tt deck, noise_af moved by less than 0.2 aF when the spectra started at 100 Hz instead of 1 kHz, or took 50 points a decade instead of 100. From 1 Hz, ota_cds rose to 274.5 aF. That rise lies below 100 Hz, where the DC helpers resonate with the loops and the PH2 output spectrum peaks near 30 Hz, so it comes from the bench and not from the circuit. The integration therefore starts at 1 kHz.

## 4 Results
The table below gives the terms in aF from `signoff sim signoff/linosa.toml noise --corner C --samples 0 -j 1 --at temp=85` for each corner C.

| corner | x_reset | cf_reset | plate_phi1 | cosa_sample | phi2_charge | ota_cosa | ota_phi2 | ota_cds | noise_af |
|---|---|---|---|---|---|---|---|---|---|
| tt | 103.75 | 22.33 | 60.35 | 77.13 | 20.66 | 171.76 | 91.84 | 178.89 | 221.67 |
| ss | 115.25 | 25.98 | 71.16 | 84.48 | 21.98 | 195.56 | 108.81 | 203.60 | 249.71 |
| ff | 93.13 | 19.11 | 51.61 | 71.78 | 23.92 | 152.62 | 78.80 | 158.90 | 199.11 |

Every corner meets the limit of 300 aF. The crossings below were run once, outside the row. The first comes from the same command with `--corner ff --at vdd=1.08 --at temp=85`. The other two are the tt and ss decks of the runs above, edited by hand to the res and cap corner named.

| crossing | ota_cds | noise_af (aF) |
|---|---|---|
| ff, 1.08 V, 85 C | 192.39 | 241.42 |
| tt, res and cap wcs, 85 C | 179.70 | 223.12 |
| ss, res and cap bcs, 85 C | 200.45 | 245.62 |

At ss the PH2 operating point is reached by true gmin stepping after dynamic gmin stepping fails, with no transient fallback. In it the outputs sit at 0.534 V, and the differential outputs and G - Y are within 1e-14 V of zero.

## 5 Margin
The worst case is ss at 85 C with 249.7 aF, 50 aF under the limit. ota_cds sets it (203.6 aF), and within it the folding sources of the OTA (108 aF each), the input pair (77 aF each) and the output sinks (54 aF each). Most of ota_cds is white noise of the C_OSA sample between 1 MHz and 100 MHz, where the PH1N loop is still closed. Taking the flicker generators out of the OTA devices lowers ota_cds at ss to 186.5 aF, so flicker noise accounts for 82 aF of it in quadrature. Where margin is needed, the levers are a lower transconductance of the folding sources and sinks against the input pair (longer devices at the same current), which lowers both the white and the flicker share, and a larger gate area of these devices for the flicker share. Neither was simulated.
