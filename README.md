# LINOSA

LINOSA is a fully differential capacitance-to-voltage readout channel for the
MEMS accelerometer of a wearable sensor hub, built in IHP SG13G2 on 1.2 V
sg13_lv devices. A folded-cascode OTA of modest gain reaches a gain error below
0.5% with 2.5 pF of parasitic capacitance on each sensor input, because every
output sample is the last of three correlated-double-sampling steps of
oversampling successive approximation (OSA). In each step a calibration
capacitor C_OSA with a hold capacitor C_H absorbs the previous step's 1/(A*beta)
error, on a nested clock phase during which no other switch moves. The channel
excites the sensor with a full-supply step, so its gain is ratiometric,
VDD*dC/C_F, which is 0.25 V per output side at 55 fF (1 g).

The technique follows "Differential Capacitive Readout Circuit using
Oversampling Successive Approximation Technique" (IEEE Transactions on Circuits
and Systems I, 2018), sections II.A and II.B.

## 1 Block diagram

The channel is five analog leaf cells, a SystemVerilog sequencer and a SPICE
top level (spice/linosa.spice). Every net marked +/- is a pair.

```
                 +------------+  X+/-   +-------------+  B+/-   +-----------+  O+/-
  EXC  <---------|  caparray  |----+----|     osa     |-------->|    ota    |---+----> OUTP
  INP  o---------|  C_CM trim |    |    | C_F  C_OSA  |         |  folded   |   |      OUTN
  INN  o---------|  test pair |    |    | C_H  S_C    |<--------|  cascode  |<+ |
                 +------------+    |    +-------------+   O+/-  +-----------+ | |
                       ^           |           ^                      CMC     | |
                       |           |           |                  +--------+  | |
                       |           +-----------|----------------->|  cmfb  |<-+-+
                       |                       |                  | output |
  CLK  o--->+-----------+                      |                  | and X  |
  RST_N o-->| sequencer |----------------------+------------------+--------+-----> VALID
  TEST o--->|   (RTL)   | EXC_EN TRIMP/N TESTP/N   RST PH1 PH1N PH2
  TRIM o--->+-----------+
                          bias: VBP VBPC VBN VBNC to ota and cmfb, VCMI and VCMO
```

## 2 Results

The datasheet (doc/datasheet.md) collects these figures with the pins, the
frame timing, production test, trim and layout.

Every row of the specification is met with the core drawn: ota, cmfb and osa
are laid out in Magic (layout/) and every channel bench simulates their extracted
netlists (capacitance only, each transistor's fingers merged), while bias,
caparray and the phase buffers stay schematics with estimated wire loads
for the routing between cells. The drawn cells pass their own sign-off
(SIGNOFF PASS for signoff/ota.toml, cmfb.toml and osa.toml in the same
`make check`); their figures come from their extracted netlists.

The locked limits now also hold the rows of the plan's section 9 (conversion
on demand and the force-feedback loop), which are not built yet. Their seven
rows fail for want of their benches and stand in signoff/pending, so the
channel's sign-off run ends in SIGNOFF OPEN. In `make check` on a clean clone
of commit 4ec7918 (CI=true, HOME empty) the channel passed 21 of its 28 spec
items, every row of the specification among them, and caught its three planted
faults, and ota, cmfb and osa ended in SIGNOFF PASS. The figures below are
those of the run of commit 354f330, whose circuits are the same; the run of
4ec7918 gave the same figure for every row of the channel in this section.

| cell | size (um) | DRC | LVS | own row | figure (tt, ss, ff) |
|---|---|---|---|---|---|
| ota | 33.0 x 57.9 | clean | match | ota_gain, at least 42 dB (OTA alone, bench-side bias and common-mode loop) | 57.0, 55.7, 58.8 dB |
| cmfb | 96.3 x 119.6 | clean | match | input_cm_phase_margin, at least 45 deg | 87.8, 88.1, 88.6 deg |
| osa | 202.2 x 174.4 | clean | match | sc_offset, within 1.5 fF (5 samples at each corner) | -0.102 to -0.010, -0.058 to 0.070, -0.334 to -0.001 fF |

