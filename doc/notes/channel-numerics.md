# Channel transients: numerics against the configuration's settings

## 1 Failure

benches/channel.inc set `.option reltol=1e-3`, which overrides the sign-off configuration's reltol of 1e-4 for every channel bench, and `set xtrtol=30`. ngspice sets trtol to 1 for a circuit with XSPICE devices, and xtrtol replaces that value, so 30 is about four times looser than ngspice's ordinary trtol of 7. The comment beside them said the opposite (that xtrtol only restored the default). At ss the configuration's settings read a gain error of -0.587% against -0.565% with the loose ones in the first channel.

## 2 Change

The settings are now behind the deck parameter `loose` (1 by default), and the comment says what they are. `--at loose=0` runs the same deck at the configuration's settings (reltol 1e-4, method gear, trtol 1 from ngspice). The loose settings stay for the sign-off run, because the configuration's settings take four to five times the CPU time of a whole-channel transient.

## 3 Comparison

The gain bench (five frames, plain row, schematic of every cell) was run with `signoff sim signoff/linosa.toml gain --corner C --samples 0 -j 5`, and the same run.sp of each corner was run again by hand with `.param loose=0` added. The machine was running eight to ten simulations at once, which inflates the CPU times of both columns alike.

| corner | gain error, loose (%) | gain error, configuration's settings (%) | difference (%) | CPU loose (s) | CPU configuration's (s) |
|---|---|---|---|---|---|
| tt | -0.0152 | -0.0110 | -0.004 | 161 | 792 |
| ss | +0.1329 | +0.1007 | +0.032 | 167 | 671 |
| ff | -0.0147 | -0.0306 | +0.016 | 211 | 802 |

At ss the difference is 0.032%, above the 0.02% aimed at. Three settings in between were run by hand at ss from the same deck:

| reltol | xtrtol | gain error (%) | difference (%) | CPU (s) |
|---|---|---|---|---|
| 1e-3 | 7 | +0.1196 | +0.019 | 360 |
| 3e-4 | 30 | +0.1245 | +0.024 | 326 |
| 1e-4 | 30 | +0.1145 | +0.014 | 408 |

The difference at ss follows the X common-mode error at the sampling edge (-1.64 mV loose, -1.40 mV at the configuration's settings, which is 0.022% of gain through -dX/VDD). The input common-mode loop at ss is the sensitive part, and its error exceeds the 0.5 mV that the LINOSA architecture, section 6.4, asks for (doc/notes/cmfb-input-loop-bias.md). Only xtrtol of 7 brings ss within 0.02%, at more than twice the CPU time, which would break the two CPU minutes allowed for one whole-channel transient.

## 4 Status before the clock change

The gain rows ran at reltol 1e-3 and xtrtol 30. The comparison met 0.02% at tt and ff and missed it at ss by 0.012%.

## 5 Clock source and trtol 7

Most of the CPU time of a channel transient went into the clock. Every corner of the bench's pulse source is a breakpoint, after which ngspice cuts the step to a tenth of the distance to the next one, so each 1 ns edge cost about a dozen time points (26 points in a clock cycle in which nothing else moves), and the pin receiver at transistor level added Newton iterations on top. The bench clock is now a digital oscillator driven out through a bridge with the same 1 ns edges and 50 Ohm, and the pins of the sequencer reach its RTL through bridges alone, since the flip-flops that receive them are in the RTL. A quiet cycle now costs about ten points.

The typical bench at tt (hand reruns of one signoff run deck, eight other simulations on the machine) took:

| clock | receivers | reltol | xtrtol | CPU (s) | gain error (%) |
|---|---|---|---|---|---|
| pulse source | kit buffers | 1e-3 | 30 | 134 to 161 | -0.027 |
| bridge, 1 ns edges | none | 1e-3 | 30 | 79 to 83 | -0.019 |
| bridge, 1 ns edges | none | 1e-3 | 15 | 79 | |
| bridge, 1 ns edges | none | 1e-3 | 7 | 92 | |
| bridge, 1 ns edges | none | 1e-4 | 30 | 108 | |
| bridge, 1 ns edges | none | 1e-4 | 7 | 136 | |
| bridge, 1 ns edges | none | 1e-4 | 1 (configuration) | 289 | -0.037 |

The first two rows took 10325 and 5518 time points. The gain error is the bench's own figure, printed only by the runs made through signoff. Against the configuration's settings, the differential output swing between +1 g and -1 g read +0.018% with xtrtol 30, +0.003% with 15, +0.002% with 7, -0.001% with reltol 1e-4 and xtrtol 30, and 0.000% with reltol 1e-4 and xtrtol 7.

With the run time freed, `loose` now keeps ngspice's default trtol of 7 (xtrtol 7) with reltol 1e-3. The gain bench was run at tt, ss and ff with `signoff sim signoff/linosa.toml gain --corner C --samples 0 -j 1`, and its run.sp run again by hand with `.param loose=0`:

| corner | swing difference, loose against configuration (%) | xcm_error_mv loose / configuration | CPU loose / configuration (s) |
|---|---|---|---|
| tt | +0.002 | -0.21 / -0.21 | 105 / 240 |
| ss | +0.005 | -1.83 / -1.73 | 85 / 296 |
| ff | +0.001 | +0.94 / +0.93 | 79 / 278 |

The comparison is within 0.005% at every corner, against the 0.02% aimed at, and the sign-off run keeps these settings.
