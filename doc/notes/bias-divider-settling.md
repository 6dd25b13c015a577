# bias: common-mode references too slow after power-up at ss

## 1 Failure

In a clean-clone sign-off run (commit 1b4e901) the gain bench and the test bench at ss with mismatch sample 2 stopped in their post-processing: the output common mode moved 26.2, 2.6 and 1.4 mV between the four frames, so no frame was within 1 mV of the next. Every ss run moved 2.5 to 4 mV between frames 1 and 2, against about 1.2 mV at tt and 0.4 mV at ff.

## 2 Cause

A hand rerun of the gain deck of ss sample 2 with six frames and the bias nodes saved showed VCMO at 0.518 V at 4 us, 0.537 V at the first sampling edge (6.6 us), 0.5424 V at the second and 0.5432 V at the third, a time constant of about 2.5 us. The divider of 200 kOhm charges its own decoupling capacitors and, through the X and C_F resets, the X nodes (about 5.4 pF each) and the feedback capacitors, so it is far slower than its own RC suggests. The output common mode follows VCMO.

## 3 Fix

The three rhigh resistors of the divider are drawn 2u wide instead of 1u, which halves the divider to 100 kOhm and keeps the ratios, contacts included (VCMO 0.600, 0.540 and 0.660 V, VCMI 0.540, 0.486 and 0.594 V at tt, ss and ff, as before). It draws 6 uA more at 1.2 V. The same deck with the new bias gave frame-to-frame steps of 8.1, -0.8 and +1.2 mV at sample 2 and 6.6, 0.1 and 0.1 mV at sample 1. The test deck of sample 2 gave 7.8, -0.8 and +1.1 mV.

## 4 Remaining

With mismatch the output common mode now differs by about 1 mV between frames of opposite sensor polarity (sample 2 at ss, and 0.8 mV at ff in test sample 5 before the change), which the 1 mV settling test between successive frames cannot tell from settling. The test still finds frame 1 settled in every run named above.