The table below gives every row of the channel at the three corners (tt:
1.2 V, 27 C; ss: 1.08 V, -40 C, cap wcs; ff: 1.32 V, 85 C, cap bcs), from the
extracted core as described above, in the sign-off run of `make check` in a
clean clone on 2026-12-21 (commit 354f330, `signoff run
signoff/linosa.toml`, which ended in SIGNOFF PASS). signoff marks the
transistor rows "on the schematic" because bias and caparray have no layout.
The model rows come from the real-number model with its parameters from
block runs on the extracted core, and the logic and flow rows from the
sequencer's own benches. Rows with mismatch give the range of their
fixed-seed samples.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| typical_function, gain error (%) | within 0.5 | -0.009 | | | met |
| supply_current (uA), analog cells and phase buffers; the sequencer, which the benches run as RTL, is not included | at most 250 | 129.6 | | | met |
| gain_error (%) | within 0.5 | -0.008 | -0.002 | -0.042 | met |
| gain_error_goal (%), stretch | within 0.1 | -0.008 | -0.002 | -0.042 | met with the bench sensor of datasheet section 4.1 |
| ota_gain (dB) | at least 42 | 57.9 | 57.2 | 58.6 | met |
| phase_margin (deg) | at least 60 | 91.4 | 95.4 | 91.2 | met |
| cm_phase_margin (deg) | at least 45 | 86.3 | 82.3 | 89.0 | met |
| bias_startup (us) | at most 10 | 0.24 | 0.46 | 0.03 | met |
| test_response (%) | within 3 | -0.91 to -0.68 | -0.90 to -0.63 | -0.97 to -0.75 | met |
| trim_residual (fF) | within 1.5 | -0.82 to 0.78 | -0.86 to 0.78 | -0.74 to 0.53 | met |
| pretrim_offset (fF), reported | none | -0.57 to 0.03 | -0.44 to 0.11 | -0.75 to 0.00 | measured |
| noise (aF), at 85 C | at most 300 | 222.4 | 251.5 | 199.7 | met |
| logic_bench, logic_reset | 0 | 0, 0 | | | met |
| model_gain (%) | within 0.3 | -0.003 | +0.029 | -0.055 | met |
| nonlinearity (% FS), stretch, on the model | at most 0.2 | 0.0008 | 0.0003 | 0.0062 | met |
| flow_setup_slack, flow_hold_slack (ns), flow_violations | at least 0, 0 | 29.49, 0.0996, 0 | | | met |

The project's own rows hold the review cases in the same run: the gain error
is -0.063% and +0.158% with the sensor's rest capacitance at 990 fF and 810 fF
(tt), -0.024% at TRIM code +15 against a -24 fF imbalance (tt), -0.174% to
+0.105% over three mismatch samples at ss, and -0.330% at the crossing of ff,
85 C and 1.08 V. The bench sensor's charge agrees with an ideal 955 fF
capacitor (row bench_sensor).

At tt the typical run gives OUTP - OUTN = +0.4971 V at +1 g, +0.0001 V at
0 g and -0.4968 V at -1 g, with C_F = 265.6 fF from the extracted units and
wiring between F and X. The plots in doc/plots/ show the typical run and
the three OSA steps on the extracted core, the gain error and the noise
terms at each corner, the model's output over +/-1 g and the three drawn
cells (doc/plots/README.md names the run of each).

![typical run](doc/plots/typical.png)

The sequencer goes through the kit's stock OpenROAD-flow-scripts (platform
ihp-sg13g2, sg13g2_stdcell) by flow/run.sh. The routed design is then timed
by flow/measure.tcl with parasitics extracted by OpenRCX, a 5% derate and
one Liberty corner loaded at a time. The table below gives the figures of
bench flow in the sign-off run of commit 354f330, where the flow took 1.84
minutes. `make logic` in a clean clone of commit 26dd80a with an empty HOME
and two threads gave the same figures and the same routed database in 3.4
minutes, on a machine that other simulations shared.

