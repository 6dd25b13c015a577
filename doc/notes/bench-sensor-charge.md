# Bench sensor: the dC part ignored the movement of X

## Failure
Each side of the bench sensor was its rest capacitance plus a 10 fF capacitor driven by V(EXC)·dC/10 fF. That capacitor carries dC·V(EXC) - 10 fF·V(X), not dC·(V(EXC) - V(X)), so any movement of the summing node X reached the channel as if the sensor were 10 fF instead of 900 fF + dC. The rows meant to catch an input common-mode error (rest capacitance, full trim, mismatch) could not see one through the dC part.

## Fix
The source now sits at V(X) + (V(EXC) - V(X))·dC/10 fF (subcircuit bench_sensor in benches/sensor.inc, used by every channel bench), so the 10 fF capacitor carries dC·(V(EXC) - V(X)) at every instant. A change of dC between frames, while S_X holds X at VCMI, now draws dC·V(X) from VCMI, as a real plate would.

The bench benches/sensor.sp drives the model (900 fF + 55 fF) and an ideal 955 fF capacitor with the same frame of excitation, while X dips by 30 mV in each transfer phase, and compares the charge of the dC part. Row bench_sensor holds it within 0.05%.

| model | dc_charge_error_pct |
|---|---|
| source V(EXC)·dC/10 fF (before) | +1.01 |
| source V(X) + (V(EXC) - V(X))·dC/10 fF (now) | 0.000 |

Both figures come from `signoff sim signoff/linosa.toml sensor --corner tt` (ideal elements only, no transistor), the first with the old source line in a copy of the deck.
