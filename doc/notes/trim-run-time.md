# Channel transient: run time

## 1 Failure

The die run of the trim bench (9 frames, 39 us of transient, 0.5 ns largest step) took 996 CPU seconds at tt without mismatch, and the typical bench (power-up and five frames) about 600. The budget is 2 CPU minutes for power-up and four frames (LINOSA architecture, section 6.7).

## 2 Cause

Every XSPICE device (the bridges and the sequencer's d_cosim) makes ngspice cut the truncation-error tolerance trtol from 7 to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A' devices" in the log). About 57 time points fall into every clock cycle, most of them at the two CLK edges, and each costs a full evaluation of some 290 PSP transistors. The largest time step and the KLU solver changed nothing.

## 3 Fix

benches/channel.inc sets `xtrtol`, the control variable that overrides the cut, to 30 and `reltol` to 1e-3, and runs `tran` with a 20 ns step. The gain bench at tt, run from the same deck with each setting:

| setting | vod at +55 fF | CPU s |
|---|---|---|
| trtol 1, reltol 1e-4 | 0.499505 | 387 |
| xtrtol 7, reltol 1e-3 | 0.499549 | 147 |
| xtrtol 15, reltol 1e-3 | 0.499604 | 95 |
| xtrtol 30, reltol 1e-3 | 0.499618 | 68 |

The chosen setting reads the gain 0.023% high against the tight one, which is under a twentieth of the 0.5% limit. The stiffer bias dividers of doc/notes/cmfb-reset-settling.md cut the frames that settle after power-up from three to one, so the trim bench opens with three frames instead of five.
