# Trim bench: frame record without codes

## 1 Failure

The die run of the trim bench at tt (27 C, 1.2 V, no mismatch) ran to its end, but its log held `Error: ambiguous output redirect.` and `Error: RHS "magnitude * (1 - 2 * (sign" invalid` once for every frame. In the frame record the trim column was empty, so each line had six fields, and the test column held the raw TEST level (6.79403E-10) instead of 0. The typical bench at tt wrote the same record. The trim bench stopped on the first error line, as it must.

## 2 Cause

In the ngspice control language `>` and `<` redirect output, also inside `let`. The lines of the frame record that compare a pin level with VDD/2 (`sign > half`, `bit3 > half`, `testk > half`) were read as redirects, so the codes were never computed. Each run also left files named `half`, `half)` and `half))` in its folder.

## 3 Fix

The comparisons in the control block of benches/channel.inc now use the operator `gt` (for example `let testbit = testk gt half`), and the frame record holds the codes. In ngspice-45, `let code = 5 * (1 - 2 * (sign gt half))` with sign = 1.2 and half = 0.6 gives -5, as expected.
