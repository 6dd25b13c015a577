# Model: settling loop taken from the phases after the edge

## 1 Failure

The first run of the real-number model at the design values (57 dB, 110 ns) gave OUTP - OUTN = 0.48413 V at +55 fF against the ideal 0.5 V, a gain error of -3.2%. That is the error that one step leaves, 1/(1 + A·β) with β = 0.044, so the three OSA steps cancelled nothing. With an OTA of 200 dB the model gave the ideal output, so the charge equations of PH2 alone were right.

## 2 Cause

The model takes every edge of a clock edge together and first brings the settling loop up to the time of the edge. That step chose the loop's node equations from the phase inputs, which already held their new levels. At the fall of PH1N it therefore evaluated the PH2 equations, with X floating, and left X at -24 mV and B at -22 mV where the PH1N loop had them near 0 V. The stored error on C_OSA was lost, and every step started again from the first.

## 3 Fix

The model keeps the loop that settles (none, PH1N or PH2) as its own state, set where the loop starts and cleared where a switch opens, and advances the nodes with that loop's equations. With the same parameters the model now gives 0.49984 V (-0.031%). The tests of tests/tcl/model.test hold the case: at 30 dB the first step alone leaves -1/(1 + A·β) within 0.1%, and three steps leave less than the square of that.
