# cmfb: refresh capacitors on the outputs during RST

## 1 Failure

With SINGLE_STEP the first two steps stay in reset, so a frame has one PH2, and the refresh capacitors of the output CMFB joined the fixed ones once a frame. Each joining removes two thirds of the common-mode error (four refreshed units against two fixed units a side), so the one-step test frames were still moving 1.5 mV a frame after four frames, as recorded in the note on one-step settling of the test mode.

## 2 Fix

The refresh capacitors now sit on the outputs and CMC during RST as well as during PH2, and on VCMO and VBN at every other time, the gap cycles included. A frame in one-step mode therefore has two corrections (at the rise of RST and of PH2), and a three-step frame has four. The auto-zero switch of the input loop keeps its old phase (RST or PH1).

The switches still change state only on RST, PH1 and PH2 edges. A NOR of RST and PH2 gives CONB, and two cross-coupled NOR gates turn it into OUE (output side) and RFE (reference side), which never overlap. Each of them has an inverter for the PMOS half of its transmission gates.

## 3 Results

The test bench gave the output common mode per frame below at tt, from the schematic. The one-step run is `signoff sim signoff/linosa.toml test --corner tt --samples 0 -j 1 --at single_step=1`, the three-step run the same command without `--at`, and the earlier cell was run through a copy of the configuration that pointed at its netlist.

| run | frame 0 (V) | frame 1 (V) | frame 2 (V) | frame 3 (V) | frame 4 (V) | frames discarded |
|---|---|---|---|---|---|---|
| one step | 0.5352 | 0.5786 | 0.5840 | 0.5847 | 0.5848 | 2 |
| three steps | 0.5731 | 0.5846 | 0.5851 | 0.5851 | 0.5851 | 1 |
| three steps, earlier cell | 0.5753 | 0.5888 | 0.5897 | 0.5898 | 0.5898 | 1 |

Frames 5 to 7 of the one-step run read 0.5848 V. The first frame is low in both modes because VCMI and VCMO are still settling after the supply ramp.

## 4 Open

The settled level fell by 4.7 mV, to 14.4 mV below VCMO (0.5995 V). The same bench with the earlier switch phases and the new input loop read 0.5897 V, so the shift comes from the reset connection. The likely cause is the disconnection at the fall of RST, when the OSA switches release the shorted outputs at the same edge. Part of the charge that moves through the gate capacitance of CMC is then left on the fixed capacitors. This has not been confirmed with a probe of CMC.
