# caparray: charge per edge read low from the integrated source current

## Failure
The first caparray_drive bench integrated the current of the X hold source with `meas ... integ`. At tt (`signoff sim signoff/linosa.toml caparray_drive --corner tt`) the trim LSB moved 3.76 fC (3.135 fF) against a drawn 3.208 fF, and the test unit 52.2 fC (43.5 fF) against 43.95 fF. C_CM, with its slow edge, was exact. The trim and test plates switch in about 0.1 ns, so each current pulse lands on only a few time points, and integrating the saved points misses part of the charge.

## Fix
Each hold source now feeds a current-controlled current source into a 1 pF capacitor, which the simulator integrates with its own method. The trim LSB then reads 3.208 fF and the test unit 43.96 fF at tt.
