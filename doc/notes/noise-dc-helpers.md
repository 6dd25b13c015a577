# noise: operating point lost with 1 TOhm helpers

## Failure
The first noise bench gave the floating nodes of the static phases (B, CMC, X, H and the input common-mode amplifier's G) their DC level through noiseless resistors of 1e13 ohm. At tt (`signoff sim signoff/linosa.toml noise --corner tt`, 85 C) gmin stepping and source stepping failed, and every `.noise` run stopped with "Too many iterations without convergence", so the row had no value. A conductance of 1e-13 S is below ngspice's gmin of 1e-12 S, so the helpers did not hold their nodes.

## Fix
B, CMC and G now get their levels through 1e9 H inductors from the same controlled sources, and X and H through noiseless 1e9 ohm resistors. All of them are open above a few hundred hertz, against the 200 kHz where the integration starts. The operating point converges after dynamic gmin stepping, and the bench gives noise_af = 221 aF at tt.
