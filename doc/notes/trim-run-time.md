# Trim bench: run time of a whole-channel transient

## 1 Failure

The die run of the trim bench (9 frames, 39 us of transient, 0.5 ns largest step) took 996 CPU seconds at tt without mismatch. The budget is 2 CPU minutes for power-up and four frames (LINOSA architecture, section 6.7), or about 4 minutes for this run.

## 2 Consequence

With five opening frames the two runs of one corner and sample hold 18 frames, about 33 CPU minutes at the rate above. That is more than the 30 minutes that sign-off allows a bench command by default, and 15 such runs (5 samples at tt, ss and ff) take about 8 CPU hours.

## 3 Action

The bench needs a longer time limit in the sign-off configuration until the channel transient is faster. The cause of the slow transient lies in the channel deck and its cells and has not been found.