| figure | value |
|---|---|
| setup slack, slow corner (1.08 V, 125 C) | 29.49 ns |
| hold slack, fast corner (1.32 V, -40 C) | 0.0996 ns |
| routing and antenna violations | 0 |
| cells, fillers excluded | 264 |
| cell area | 3924.5 um2 (46% of the core) |
| flow run time | 1.84 min (3.4 min in the make logic run) |

The setup slack is large because half of the 62.5 ns period is given to the
outside at every port. The hold slack sits at the flow's 0.1 ns repair
margin. 27 of the cells are delay cells that the flow added for hold, most
of them on the input paths, whose minimum delay is zero.

Two figures of the plan are missed after recorded attempts and stay in
signoff/pending with their best values. The X common mode at the sampling
edge is -0.23, -0.87 and +0.68 mV at tt, ss and ff against 0.5 mV (extracted
core, same run); every gain row is met with it (doc/notes/cmfb-input-loop-charge.md).
The output stack of the OTA cannot keep 50 mV above saturation at 0.31 V per
side, which the arithmetic in doc/notes/ota-swing-margin.md shows no bias
can reach. The output common mode settles 22 mV below VCMO at tt (0.578 V
against 0.600 V), which no row bounds.

The real-number model (model/linosa_model.sv) solves the charge balance of
X, B, the output and C_H's free plate in every switch configuration of the
sequencer's phases, with an OTA of finite and falling gain, first-order
settling, the S_C step and the input common-mode error (doc/datasheet.md,
section 7). The model bench takes its parameters at each corner from block
runs of the OTA bench, the loop-gain bench and the pedestal bench on the
extracted core and from the capacitors in the netlist, and then runs the
model and the whole channel at +55 fF and -55 fF. The model's gain error is
-0.011%, +0.027% and -0.097% at tt, ss and ff against -0.008%, -0.002% and
-0.042% on the transistors. The planted fault exc_pullup_long, an EXC pad
pull-up drawn 10 um long, moves row model_gain to 0.53% at ss, because the
model takes the plates as ideal steps.

The four sign-off runs together took 1246 s on 8 cores in that run, against
the 30 minutes aimed at (1158 s in the run of commit 036d5fd, before the
model, the flow and the third and fourth planted faults). The channel's spec
group took 926 s and its three faults 200 s. One whole-channel transient
(power-up and four frames) took 101 CPU seconds in the typical run at tt,
66 to 100 CPU seconds across the gain and test runs and 65 to 73 in the
model bench, with eight simulations sharing the machine. The two transients
of a trim run took 140 to 208 (nine frames) and 82 to 126 CPU seconds (five
frames). The spec group runs 59 whole-channel transients, and the fault on
row model_gain three more. make check prints both budgets. The bench clock
comes through a bridge with 1 ns edges instead of a pulse source, whose
breakpoints cost a dozen time points at every edge
(doc/notes/channel-numerics.md).

## 3 Use

