LINOSA design review
====================

1 Findings
----------

The plan of LINOSA was reviewed before any circuit existed, and a second
review of the plan followed. The first channel was then read and simulated
against the plan, which gave the repairs F1 to F8. Each finding below was
worked out from a concrete case, and each is covered in this repository by a
row, a test or a run. The table gives the failing case, its severity, the fix,
what covers it and its result so far. Each figure names the run that made it
and says whether it comes from the schematic (transistor netlists from
xschem, with estimated wire loads) or from the extracted core (ota, cmfb and
osa drawn and extracted, bias and caparray as schematics).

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
     - Rest capacitance +0.158% (810 fF) and -0.063% (990 fF), full trim -0.024%, all at tt; cm_in_pm_deg 88.2, 88.4 and 89.0 deg and input loop gain 31.3, 32.3 and 27.9 dB at tt, ss, ff (extracted core, sign-off run). The X common-mode error that the loop leaves is under F5.
   * - R2
     - An ideal gain taken from the nominal 264 fF makes a perfect channel read -8.9% at ss and +10.9% at ff, because the sensor is not cap_cmim.
     - high
     - The reference takes C_F from the drawn units in the netlist with the corner's cap_cmim model (area term, 40 aF/um of perimeter, temperature coefficients) and prints it as c_f_ff.
     - linosa::gain::cf_ff and its tcltest cases (tests/tcl/gain.test); gain and typical benches print c_f_ff, and the model bench takes the same C_F for the model and prints it as cf_ff.
     - c_f_ff 265.6 fF at tt, 291.4 fF at ss, 239.8 fF at ff, units and F-to-X wiring of the extracted osa (sign-off run), and the same in the model bench. The tcltest cases pass.
   * - R3
     - A 3.2 fF trim unit gives 1.45 fF steps and 21.8 fF of range at cap bcs, so a code computed with the nominal 1.6 fF step leaves 2.2 fF at ss.
     - high
     - Trim runs on the die's own process, capacitor and mismatch models at 27 C and 1.2 V, and the trim bench measures the step on the die from codes 0 and 8 of each sign in successive frames.
     - Trim bench (rows trim_residual and pretrim_offset, five mismatch samples at tt, ss and ff); tcltest cases of the code search with steps of 1.45 fF and 1.75 fF (tests/tcl/trim.test, trimbench.test).
     - trim_residual from -0.82 to 0.78 fF at tt, -0.86 to 0.78 fF at ss and -0.74 to 0.53 fF at ff over five samples each; step 1.60 fF at tt (extracted core, sign-off run). The tcltest cases pass.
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
     - a0_db 57.9, 57.2, 58.6 dB at tt, ss, ff (extracted core, sign-off run); a_swing_db 48.5, 47.8 and 49.8 dB, and 31.4 dB at ff, 1.08 V, 85 C (schematic, crossings run). The margin at 0.31 V per side is covered under F4; the gain error at that crossing is -0.330% (row gain_error_fast_hot_low, sign-off run).
   * - R7
     - In test mode the trim drives still followed EXC_EN, so a die trimmed to code 15 put 68 fF into one test frame.
     - medium
     - TEST gates the trim drives, so test mode is untrimmed.
     - Sequencer testbench case with TEST and TRIM at full code; the test bench holds TRIM at +15.
     - Testbench 0 failures; test_response from -0.91% to -0.68% at tt, -0.90% to -0.63% at ss and -0.97% to -0.75% at ff with TRIM at +15 (extracted core, sign-off run).
   * - R8
     - The CMFB refreshed only on PH1 and PH2 edges, which do not come while RST_N holds the sequencer through the supply ramp, so the first frame kept 75 mV of output common-mode error.
     - medium
     - The sequencer holds RST high while RST_N is low, and the CMFB refresh capacitors sit on VCMO and VBN during RST. The VCMI and VCMO dividers were made stiffer (200 kOhm in all, then 100 kOhm), because their settling after the ramp was the slower part (doc/notes/cmfb-reset-settling.md, doc/notes/bias-divider-settling.md). Every bench discards frames until the output common mode has settled and prints how many.
     - typical bench prints voc of every frame and frames_discarded.
     - During RST the refresh capacitors now sit on the outputs (F8). One frame discarded in every channel run; voc 0.573, 0.578, 0.578, 0.578 V at tt (typical bench, extracted core, sign-off run). The common mode settles 22 mV below VCMO, which no row bounds.
   * - R9
     - The trim bench needed four whole-channel transients per corner and sample, 88 in all at 2 CPU minutes.
     - medium
     - One transient holds both polarities in successive frames (gain at +55 fF and -55 fF, trim at +20 fF and -20 fF). The channel decks restore ngspice's truncation tolerance (doc/notes/trim-run-time.md).
     - make check prints the CPU time of every run of the sign-off run, and the duration of the run.
     - The channel transients run four frames, and the bench clock comes through a bridge with 1 ns edges, whose edges set no breakpoints (doc/notes/channel-numerics.md). In the sign-off run the typical transient took 101 CPU seconds, the gain and test transients 66 to 100, the model bench's channel transients 65 to 73, and the 15 trim runs 140 to 208 CPU seconds for the die transient (nine frames) and 82 to 126 for the one at the corner (five frames), with eight simulations sharing the machine. The spec group runs 59 whole-channel transients and the fault on row model_gain three more. The four sign-off runs together took 1246 s on 8 cores (make check's reports), 926 s of it in the channel's spec group and 200 s in its three faults.
   * - C1
     - An offset of the input common-mode amplifier (3 mV on an ff die) becomes a gain error of 0.23% that no row sees, because no capacitor stores it.
     - medium
     - The amplifier is auto-zeroed during RST and PH1 (its input G shorted to its output Y) while S_X holds both X nodes at VCMI, so PH2 returns to the true PH1 level.
     - Row gain_error_mismatch: gain bench with three fixed-seed mismatch samples, now at ss, where the gain error is largest.
     - Gain error from -0.174% to +0.105% over the three samples at ss against -0.002% without mismatch, with X common-mode errors of -0.36 to -0.55 mV (extracted core, sign-off run).
   * - F1
     - The schematics were written by generator scripts and checked against them in make check, so a sheet edited as a source failed CI and ``make schematics`` undid the edit.
     - high
     - The generators, their make targets and the generator banners were removed. The sheets are the sources, and the planted circuit fault patches a sheet (cells/bias.sch).
     - make check on a clean clone; the planted circuit fault bias_cascode_replica patches cells/bias.sch in the sign-off run (the OTA is drawn, so a patch of its sheet would only break LVS).
     - See P2.
   * - F2
     - The bench sensor's dC part was a 10 fF capacitor driven by V(EXC)·dC/10 fF, which carries dC·V(EXC) - 10 fF·V(X), so a movement of X never reached the gain.
     - high
     - The source is V(X) + (V(EXC) - V(X))·dC/10 fF (benches/sensor.inc), which carries dC·(V(EXC) - V(X)) at every instant (doc/notes/bench-sensor-charge.md).
     - Row bench_sensor: one frame against an ideal 955 fF capacitor with X moving; the rest-capacitance, full-trim and mismatch rows rerun with it.
     - dc_charge_error_pct 0.000 against +1.01 with the old source. With the new sensor the first run at ss showed the X common-mode error that the old one hid (F5).
   * - F3
     - The last PH2 ended unsettled at every corner, which was the whole gain error: -0.565% at ss with 1 pF of C_H and 562 ns of PH2.
     - high
     - C_H of 0.5 pF, PH2 of 750 ns (step + 7 to 18), and a reference current that holds at ss (doc/notes/gain-ss-error.md).
     - Row gain_error at tt, ss and ff; the gain bench prints settle_step_mv, the movement of the output over the last 100 ns of PH2.
     - Extracted core: -0.008%, -0.002%, -0.042% at tt, ss, ff (sign-off run). The output moves 0.31, 0.40 and 0.27 mV in the last 100 ns of PH2 (0.04% to 0.1% of the output); with a PH2 time constant under 90 ns the residue left at the sampling edge is about half of that, 0.048% at ss.
   * - F4
     - The OTA's folding sources and sinks sat 4.6 mV and 10.4 mV above saturation at ss at rest, and the NMOS cascodes were in triode at ff at 0.25 V per side.
     - medium
     - VBPC and VBNC come from replica stacks in bias that track the corner (doc/notes/ota-swing-margin.md).
     - ota_margin bench at tt, ss, ff and the crossings (doc/notes/crossings.md).
     - The NMOS cascodes are 24u in four fingers and the replica follows their current density. Every output-stack device is 55 mV or more above saturation at rest at tt, ss and the 1.08 V, 85 C crossing, and 81 mV at ff (schematic, doc/notes/ota-swing-margin.md). At 0.31 V per side the margin is -29, -23 and -40 mV at tt, ss, ff and -115 mV at ff, 1.08 V, 85 C, which the arithmetic in the note shows no bias can reach; a_swing_db stays 47.7 dB or more at the three corners.
   * - F5
     - The input common-mode amplifier was in triode at both extremes (MA1 at ss, MA2 at ff), so the X common mode moved 1.3 mV in the last PH2 at ss, more for one sign of common-mode charge than the other.
     - medium
     - VPC follows a replica of MA1 through a follower, and the PMOS cascode is wider (doc/notes/cmfb-input-loop-bias.md). Then larger sensing units, C_IC at its 0.5 pF limit, a lower VNC and a wider auto-zero switch (doc/notes/cmfb-input-loop-charge.md).
     - pm bench (input loop gain and margin); cmloop bench with 60 fC steps; gain bench prints xcm_error_mv at the sampling edge.
     - X common-mode error at the sampling edge -0.23 mV at tt, -0.87 mV at ss and +0.68 mV at ff (extracted core, sign-off run), from -0.22, -2.04 and +0.93 mV before the last change, and +1.59 mV at ff, 1.08 V, 85 C with the sensor at 990 fF, where the gain error is -0.441% (doc/notes/crossings.md). The 0.5 mV of the plan is missed at ss and ff after four recorded attempts and stays in signoff/pending; every gain row is met.
   * - F6
     - The noise bench integrated from 200 kHz, where the CDS weight 4·sin²(πfT) is still 0.88, so the figure was set by the cut.
     - medium
     - Each spectrum is weighted by the CDS and OSA transfer from 1 kHz, and the OTA's noise in the C_OSA sample and the PH2 output is combined device by device (doc/notes/noise-cds-weighting.md).
     - Row noise at 85 C at tt, ss, ff.
     - 222.4, 251.5 and 199.7 aF at tt, ss, ff on the extracted core (sign-off run, with the C_X of F10). At the ff, 1.08 V, 85 C crossing the operating point failed until the bench's charge nodes were moved off 0 V; it now gives 241.5 aF (doc/notes/crossings.md).
   * - F7
     - benches/channel.inc set reltol 1e-3 and xtrtol 30, four times looser than ngspice's trtol of 7, and its comment said the opposite.
     - medium
     - The loose settings sit behind the parameter loose with a true comment, and loose=0 runs the configuration's settings. They are reltol 1e-3 and ngspice's own trtol of 7, since the bench clock no longer sets breakpoints (doc/notes/channel-numerics.md).
     - Hand reruns of the gain bench at loose=0 at tt, ss, ff.
     - With the pulse clock and xtrtol 30, differences of -0.004%, +0.032% and +0.016% at tt, ss, ff. The bench clock now comes through a bridge with 1 ns edges, which frees enough CPU time to keep ngspice's trtol of 7, and the differences are +0.002%, +0.005% and +0.001% (schematic of bias and caparray, extracted core; doc/notes/channel-numerics.md).
   * - F8
     - In one-step mode the output common mode was still moving 1.5 mV a frame after four frames.
     - medium
     - The CMFB refresh capacitors sit on the outputs during RST as well as PH2 (doc/notes/cmfb-refresh-in-reset.md), and the test bench runs the same frames in both modes.
     - Test bench with single_step 1 at tt.
     - Two frames discarded, the output common mode within 0.7 mV from the third frame on (schematic). The test bench now runs four frames in both modes, and the test_response row at tt, ss and ff (extracted core) uses the same selection.
   * - F9
     - The production-test report divided the inferred loop gain by the plan's constant β = 0.044, so the OTA gain that it gave did not follow the die's capacitors and read 55.4 dB at tt where they give 55.1 dB.
     - low
     - The report takes β from the die's netlist at its capacitor corner (linosa::model::capacitors and linosa::model::beta), with the capacitors that the real-number model uses.
     - tcltest cases of the feedback factor and of the report (tests/tcl/model.test, tests/tcl/trimbench.test); ``make test STEPS=1`` and ``make test STEPS=3``.
     - β = 0.0456 and an OTA gain of 55.1 dB at tt on the extracted core (make test on commit 48c6c3f); the tcltest cases pass.
   * - F10
     - The noise bench counted the input loop's four sensing units at the 5.36 um unit and C_IC at 17.8 um, so its C_X was 144 fF (2%) below the drawn cmfb, which moved the kT·C_X term and the charge referral.
     - low
     - The bench's reference capacitors follow the cmfb sheet (7 um sensing units, 18.2 um C_IC).
     - Row noise at 85 C at tt, ss and ff.
     - 222.4, 251.5 and 199.7 aF at tt, ss, ff on the extracted core (sign-off run), against 220.5, 249.3 and 198.1 aF with the old C_X (sign-off run of commit 036d5fd).
   * - F11
     - The first real-number model gave -3.2% of gain error at 57 dB, the error of one step, because its settling loop read the phase inputs after the edge and took the PH2 equations at the fall of PH1N.
     - medium
     - The model keeps the loop that settles as its own state (doc/notes/model-loop-state.md).
     - tcltest cases of the model: the first step alone leaves -1/(1 + A·β) at 30 dB, and three steps less than its square (tests/tcl/model.test); row model_gain at tt, ss and ff.
     - The tcltest cases pass. Row model_gain gives -0.003%, +0.029% and -0.055% at tt, ss, ff (sign-off run, model against the extracted core).
   * - F12
     - Documents omitted the bench sensor's wiring and output load behind the gain figures, and the sequencer's current.
     - medium
     - Datasheet states them; outputs at most 0.5 pF.
     - Gain deck hand runs (datasheet, 4.1).
     - -0.649% with 2 pF at fast_hot_low (extracted core).
   * - P1
     - A 12-cycle PH2 that only kept one PH1 cycle on each side of PH1N allowed PH1N in step + 1, where excitation falls while C_OSA charges.
     - medium
     - The split is PH1 in step + 0 to 5, PH1N in step + 2 to 4, gaps in step + 6 and 19, PH2 in step + 7 to 18.
     - Sequencer testbench: edge-by-edge checks of the order rules apart from the frame table, and that nothing but PH1N moves on a PH1N edge.
     - 0 failures. Splits that break a rule (PH1N in step + 1, PH2 without a gap, PH1N to step + 5, late excitation) each fail it.
   * - P2
     - Sheets as sources with the generator check still in make check would fail CI on the first edit.
     - high
     - The generator check and targets went with the generators (F1).
     - make check on a clean clone after the sheets were edited (cells/osa.sch lost two C_H units, cells/ota.sch, bias.sch and cmfb.sch were redesigned).
     - CI run of this change.
   * - P3
     - PH2 was sized for the differential loop alone, and the X common mode was 1.2 mV off at the end of it at ss.
     - medium
     - PH2 of 750 ns and the input-loop repair of F5; the gain bench prints the X common-mode error.
     - Gain bench figure xcm_error_mv at tt, ss, ff.
     - See F5: -0.23 mV at tt, -0.87 mV at ss and +0.68 mV at ff on the extracted core (sign-off run); in signoff/pending.
   * - P4
     - With C_F from the drawn units alone, wiring between F and X in the drawn osa reads as gain error.
     - medium
     - The reference takes C_F as every cap_cmim unit and every extracted capacitor between F and X, averaged over both sides (linosa::gain::cf_mean_ff).
     - tcltest cases of the net-based C_F (tests/tcl/gain.test); the gain bench on the extracted osa prints c_f_ff.
     - 265.59 fF at tt on the extracted osa against 263.71 fF of units (sign-off run); the redrawn osa has 1.875 fF of own-side F-to-X wiring on each side (doc/notes/osa-clock-coupling.md).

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
     - ``make check`` in a clean clone of commit 354f330 on 2026-12-21, which runs ``signoff run signoff/linosa.toml -j 8`` and ended in SIGNOFF PASS; figures from build/signoff/linosa/spec/values.csv and each run's log
   * - crossing run (R6)
     - ``signoff sim signoff/linosa.toml ota --corner ff --at vdd=1.08``
   * - crossings run
     - ``make crossings`` (``signoff run crossings/crossings.toml``), every cell from its schematic; doc/notes/crossings.md
   * - numerics runs (F7)
     - the gain bench's run.sp of each corner rerun by hand with ``.param loose=0``; doc/notes/channel-numerics.md
   * - sequencer and tcltest cases
     - ``make logic-test`` and ``make tcl-test``
   * - test runs (F9)
     - ``make test STEPS=1`` and ``make test STEPS=3`` at tt on commit 48c6c3f

