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

The table below gives every row of the specification with its figure at the
three corners of the sign-off run (tt: 1.2 V, 27 C; ss: 1.08 V, -40 C, cap
wcs; ff: 1.32 V, 85 C, cap bcs). Every figure comes from the schematic
(transistor netlists from xschem with estimated wire loads and the kit's
device models, no layout), from the sign-off run `signoff run
signoff/linosa.toml` that `make check` started on 2026-12-20. Rows with
mismatch give the range of their five fixed-seed samples.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| typical_function, gain error (%) | within 0.5 | -0.186 | | | met |
| supply_current (uA) | at most 250 | 116.2 | | | met |
| gain_error (%) | within 0.5 | -0.187 | -0.565 | -0.168 | missed at ss |
| gain_error_goal (%), stretch | within 0.1 | -0.187 | -0.565 | -0.168 | missed |
| ota_gain (dB) | at least 42 | 57.1 | 56.0 | 57.2 | met |
| phase_margin (deg) | at least 60 | 91.5 | 93.6 | 91.6 | met |
| cm_phase_margin (deg) | at least 45 | 88.6 | 82.6 | 91.0 | met |
| bias_startup (us) | at most 10 | 0.24 | 0.45 | 0.04 | met |
| test_response (%) | within 3 | -0.36 to -0.15 | -0.88 to -0.29 | -0.26 to -0.10 | met |
| trim_residual (fF) | within 1.5 | -0.65 to 0.78 | -0.78 to 0.94 | -0.90 to 0.68 | met |
| pretrim_offset (fF), reported | none | -0.67 to 0.05 | -0.68 to 0.00 | -0.71 to 0.17 | measured |
| noise (aF), at 85 C | at most 300 | 221 | 251 | 198 | met |
| logic_bench, logic_reset | 0 | 0, 0 | | | met |
| model_gain, nonlinearity | within 0.3, 0.2 | | | | model not built |
| flow_setup_slack, flow_hold_slack, flow_violations | 0 | | | | flow not built |

At tt the typical run gives OUTP - OUTN = +0.4996 V at +1 g and -0.4996 V at
-1 g, 0.25 V per side, with C_F = 263.7 fF from its drawn units. At ss the gain
error comes from PH2 settling, not from the OTA's gain: with 1 pF of C_H the
output settles to about 3.8 time constants, so 0.55% of the last step is left
(doc/notes/gain-ss-error.md). The plot of the three steps at tt shows the last
step still settling at the end of PH2 as well. The project's own rows
hold the review cases: the gain error is -0.197% to -0.187% with the sensor's
rest capacitance at 810 fF and 990 fF, -0.186% at TRIM code +15 against a
-24 fF imbalance, and -0.214% to -0.153% with three mismatch samples at ff,
all from the same sign-off run. The plots in doc/plots/ show the typical run and the error of
the three OSA steps.

![typical run](doc/plots/typical.png)

The sign-off run took 629 s on 8 cores. One whole-channel transient, the
typical bench with power-up and five frames, took 75 CPU seconds.


## 3 Use

Two commands do the set-up and the main job. `make typical` netlists the
schematics, compiles the sequencer and runs the whole channel at tt, 1.2 V and
27 C: power-up from a VDD ramp, then the bench sensor (900 fF rest capacitance
and 2.5 pF of parasitic capacitance per side, 55 fF/g) at +1 g, 0 g and -1 g from
a 16 MHz clock, one output sample every 4 us (250 kS/s). `make check` is the
test command: it builds everything from source (netlists, the sequencer and the
drawn cells' layouts), runs the tcltest cases and the sequencer testbench, runs
`signoff run` on every configuration in signoff/ (the drawn ota, cmfb and osa,
then the channel), and prints the pending list, the duration of each run and
the CPU seconds of each simulation of the channel's run.

The other commands are listed in the table below.

| command | what it does |
|---|---|
| `make sim BENCH=gain CORNER=ss VDD=1.08 TEMP=-40` | one bench at one corner (VDD and TEMP are optional) |
| `make test STEPS=1`, `make test STEPS=3` | production test mode at tt: test pair at alternating polarity, one or three steps; with both records it prints the loop gain that the tester infers |
| `make trim` | the tester's trim procedure at tt and 27 C: trim step measured on the die, 5-bit code, residual |
| `make netlists` | netlists from cells/*.sch |
| `make logic-test`, `make tcl-test` | sequencer testbench in Icarus; tcltest cases of the measurement code |
| `make plots` | the plots of doc/plots/ from a fresh typical run (needs gnuplot) |
| `make layout` | the drawn cells from their Magic scripts (layout/*.tcl) into build/layout |
| `make pex` | the extracted netlists of the drawn cells in build/extracted, through `signoff extract` |
| `make crossings` | each block's shortest bench at the crossings of the ranges (crossings/crossings.toml, outside CI; doc/notes/crossings.md) |
| `make model`, `make logic` | parts not built yet; each stops with a message |

## 4 Tools

LINOSA needs the tools below, as they are installed on the design machine.
.ci/run installs the Debian packages it uses (make, patch, Tcl) when they are
missing, and fails when one of the others is missing.

| tool | use |
|---|---|
| `signoff` | the project's sign-off command; only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is on signoff/pending |
| ngspice 45 with d_cosim and ivlng | every bench; the sequencer runs in Icarus inside the transistor runs |
| xschem | netlists of the leaf cells |
| Magic 8.3, Netgen and KLayout | layout of the drawn cells, their extraction, LVS and DRC (run by `signoff`) |
| Icarus Verilog 13 | sequencer testbench and co-simulation |
| Tcl 8.6 with tcltest | measurement code and its tests |
| gnuplot, KLayout's Python module | the plots only; not used by CI |
| IHP SG13G2 PDK under PDK_ROOT | devices, models and standard cells |

## 5 Files

The repository holds sources only. Netlists, runs and reports go to build/.

| folder | contents |
|---|---|
| cells/ | xschem schematics of bias, ota, cmfb, osa and caparray, the sources of the leaf cells |
| layout/ | one Magic script for each drawn cell (ota, cmfb, osa) |
| spice/ | top level and estimated wire loads |
| rtl/, tb/ | sequencer and its Icarus testbench |
| benches/ | ngspice decks, one for each row and the block benches |
| tcl/ | measurement code (package linosa), the trim bench and the bench post-processing |
| signoff/ | sign-off configurations of the channel and of each drawn cell, the locked limits and the pending list |
| crossings/ | configuration of the crossing runs |
| tests/ | tcltest cases, their inputs and the planted faults |
| doc/ | design review table, design notes and plots |
