# Trim bench: step lost to common-mode settling

## 1 Failure

The die run at tt opened with three frames at +20 fF and code 0, followed by two frames at code -8. The output common mode at the sampling edge of frames 0 to 4 was 0.532219, 0.560848, 0.566734, 0.567863 and 0.568087 V. Frames are usable once voc is within 1 mV of the next frame, which was first true at frame 3, so all three frames at code 0 were discarded and the trim step at +20 fF could not be measured. The differential output had settled to 13 uV by frame 1.

## 2 Cause

Each frame removes about four fifths of the remaining common-mode error after power-up, so the first 1 mV step between frames comes in frame 3 or later. Three opening frames leave no margin.

## 3 Fix

Both runs of the trim bench opened with five frames at their first setting (11 frames on the die, 7 at the corner). With the record above, frames 3 and 4 were then kept at code 0. Once the bias dividers were made stiffer (doc/notes/cmfb-reset-settling.md), the common mode settled after one frame, and both runs now open with three frames (9 on the die, 5 at the corner).
