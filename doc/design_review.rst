LINOSA design review
====================

1 Findings
----------

The plan of LINOSA was reviewed before any circuit existed, and a second
review of the plan followed. Each finding below was worked out by hand from a
concrete case, and each is covered in this repository by a row, a test or a
run. The table gives the failing case, its severity, the fix, what covers it
and its result so far. Figures come from the schematic (transistor netlists
from xschem, with estimated wire loads), not from a layout, and each names the
run that made it.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 20 20 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result so far
   * - R1
     - The X common mode floats in the transfer phase. With C_CM at 990 fF (ss, cap wcs) against the 900 fF sensor, 97 fC of common-mode charge moves both X nodes by 19 mV, and the gain reads +1.8% (-2.0% at ff).
     - high
     - An input common-mode loop in cmfb holds (X+ + X-)/2 at its PH1 level during PH2 through a 0.48 pF C_IC pair, with a loop gain of 34 dB at tt. F is reset to VCMO.
     - Row gain_error at tt, ss and ff; rows gain_error_rest_capacitance (sensor at 810 fF and 990 fF) and gain_error_full_trim (TRIM at +15 against a -24 fF imbalance); pm bench figure cm_in_pm_deg.
     - Rest capacitance -0.197% and -0.187%, full trim -0.186%, both at tt (sign-off run). cm_in_pm_deg 88.6 deg at tt. The loop gain falls to 9.7 dB at ff (doc/notes/cmfb-input-loop-gain.md), which is open for the corner work.
   * - R2
     - An ideal gain taken from the nominal 264 fF makes a perfect channel read -8.9% at ss and +10.9% at ff, because the sensor is not cap_cmim.
     - high
     - The reference takes C_F from the drawn units in the netlist with the corner's cap_cmim model (area term, 40 aF/um of perimeter, temperature coefficients) and prints it as c_f_ff.
     - linosa::gain::cf_ff and its tcltest cases (tests/tcl/gain.test); gain and typical benches print c_f_ff.
     - c_f_ff 263.7 fF at tt, 289.5 fF at ss, 237.9 fF at ff (sign-off run). The tcltest cases pass.
   * - R3
     - A 3.2 fF trim unit gives 1.45 fF steps and 21.8 fF of range at cap bcs, so a code computed with the nominal 1.6 fF step leaves 2.2 fF at ss.
     - high
     - Trim runs on the die's own process, capacitor and mismatch models at 27 C and 1.2 V, and the trim bench measures the step on the die from codes 0 and 8 of each sign in successive frames.
     - Trim bench (rows trim_residual and pretrim_offset, five mismatch samples at tt, ss and ff); tcltest cases of the code search with steps of 1.45 fF and 1.75 fF (tests/tcl/trim.test, trimbench.test).
     - trim_residual from -0.65 to 0.78 fF at tt, -0.78 to 0.94 fF at ss and -0.90 to 0.68 fF at ff over five samples each; step 1.60 fF at tt (sign-off run). The tcltest cases pass.
   * - R4
     - The output was sampled on the clock edge that opens S_FO and S_HR, whose charge moves each output by up to 0.67 mV at 0.25 V, a race of under 1 ns.
     - medium
     - PH2 stays high through cycle 63 in the third step, and VALID is high in cycle 62. The benches sample at the falling edge of VALID.
     - Sequencer testbench (no output but VALID changes at the edge that ends cycle 62); frame record of benches/channel.inc.
     - Testbench 0 failures (make logic-test, and row logic_bench in the sign-off run).
   * - R5
     - TRIM, TEST and SINGLE_STEP acted at once, so a TRIM change in the third step left the result wrong, and TEST raised in PH2 spoiled two test frames.
     - medium
     - The sequencer registers the three pins in cycle 0, and the Tcl procedures discard the first VALID after a pin change.
     - Sequencer testbench case with pin changes in every phase; tcltest case of the discard (tests/tcl/frames.test).
     - Both pass (make logic-test, make tcl-test).
   * - R6
     - The OTA gain was set at 0.25 V, but at ff full scale is 0.305 V per side, where the three-step error is 0.61% at 42 dB, and at 85 C the output stack keeps only 28 mV per device.
     - medium
     - The OTA is designed for 50 dB at the common-mode level and 46 dB at 0.31 V per side.
     - ota bench figures a0_db, a_swing_db and a_fs_db at tt, ss, ff; crossing run at 85 C and 1.08 V (doc/notes/ota-crossing.md).
     - a0_db 57.1, 56.0, 57.2 dB and a_swing_db 51.4, 51.5, 47.6 dB at tt, ss, ff (sign-off run). The output stack sits 8 mV to 69 mV below saturation at 0.31 V (doc/notes/ota-swing-margin.md), and the crossing gives 40.1 dB at its 0.25 V full scale. Both are open for the corner work.
   * - R7
     - In test mode the trim drives still followed EXC_EN, so a die trimmed to code 15 put 68 fF into one test frame.
     - medium
     - TEST gates the trim drives, so test mode is untrimmed.
     - Sequencer testbench case with TEST and TRIM at full code; the test bench holds TRIM at +15.
     - Testbench 0 failures; test_response from -0.36% to -0.15% at tt, -0.88% to -0.29% at ss and -0.26% to -0.10% at ff with TRIM at +15 (sign-off run).
   * - R8
     - The CMFB refreshed only on PH1 and PH2 edges, which do not come while RST_N holds the sequencer through the supply ramp, so the first frame kept 75 mV of output common-mode error.
     - medium
     - The sequencer holds RST high while RST_N is low, and the CMFB refresh capacitors sit on VCMO and VBN during RST. The VCMI and VCMO dividers were made stiffer (200 kOhm in all), because their settling after the ramp was the slower part (doc/notes/cmfb-reset-settling.md). Every bench discards frames until the output common mode has settled and prints how many.
     - typical bench prints voc of every frame and frames_discarded.
     - One frame discarded at tt; voc 0.575, 0.589, 0.590, 0.590, 0.590 V (sign-off run). The common mode settles 10 mV below VCMO, which is open.
   * - R9
     - The trim bench needed four whole-channel transients per corner and sample, 88 in all at 2 CPU minutes.
     - medium
     - One transient holds both polarities in successive frames (gain at +55 fF and -55 fF, trim at +20 fF and -20 fF). The channel decks restore ngspice's truncation tolerance (doc/notes/trim-run-time.md).
     - make check prints the CPU time of every run of the sign-off run, and the duration of the run.
     - The sign-off run took 629 s on 8 cores with 55 whole-channel transients: 25 bench runs of power-up and five frames at 70 to 100 CPU seconds each, and 15 trim runs at 176 to 201 CPU seconds for their two transients (make check's CPU report).
   * - C1
     - An offset of the input common-mode amplifier (3 mV on an ff die) becomes a gain error of 0.23% that no row sees, because no capacitor stores it.
     - medium
     - The amplifier is auto-zeroed during RST and PH1 (its input G shorted to its output Y) while S_X holds both X nodes at VCMI, so PH2 returns to the true PH1 level.
     - Row gain_error_mismatch: gain bench with three fixed-seed mismatch samples at ff.
     - Gain error from -0.214% to -0.153% over the three samples at ff, against -0.168% without mismatch (sign-off run).

2 Runs named above
------------------

The runs were made on the design machine with the commands below, from a clean
build (``make build``). ``signoff sim`` prints the figures of one bench and
is not a sign-off. The sign-off run is ``signoff run signoff/linosa.toml``,
which ``make check`` starts.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Run
     - Command
   * - sign-off run
     - ``make check`` in a clean clone, which runs ``signoff run signoff/linosa.toml -j 8``; figures from build/signoff/linosa/spec/values.csv
   * - crossing run (R6)
     - ``signoff sim signoff/linosa.toml ota --corner ff --at vdd=1.08``
   * - sequencer and tcltest cases
     - ``make logic-test`` and ``make tcl-test``

