# cmfb: output common mode not settled in the first frame

## Failure
The gain bench at tt (`signoff sim signoff/linosa.toml gain --corner tt`) reads the output common mode at the sampling edge of frames 0 to 3 as 0.5433, 0.5813, 0.5887 and 0.5899 V, against VCMO = 0.599 V. Benches must therefore discard three frames, and the settled level is 9 mV below VCMO.

A variant of the cell was tried in the same deck, cut to four frames. During RST the output plates of the fixed capacitors left the outputs for VCMO through transmission gates, and CMC was held at VBN by an NMOS switch. It read 0.5409, 0.5743, 0.5816 and 0.5828 V, so the first frame was no better and the settled level fell to 17 mV below VCMO.

## Cause
Three effects add up, read from CMC, VBN and VCMO at each sampling edge.

1. VCMI and VCMO settle with a time constant of about 2 us after the supply ramp. During RST and PH1 the divider of about 100 kOhm Thevenin resistance carries both X nodes (about 5.5 pF each), C_H and its own 3.8 pF on VCMI. At the first sampling edge VCMO is 0.5836 V and VCMI is 44 mV low.
2. The output common mode during RST is not corrected, because the refresh capacitors only act in PH2, and the first frame starts from it. With the references settled (RST_N released at 10.5 us) the first frame still reads 0.5833 V against a settled 0.5902 V. Holding CMC at VBN in RST leaves the output common mode open loop, so the variant above does not help. With the variant and halved divider resistors together the frames read 0.5726, 0.5835, 0.5842 and 0.5842 V. The path by which the RST level reaches the first frame (C_H holds it against VCMI until PH1N) has not been confirmed.
3. The settled offset is CMC - VBN = -12.3 mV, the gate level at which the OTA sinks match the folding sources at their operating drain voltages, less +3.1 mV of refresh-switch charge on the fixed capacitors. The RST switches of the variant added about -8 mV of charge injection.

## Status
With the divider resistors halved (6 uA) the first frame reads 0.5751 V and frames 1 to 3 are within 1 mV (0.5892, 0.5902, 0.5902 V), so one frame must be discarded. The variant was not kept. A settled first frame needs the output common mode held near VCMO during RST without a DC path into VCMO, and the CMC reference moved to the level the OTA needs (a replica of the output branch, or the sink width trimmed by about 12 mV of gate drive).

## Later runs
With the refresh capacitors also on the outputs during RST (doc/notes/cmfb-refresh-in-reset.md), the test bench at tt (`signoff sim signoff/linosa.toml test --corner tt --samples 0 -j 1`) settles after one frame at 0.5851 V, 14.4 mV below VCMO. The cell before that change read 0.5898 V on the same bench. The offset has not been corrected. A CMC reference that replicates the OTA output branch would need about six devices that copy the drain voltages of the folding source, the tail and the sink, so it was not added.
