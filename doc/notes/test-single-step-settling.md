# Test mode: one-step frames need more frames to settle

## 1 Failure

`make test STEPS=1` at tt stopped in tcl/test_report.tcl with "usable frames: the output common mode did not settle to 1e-3 V in 5 frames". The frame record of the five test frames read voc = 0.529, 0.568, 0.582, 0.586 and 0.588 V, so no two successive frames came within 1 mV. `make test STEPS=3` on the same bench settled after one frame (0.575, 0.589, 0.590, 0.590, 0.590 V).

## 2 Cause

The refresh capacitors of the output CMFB join the fixed ones only in PH2. With SINGLE_STEP the first two steps stay in reset, so a frame has one PH2 instead of three, and each frame removes only about two thirds of the remaining common-mode error.

## 3 Fix

The test bench runs three more frames when single_step is 1 (eight in all), so that the usable frames follow the settled ones. The circuit is unchanged. A CMFB that also corrects during RST would settle one-step frames as fast as three-step ones; it is left for the corner work together with the 10 mV offset of doc/notes/cmfb-reset-settling.md.

## 4 Later

The CMFB refresh now runs during RST as well (doc/notes/cmfb-refresh-in-reset.md), and the bias dividers settle within a frame of power-up (doc/notes/bias-divider-settling.md). The test bench therefore runs four frames in both modes. In `make test STEPS=1` at tt on commit 48c6c3f the one-step record discarded two frames and kept two (voc = 0.539, 0.572, 0.577 and 0.577 V).