Two commands do the set-up and the main job. `make typical` netlists the
schematics, compiles the sequencer and runs the whole channel at tt, 1.2 V and
27 C: power-up from a VDD ramp, then the bench sensor (900 fF rest capacitance
and 2.5 pF of parasitic capacitance per side, 55 fF/g) at +1 g, 0 g and -1 g from
a 16 MHz clock, one output sample every 4 us (250 kS/s). `make check` is the
test command: it builds everything from source (netlists, the sequencer and the
drawn cells' layouts), runs the tcltest cases and the sequencer testbench, runs
`signoff run` on every configuration in signoff/ (the drawn ota, cmfb and osa,
then the channel), and prints the pending list, the duration and CPU seconds
of each configuration's run and the CPU seconds of each simulation of the
channel's run, with their budgets. .ci/run then prints its own CPU seconds,
make check and the installs together, against 3 CPU hours.

The other commands are listed in the table below.

| command | what it does |
|---|---|
| `make sim BENCH=gain CORNER=ss VDD=1.08 TEMP=-40` | one bench at one corner (VDD and TEMP are optional) |
| `make test STEPS=1`, `make test STEPS=3` | production test mode at tt: test pair at alternating polarity, one or three steps; with both records it prints the loop gain that the tester infers and the OTA gain, with beta from the die's capacitors in the run's netlist |
| `make trim` | the tester's trim procedure at tt and 27 C: trim step measured on the die, 5-bit code, residual |
| `make netlists` | netlists from cells/*.sch |
| `make logic-test`, `make tcl-test` | sequencer testbench around the real-number model in Icarus (about 12 s); tcltest cases of the measurement code and the model |
| `make plots` | the plots of doc/plots/ from fresh typical, gain and noise runs and the extracted layouts (needs gnuplot and KLayout's Python module) |
| `make model-plot MODEL_SWEEP=FILE` | the model's output against acceleration from the model bench's sweep file (needs gnuplot) |
| `make layout` | the drawn cells from their Magic scripts (layout/*.tcl) into build/layout |
| `make pex` | the extracted netlists of the drawn cells in build/extracted, through `signoff extract`, and the size of each cell |
| `make crossings` | each block's shortest bench at the crossings of the ranges (crossings/crossings.toml, outside CI; doc/notes/crossings.md) |
| `make logic` | sequencer testbench, then the flow and its figures |
| `make flow` | the flow alone, into build/flow |
| `make model` | the model bench at one corner (CORNER, VDD and TEMP as for `make sim`): block runs, the real-number model and the whole channel on the extracted core, with the figures of rows model_gain and nonlinearity |

## 4 Tools

LINOSA needs the tools below, as they are installed on the design machine.
.ci/run installs the Debian packages it uses (make, patch, Tcl, GNU time and
PyYAML) when they are
missing, and fails when one of the others is missing.

| tool | use |
|---|---|
| `signoff` | the project's sign-off command; only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is on signoff/pending |
| ngspice 45 with d_cosim and ivlng | every bench; the sequencer runs in Icarus inside the transistor runs |
| xschem | netlists of the leaf cells |
| Magic 8.3, Netgen and KLayout | layout of the drawn cells, their extraction, LVS and DRC (run by `signoff`) |
| Icarus Verilog 13 | sequencer testbench, real-number model and co-simulation |
| Tcl 8.6 with tcltest | measurement code and its tests |
| gnuplot, KLayout's Python module | the plots only; not used by CI |
| OpenROAD-flow-scripts in FLOW_HOME (platform ihp-sg13g2), with OpenROAD and Yosys | the sequencer's flow to a routed design, and its timing |
| IHP SG13G2 PDK under PDK_ROOT | devices, models and standard cells |

## 5 Files

The repository holds sources only. Netlists, runs and reports go to build/.

| folder | contents |
|---|---|
| cells/ | xschem schematics of bias, ota, cmfb, osa and caparray, the sources of the leaf cells |
| layout/ | one Magic script for each drawn cell (ota, cmfb, osa) |
| spice/ | top level and estimated wire loads |
| rtl/, tb/ | sequencer and its Icarus testbench |
| model/ | real-number SystemVerilog model of the channel and its frame runner |
| flow/ | the sequencer's flow settings, constraints, run script and measurement |
| benches/ | ngspice decks, one for each row and the block benches |
| tcl/ | measurement code (package linosa), the trim and model benches and the bench post-processing |
| signoff/ | sign-off configurations of the channel and of each drawn cell, the locked limits and the pending list |
| crossings/ | configuration of the crossing runs |
| tests/ | tcltest cases, their inputs and the planted faults |
| doc/ | datasheet, design review table, design notes and plots |
