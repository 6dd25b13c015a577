# ota: cell bench for the drawn OTA

benches/ota_cell.sp instantiates the ota cell alone, for the OTA to be drawn
in Magic. It has no bias and no cmfb instance:

- VBN and VBP come from the NMOS unit (6u/1u) and PMOS unit (6u/0.5u) as
  bench diodes at an ideal 5.1 uA (parameter iref, the bias cell's tt current).
- VBPC and VBNC come from bench copies of the replica stacks of bias.sch
  (MP3/MP5, MN4/MN5), fed by ideal 5.1 uA.
- VCMI and VCMO are ideal at 0.45 VDD and 0.5 VDD. An ideal common-mode loop
  (a VCVS on CMC, gain 100 at its operating point, held within 0.2 V of VBN so
  that the DC solution can't fall into the state with the sinks cut off) holds the
  output common mode at VCMO.
- The OSA load is the one of benches/ota.sp.

It prints a0_db, the open-loop DC gain at the output common-mode level, as the
derivative of the differential transfer curve at zero output.

| | tt | ss | ff | ff, 1.08 V, 85 C |
|---|---|---|---|---|
| ota_cell a0_db | 56.88 | 55.50 | 58.62 | 55.41 |
| ota a0_db | 57.75 | 56.95 | 58.51 | 55.61 |
| difference (dB) | -0.87 | -1.45 | +0.10 | -0.20 |

At tt the two agree within 0.9 dB. The rest of the difference comes from the
output common mode, which the ideal loop holds at VCMO (0.600 V) while the
switched-capacitor CMFB leaves it at 0.581 V. At ss the ideal reference current
stays at 5.1 uA while the bias cell gives 3.8 uA, so the tail carries 40.6 uA
instead of 30.5 uA. The deck is not in signoff/linosa.toml yet. It ran with a
copy of the configuration that adds `[[bench]] name = "ota_cell"`, `deck =
"benches/ota_cell.sp"`.
