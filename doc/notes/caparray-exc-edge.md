# caparray: EXC edges faster than intended

## Failure
The first EXC pad driver had an output inverter of 9 um n and 18 um p. At tt (`signoff sim signoff/linosa.toml caparray_drive --corner tt`) it gave exc_rise_ns = 1.08 and exc_fall_ns = 0.89, faster than the few nanoseconds intended for the pad and sensor, with a larger supply current spike and a C_CM plate edge that had to follow it.

## Fix
The output inverter is now 4 um n and 8 um p, and the C_CM plate inverter 1.3 um n and 2.6 um p, so that both edges have the same shape. At tt the EXC rise is 2.36 ns, the C_CM fall 2.07 ns and their mid-points are 16 ps apart. EXC settles to 0.01% within 7.6 ns at tt and 10.0 ns at ss.
