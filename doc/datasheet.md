# LINOSA capacitance-to-voltage readout channel

## 1 Description

LINOSA is a fully differential capacitance-to-voltage readout channel for the
MEMS accelerometer of a wearable sensor hub. It is one channel in IHP SG13G2
on 1.2 V sg13_lv devices, with a single supply of 1.08 V to 1.32 V from -40 C
to 85 C. A 16 MHz clock gives a frame of 64 cycles, and every frame ends in
one differential output sample, so the channel delivers 250 kS/s.

The channel excites the proof mass with a full-supply step and integrates the
charge of each electrode on a feedback capacitor C_F, so its gain is
ratiometric. Each output side moves by VDD·ΔC/C_F, which is 0.25 V at 55 fF
(1 g) with the 264 fF of C_F. A folded-cascode OTA of modest gain reaches a
gain error well below 0.5% with 2.5 pF of parasitic capacitance on each sensor
input, because every output sample is the last of three correlated
double-sampling steps of oversampling successive approximation (OSA). In each
step a calibration capacitor C_OSA with a hold capacitor C_H stores the
previous step's 1/(Aβ) error and cancels it in the next transfer, so the error
falls by ε = 1/(1 + Aβ) in every step. The C_OSA switch closes on a nested
phase during which no other switch moves. The technique follows "Differential
Capacitive Readout Circuit using Oversampling Successive Approximation
Technique" (IEEE Transactions on Circuits and Systems I, 2018), sections II.A
and II.B.

An input common-mode loop holds the mean of the two summing nodes at its reset
level during the transfer, so that common-mode charge from the sensor's rest
capacitance or a one-sided trim code does not reach the gain. A capacitive
trim array cancels a sensor imbalance of up to ±20 fF, and a test capacitor
pair lets a tester read the loop gain and C_T/C_F without moving the sensor.

The channel contains five analog leaf cells, a SystemVerilog sequencer and a
SPICE top level, as the block diagram below shows. The OTA, the CMFB and the
OSA network are drawn in Magic. Every net marked +/- is a pair.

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

## 2 Pins

The pins of the channel are listed in the table below. Digital pins swing
between VSS and VDD.

| pin | direction | description |
|---|---|---|
| VDD | supply | 1.08 V to 1.32 V |
| VSS | supply | ground |
| CLK | input | 16 MHz clock, one frame every 64 rising edges |
| RST_N | input | active-low reset, which holds RST high and restarts the frame |
| TEST | input | production test mode, see section 5.1 |
| SINGLE_STEP | input | runs only the third OSA step of each frame, for the one-step test result |
| TRIM[4:0] | input | trim code in sign and magnitude, TRIM[4] selects the side |
| EXC | output | excitation of the proof mass, a step from VSS to VDD in every transfer phase |
| INP, INN | analog input | sensor electrodes, the summing nodes X+ and X- |
| OUTP, OUTN | analog output | differential output, valid at the falling edge of VALID; at most 0.5 pF on each pin |
| VALID | output | high in cycle 62 of every frame |

The frame counter starts two rising edges of CLK after RST_N rises.
TEST, SINGLE_STEP and TRIM are registered at the clock edge that starts cycle
0, so a change acts from the next frame on and a whole frame runs on one
setting. The first output after a change of these pins must be discarded.

## 3 Frame timing

The sequencer runs the frame below on the rising edge of CLK. One cycle is
62.5 ns. The three OSA steps k = 0, 1 and 2 start at cycles 4, 24 and 44
(step = 4 + 20k). The table gives the phases of one frame as the sequencer
generates them.

| cycles | RST | PH1 | PH1N | PH2 | EXC_EN | action |
|---|---|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 0 | 0 | gap, pins registered |
| 1 to 3 | 1 | 0 | 0 | 0 | 0 | every plate to its reference, outputs shorted, CMFB refreshed |
| step + 0 | 0 | 1 | 0 | 0 | 1 (0 in step 0) | X to VCMI, C_F reset |
| step + 1 | 0 | 1 | 0 | 0 | 0 | excitation falls while X is held |
| step + 2 to 4 | 0 | 1 | 1 | 0 | 0 | C_H closes the loop, C_OSA charges |
| step + 5 | 0 | 1 | 0 | 0 | 0 | S_C opens before anything else moves |
| step + 6 | 0 | 0 | 0 | 0 | 0 | gap |
| step + 7 to 18 | 0 | 0 | 0 | 1 | 1 | excitation and C_F together, transfer of 750 ns |
| step + 19 | 0 | 0 | 0 | 0 | 1 | gap in steps 0 and 1, PH2 stays high in step 2 (cycle 63) |

VALID is high in cycle 62, and the output is sampled at the clock edge that
ends it. Nothing switches at that edge, because PH2 of the third step lasts
until the end of cycle 63.

The order within a step is fixed by the following rules, which the
sequencer's testbench checks edge by edge:

- PH1 rises first, and the excitation falls one cycle later while X is held.
- PH1N rises no earlier than step + 2, so no plate moves while C_OSA charges,
  and at least one cycle of PH1 follows it.
- Nothing but PH1N moves on a PH1N edge.
- One gap cycle separates PH1 from PH2, and the excitation rises with PH2.
- One gap cycle follows PH2 in steps 0 and 1.

With SINGLE_STEP the switches stay in reset (RST high) through cycles 4 to 43,
and the third step starts with the excitation low as step 0 does. In test
mode EXC_EN drives the test pair (TESTP and TESTN) instead of the sensor and
C_CM, with the polarity alternating from frame to frame, and the trim drives
stay low. In normal mode the trim drives follow EXC_EN on the side that
TRIM[4] selects. From the fall of PH2 to the rise of PH1N the OTA runs open
loop with B held.

## 4 Electrical characteristics

### 4.1 Conditions

Unless another run is named, every figure of this section comes from the
sign-off run of commit 354f330 (`signoff run signoff/linosa.toml` in `make
check` on a clean clone, which ended in SIGNOFF PASS), as the README records
it. The channel benches simulate the extracted core in that run, which means ota, cmfb and osa from their drawn layouts (capacitance
only) while bias, caparray and the phase buffers stay schematics with
estimated wire loads. signoff marks these figures "on the schematic" because
bias and caparray have no layout. The corners of the run are given in the
table below.

| corner | process | VDD (V) | temperature (C) | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.2 | 27 | typical |
| ss | ss | 1.08 | -40 | wcs |
| ff | ff | 1.32 | 85 | bcs |

The noise row runs at 85 C at each of the three corners. The bench sensor has
900 fF of rest capacitance and 2.5 pF of parasitic capacitance on each input
and moves by 55 fF per g. EXC carries 1 pF to VSS, and the sensor sits
straight between EXC and the input pins, with no resistance in series with its
proof mass or its electrodes. Every whole-channel transient uses this fixture,
and every gain error figure of this datasheet outside the table below was made
with it. Resistance in series with the sensor, or less capacitance on EXC,
makes the gain error more negative: with 100 Ohm in series and nothing on EXC,
the stretch goal of 0.1% holds at ff by 0.004 point only and is missed with 1
kOhm, and the margin at ff, 1.08 V and 85 C is smaller than section 4.4 gives.
CLK reaches the channel through 50 Ohm with 1 ns edges, and each output
carries 0.5 pF. That is the largest load for which the channel is specified:
with 2 pF on each output the gain error misses its limit at ff, 1.08 V and 85
C, because a larger load slows the last transfer. Over the last 100 ns before
the sampling edge the output still moves by 0.20 mV with 0.5 pF, 0.48 mV with
1 pF and 1.18 mV with 2 pF (figure settle_step_mv of the gain deck there, in
the runs below).

The table below gives the gain error with one element of the fixture changed.
The first row is the sign-off run. The others, and the settling figures above,
come from the gain bench's deck on the extracted core of commit c19328e, whose
circuits are those of the sign-off run: `signoff sim signoff/linosa.toml gain
--corner ff --at vdd=1.08` for the unchanged fixture at ff, 1.08 V, 85 C, and
hand runs of the run.sp that it writes, with its corner lines set to the
corner of the column, read by the bench's own post-processing
(tcl/bench_post.tcl gain). In the rows with resistance, one resistor sits
between EXC and the proof mass and one between each electrode and its pin, and
the 2.5 pF of parasitic capacitance stays on the pin. The unchanged fixture
gave the sign-off run's figures to the digits of the table at tt and at ff,
1.08 V, 85 C.

| fixture, gain error (%) | tt | ss | ff | ff, 1.08 V, 85 C |
|---|---|---|---|---|
| as in the sign-off run | -0.008 | -0.002 | -0.042 | -0.330 |
| no capacitor on EXC | -0.036 | | | |
| 100 Ohm in series, 1 pF on EXC | -0.058 | | | |
| 100 Ohm in series, no capacitor on EXC | -0.063 | -0.059 | -0.096 | -0.375 |
| 1 kOhm in series, no capacitor on EXC | | | -0.107 | -0.386 |
| 1 pF on each output | | | | -0.380 |
| 2 pF on each output | | | | -0.649 |

### 4.2 Channel

The table below gives every row of the specification with its limit and its
figures from the sign-off run on the extracted core. Typical is the tt
corner, and min and max are taken over tt, ss and ff. Rows with
mismatch give the range of their five fixed-seed samples, so their typical
entry is the range at tt.

| parameter | row | limit | min | typ | max | unit |
|---|---|---|---|---|---|---|
| gain error against VDD·ΔC/C_F at ±55 fF, three steps, untrimmed | gain_error | within ±0.5 | -0.042 | -0.008 | -0.002 | % |
| gain error, stretch goal | gain_error_goal | within ±0.1 | -0.042 | -0.008 | -0.002 | % |
| gain error of the typical run (+1 g, 0 g, -1 g), tt only | typical_function | within ±0.5 | | -0.009 | | % |
| supply current of the analog cells and phase buffers, mean over whole frames, tt only; the sequencer, which the benches run as RTL, is not included | supply_current | at most 250 | | 129.6 | | uA |
| OTA open-loop DC gain at the output common-mode level | ota_gain | at least 42 | 57.2 | 57.9 | 58.6 | dB |
| phase margin, lower of the PH1N and PH2 loops | phase_margin | at least 60 | 91.2 | 91.4 | 95.4 | deg |
| common-mode phase margin, lower of the output CMFB and the input loop | cm_phase_margin | at least 45 | 82.3 | 86.3 | 89.0 | deg |
| bias start-up after a 10 us VDD ramp | bias_startup | at most 10 | 0.03 | 0.24 | 0.46 | us |
| test-mode three-step response against VDD·C_T/C_F, TRIM at +15 | test_response | within ±3 | -0.97 | -0.91 to -0.68 | -0.63 | % |
| offset after trim, ±20 fF sensor imbalance | trim_residual | within ±1.5 | -0.86 | -0.82 to 0.78 | 0.78 | fF |
| offset before trim, reported | pretrim_offset | none | -0.75 | -0.57 to 0.03 | 0.11 | fF |
| input-referred noise of one sample, estimate from .noise, 85 C | noise | at most 300 | 199.7 | 222.4 | 251.5 | aF rms |
| model gain against the extracted transistors at ±55 fF | model_gain | within ±0.3 | -0.055 | -0.003 | +0.029 | % |
| nonlinearity over ±1 g on the model, stretch goal | nonlinearity | at most 0.2 | 0.0003 | 0.0008 | 0.0062 | % FS |
| failed checks of the sequencer testbench around the model | logic_bench | 0 | | 0 | | |
| sequencer and model outputs unknown after reset | logic_reset | 0 | | 0 | | |
| worst setup slack of the routed sequencer, slow corner, 5% derate | flow_setup_slack | at least 0 | | 29.49 | | ns |
| worst hold slack of the routed sequencer, fast corner, 5% derate | flow_hold_slack | at least 0 | | 0.0996 | | ns |
| routing and antenna violations of the sequencer | flow_violations | 0 | | 0 | | |

The model rows come from the real-number model with its parameters from
block runs at the same corner (section 7). The logic and flow rows come from
the sequencer's testbench around the model and from its OpenROAD flow in the
same run, and hold at one corner, because no analog corner bears on them.
The flow times the routed sequencer with the slow Liberty (1.08 V, 125 C)
for setup and the fast Liberty (1.32 V, -40 C) for hold.

The noise figure is an estimate, because ngspice has no periodic noise
analysis and its devices make no noise in a transient. It combines .noise
runs of the calibrate and transfer configurations with the switches held
static. In the typical run the channel gives OUTP - OUTN = +0.4971 V at
+1 g, +0.0001 V at 0 g and -0.4968 V at -1 g, with C_F = 265.6 fF from the
extracted units and the wiring between F and X.

The plots below come from the extracted core. The first two come from
`make plots` on commit 05cadd3, whose circuits are those of commit 354f330,
and the last two from its corner runs (tools/plot/corners.sh) on commit
36eb113, whose circuits and benches are those of commit 354f330. Their gain
and noise runs gave the same figures as the sign-off run to the digits of
the table. The first plot shows the typical run and the three OSA steps
of its +1 g frame, the second the output after each step. The last two give
the gain error and the noise terms at the three corners.

![typical run](plots/typical.png)

![OSA steps](plots/gain_steps.png)

![gain error at the corners](plots/gain_corners.png)

![noise terms at 85 C](plots/noise_terms.png)

### 4.3 Drawn cells

Each drawn cell has its own configuration with one row on that cell alone.
The table below gives these rows from the same `make check`, in which each
configuration ended in SIGNOFF PASS. The figures come from the extracted
netlists of the cells.

| cell | row | limit | tt | ss | ff | unit |
|---|---|---|---|---|---|---|
| ota | ota_gain, OTA alone with bench-side bias and common-mode loop | at least 42 | 57.0 | 55.7 | 58.8 | dB |
| cmfb | input_cm_phase_margin, each X node loaded as in the channel | at least 45 | 87.8 | 88.1 | 88.6 | deg |
| osa | sc_offset, S_C pedestal referred to the input, five samples | within ±1.5 | -0.102 to -0.010 | -0.058 to 0.070 | -0.334 to -0.001 | fF |

### 4.4 Review cases

The project adds rows for the failing cases of its design review. Their
figures from the same sign-off run on the extracted core are listed in the
table below.

| case | row | corner | limit | figure | unit |
|---|---|---|---|---|---|
| sensor rest capacitance at 810 fF and 990 fF | gain_error_rest_capacitance | tt | within ±0.5 | +0.158, -0.063 | % |
| TRIM at +15 against a -24 fF imbalance | gain_error_full_trim | tt | within ±0.5 | -0.024 | % |
| three fixed-seed mismatch samples | gain_error_mismatch | ss | within ±0.5 | -0.174 to +0.105 | % |
| ff and 85 C at 1.08 V | gain_error_fast_hot_low | ff, 1.08 V | within ±0.5 | -0.330 | % |

The charge of the bench sensor agrees with an ideal 955 fF capacitor in the
same run (row bench_sensor).

Two figures of the design plan are missed and are listed in signoff/pending
with their best values. The X common mode at the sampling edge stays within
0.5 mV of its PH1 level only at tt (-0.23 mV), and reaches -0.87 mV at ss and
+0.68 mV at ff. Every gain row is met with it. The output stack of the OTA
cannot keep 50 mV above saturation at 0.31 V per side, where the lowest
margin is -29 mV at tt, -23 mV at ss and -40 mV at ff on the schematic (design
note "ota: output-stack margin with replica-biased cascodes", section 3). The
output common mode settles at 0.578 V at tt, 22 mV below VCMO, which no row
bounds.

## 5 Production test and trim

### 5.1 Test mode

With TEST high the sensor, C_CM and the trim plates stay at rest, and EXC_EN
drives the test pair instead. Each side has one test capacitor C_T of one
44 fF unit, and the polarity of the test pair alternates from frame to frame.
The test response is half the difference of two successive frames of
opposite polarity. Its design value 2·VDD·C_T/C_F is 0.4 V at 1.2 V. After
three steps the response is r3 = 2·VDD·(C_T/C_F)·(1 - ε³), and with
SINGLE_STEP high, which runs the third step alone, it is
r1 = 2·VDD·(C_T/C_F)·(1 - ε).

The tester infers the following from the two results:

- ε from the ratio r1/r3 = 1/(1 + ε + ε²), which gives
  ε = (sqrt(4·r3/r1 - 3) - 1)/2.
- The effective loop gain Aβ = (1 - ε)/ε. It holds at the signal level of
  the test response (0.2 V per side) and includes the settling of each
  transfer, so it is lower than the small-signal loop gain of the transfer
  phase.
- C_T/C_F = r3/(2·VDD), which the factor 1 - ε³ leaves low by ε³.
- The OTA gain A = Aβ/β.

β must be computed from the capacitor values at the capacitor corner of the
die rather than taken as a constant, because C_F, C_OSA and every cap_cmim at
X move by up to ±10% with the MIM corner while the sensor and its parasitic
capacitance do not. With C_P for every capacitor from X to an AC ground other
than C_F and C_OSA, and C_B for the capacitance at the OTA input B, the
feedback factor of the transfer phase is

β = C_F / (C_F + C_P + C_OSA·C_B/(C_OSA + C_B)) · C_OSA/(C_OSA + C_B).

The test report (tcl/test_report.tcl, which `make test` runs on the two
records) computes β this way from the die's own netlist at its capacitor
corner. C_F and every cap_cmim unit at X and B come from the netlist, and
five values are fixed. The sensor has 900 fF of rest capacitance and 2.5 pF
of parasitic capacitance. C_B is 70 fF, which holds the 56.4 fF of gate
capacitance of the OTA input device at its operating point (an operating
point of the transfer configuration of the pm bench at tt, its deck run by
hand with `.op`) and an allowance for the wiring of B. C_IC, the sensing
units of the input loop, the switches and the wiring at X are taken as
900 fF. The values at tt are listed in the table below.

| capacitor | value (fF) | made of |
|---|---|---|
| C_F | 265.6 | six 43.95 fF units with the wiring between F and X, extracted |
| C_P | 5292 | sensor (900), parasitic (2500), C_CM (900.1), 15 trim units (48.1), C_T (43.95) and C_IC with the sensing units, switches and wiring (900) |
| C_OSA | 2009.6 | eight units of the extracted osa |
| C_B | 70 | gate capacitance of the OTA input device (56.4) and wiring |

These values give β = 0.0456 at tt. The real-number model of section 7 uses
the same capacitors.

The test runs at tt gave the figures in the table below, on the extracted
core, without mismatch. They come from `make test STEPS=1` and `make test
STEPS=3` on commit 48c6c3f, which run the test bench with SINGLE_STEP high
and low and then the test report on the two frame records.

| figure | value |
|---|---|
| one-step response r1 | 0.3822 V (-4.45% against 0.4 V) |
| three-step response r3 | 0.3969 V (-0.78% against 0.4 V) |
| ε | 0.0370 |
| effective loop gain Aβ | 26.0 (28.3 dB) |
| C_T/C_F | 0.1654, against 0.1655 for one 43.95 fF unit over 265.6 fF |
| β from the capacitors | 0.0456 |
| OTA gain A = Aβ/β | 570 (55.1 dB) |

The small-signal loop gain of the transfer phase is 30.9 dB at tt in the pm
bench (`signoff sim signoff/linosa.toml pm --corner tt --samples 0 -j 1`,
extracted OTA and cmfb), against the 28.3 dB that the test mode infers at
signal level, which includes the settling of each transfer. The OTA gain of
55.1 dB lies between the OTA bench's 57.9 dB at the output common-mode level
and its 55.4 dB at full scale (0.5 V differential), as the ota block run of
the model bench gives them at tt (section 7.2).

### 5.2 Trim

The trim array adds charge on one side only, set by TRIM[4], from up to 15
units of 3.2 fF in binary groups of 1, 2, 4 and 8 units. One unit is 1.6 fF of
ΔC, so the range is ±24 fF at the typical capacitor corner. The step moves with the MIM corner (1.45 fF at bcs,
1.75 fF at wcs) while the sensor imbalance does not, so the step is measured
on each die. The trim runs at 27 C and 1.2 V in the following order:

1. The channel runs with the sensor at rest and TRIM at code 0. The offset,
   which holds the sensor imbalance and the channel's own offset, is the mean
   output times C_F/(2·VDD) in fF of ΔC.
2. TRIM is set to code 8 of the side that opposes the offset, and the trim
   step is the change of that offset divided by 8.
3. The code is minus the offset divided by the step, rounded to the nearest
   integer and held within ±15. It is written to TRIM in sign and magnitude.
4. The residual offset is read at that code.

The first output after every change of TRIM is discarded (section 2). The
trim bench measures the step from codes 0 and 8 of each sign in successive
frames with sensor imbalances of +20 fF and -20 fF, and then runs the same
die at its corner with the two codes that it found. In the sign-off run the
step was 1.60 fF at tt, and the rows trim_residual and pretrim_offset gave
the ranges of section 4.2 over five mismatch samples at each corner.

The table below gives one trim at tt without mismatch on the extracted core,
from `signoff sim signoff/linosa.toml trim --corner tt --samples 0 -j 1` on
the design of commit 036d5fd. The residual of about 0.77 fF is the
quantization of 20 fF in steps of 1.603 fF, which code 12 leaves.

| figure | +20 fF imbalance | -20 fF imbalance |
|---|---|---|
| trim step on the die | 1.603 fF | 1.603 fF |
| offset before trim, imbalance removed | 0.010 fF | 0.014 fF |
| code written to TRIM | -12 | +12 |
| residual offset | +0.777 fF | -0.752 fF |

## 6 Layout

The OTA, the CMFB and the OSA network are drawn in Magic from one Tcl script
each (layout/ota.tcl, layout/cmfb.tcl and layout/osa.tcl). The table below
gives the bounding box of each cell as `make pex` prints it from the GDS
that it writes (the same in the sign-off run of commit 354f330, which gives
ota.area_um2 = 1910.7, cmfb.area_um2 = 11518 and osa.area_um2 = 35255), the
plot that `make plots` draws from it on commit 05cadd3, whose layouts are
those of commit 354f330, and the DRC and LVS results of the cells' own
configurations in the sign-off run of commit 354f330. DRC runs the kit's KLayout deck, and LVS
compares the Magic extraction with the schematic in Netgen.

| cell | width (um) | height (um) | area (um²) | DRC | LVS | plot |
|---|---|---|---|---|---|---|
| ota | 33.0 | 57.9 | 1911 | no violation | match | doc/plots/ota_layout.png |
| cmfb | 96.3 | 119.6 | 11518 | no violation | match | doc/plots/cmfb_layout.png |
| osa | 202.2 | 174.4 | 35255 | no violation | match | doc/plots/osa_layout.png |

The three cells cover 48684 um². Bias, caparray and the phase buffers are
not drawn, and the channel simulates them from their schematics with
estimated wire loads.

![ota](plots/ota_layout.png)

![cmfb](plots/cmfb_layout.png)

![osa](plots/osa_layout.png)

## 7 Real-number model

### 7.1 Equations

The real-number SystemVerilog model (model/linosa_model.sv) runs from the
sequencer's own phases, RST, PH1, PH1N, PH2, EXC_EN and the trim and test
drives, and gives OUTP and OUTN as real numbers. It solves the charge
balance of the summing node X, the OTA input B, the output O and the free
plate H of C_H in differential voltages, one switch configuration at a
time. A node that floats keeps its charge, so every switch edge either
holds a node to its reference or carries its charge into the next
configuration. Edges that share a clock edge are taken with the switches
that open first, then the plates, then the switches that close.

The capacitance at X is C_X = C_0 + C_par + C_CM + 15·C_trim + C_T + C_xo,
where C_0 and C_par are the bench sensor's 900 fF and 2.5 pF and C_xo holds
C_IC, the sensing units of the input loop, switches and wiring. C_OSA couples
X to B, which carries the input capacitance C_B. In PH2 the charge balance of
X and B gives

X = (q_X + P + k·q_B + C_F·O) / (C_Xe + C_F),   B = q_B/(C_OSA + C_B) + k·X,

with k = C_OSA/(C_OSA + C_B) and C_Xe = C_X + C_OSA·C_B/(C_OSA + C_B). P is
the charge of the driven plates (the sensor's 2·ΔC·VDD, the trim and test
plates), and q_X and q_B are the charges that X and B took when they were
released. The OTA holds an output O with the input B = -g(O), where
g(O) = (O + O³/(3·v_k²))/A0. Its incremental gain A0/(1 + O²/v_k²) meets the
block run's gain at full scale, so the model carries the OTA's nonlinearity.
The transfer therefore settles to the root of g(O) + β·O + offset = 0, whose
feedback factor is β = k·C_F/(C_Xe + C_F).

Each closed loop settles to first order. At the edge the OTA cannot move O,
so O's charge gives the first value, and O then moves toward the DC solution
with the time constant τ2 = 1/(2π·f_c) of the PH2 loop (τ1 in PH1N). In PH1N
C_H joins B to the OTA output, and the loop holds O at
(C_H·O_prev - q_B)/(C_H + (C_OSA + C_B + C_H)/A), which is the previous
level less the 1/A droop that sets the 1/(A²β) floor of the three-step error.
C_OSA stores the input that this level needs. When PH1N falls, B takes the
differential step of S_C from the pedestal block run. Between PH2 and PH1N
the OTA runs open loop, and its output is held within the swing that the OTA
bench measures.

The input common-mode loop holds X's common mode at its PH1 level within
(P_cm - P_cm,ref)/((C_Xe + C_F)·(1 + T0)), where P_cm is the common charge
of the plates (the sensor's rest capacitance against C_CM, a one-sided trim
code) and T0 the loop's DC gain. Because the sensor's plates see EXC less
that common mode, the model subtracts 2·ΔC times it from the driven charge.

The model leaves out the noise, the charge of every switch other than S_C,
the edges of the plate drivers (it takes them as ideal steps), the output
CMFB (the output common mode is held at VCMO) and every pole of the OTA
beyond the first.

### 7.2 Parameters

The model bench (`signoff sim signoff/linosa.toml model`, bench model of the
sign-off run) takes the model's parameters at each corner from three block
runs on the extracted ota, cmfb and osa with the schematic bias, and from the
netlist. The OTA bench gives the gain at the output common-mode level and at
full scale and the swing, the loop-gain bench gives the crossover frequencies
of the PH1N and PH2 loops and the DC gain of the input common-mode loop, and
the pedestal bench gives the step of B as S_C opens. The capacitors come from
the cap_cmim units between their nets at the corner's capacitor model and
temperature, with C_F as the extracted capacitance between F and X. The
table below gives the parameters of bench model in the sign-off run of
commit 354f330. Runs of `signoff sim signoff/linosa.toml model` at each
corner on commit 0f0d631 gave the same figures.

| parameter | source | tt | ss | ff | unit |
|---|---|---|---|---|---|
| A0, gain at the output common-mode level | ota block run | 57.91 | 57.19 | 58.64 | dB |
| gain at full scale (vod = 0.50, 0.41, 0.61 V) | ota block run | 55.37 | 55.96 | 50.57 | dB |
| τ2, PH2 loop, 1/(2π·f_c) | loop-gain block run | 75.6 | 77.6 | 71.3 | ns |
| τ1, PH1N loop | loop-gain block run | 11.6 | 13.6 | 10.1 | ns |
| T0, DC gain of the input common-mode loop | loop-gain block run | 31.3 | 32.3 | 27.9 | dB |
| step of B as S_C opens, differential | pedestal block run | -0.025 | +0.002 | -0.062 | mV |
| C_F, extracted F to X | netlist | 265.6 | 291.4 | 239.8 | fF |
| C_OSA | netlist | 2009.6 | 2207.5 | 1811.5 | fF |
| C_H | netlist | 504.1 | 553.6 | 454.6 | fF |
| C_CM | netlist | 900.1 | 989.1 | 811.1 | fF |
| C_T | netlist | 43.95 | 48.25 | 39.65 | fF |
| trim unit | netlist | 3.21 | 3.51 | 2.91 | fF |

Five values are fixed and hold at every corner. The bench sensor has 900 fF
of rest capacitance and 2.5 pF of parasitic capacitance. C_B is 70 fF, the
56 fF of gate capacitance of section 5.1 with an allowance for the wiring of
B. The output load is 700 fF (the next stage, the CMFB and wiring), and
C_xo is 900 fF (C_IC and the sensing units of the input loop, switches and
wiring). These estimates move only the feedback factors and the first jump
of each transfer.

### 7.3 Model against the transistors

The model bench runs the model at +55 fF and -55 fF in successive frames,
and then the whole channel on the extracted core in one transient with the
same frames. Both gains are taken against VDD·ΔC/C_F with the same C_F, and
row model_gain holds their ratio. The figures of the same sign-off run are
given in the table below. The plot shows the model's sweep at tt from the
run on commit 0f0d631.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| gain error of the model (%) | -0.011 | +0.027 | -0.097 | |
| gain error of the extracted core (%) | -0.008 | -0.002 | -0.042 | |
| model_gain, model gain against the transistors (%) | -0.003 | +0.029 | -0.055 | within ±0.3 |
| nonlinearity over ±1 g on the model (% FS) | 0.0008 | 0.0003 | 0.0062 | at most 0.2 (stretch) |

The nonlinearity is the largest distance of the model's OUTP - OUTN from its
least-squares line over 21 points from -1 g to +1 g, in percent of the ideal
span 4·VDD·55 fF/C_F. It comes from the OTA's gain falling toward full scale,
which is largest at ff (8 dB from the common-mode level to full scale).

With one of the four C_CM units left out on each side (675 fF against the
sensor's 900 fF, 270 fC of common-mode charge per side at 1.2 V), a run of
the model bench at tt on commit 481a9c8, with that change made in a copy of
the netlist, gave -0.120% on the model and -0.138% on the transistors, so the
model follows the input common-mode loop well beyond its design charge. With
the pull-up of the EXC pad driver at a length of 10 um, the planted fault
exc_pullup_long, the model parts from the transistors by 0.53% at ss in the
sign-off run's fault check (three values from 0.18% to 0.53%, two outside
the limit), because it takes the plates as ideal steps.

![model sweep](plots/model_sweep.png)

### 7.4 Tests

The tcltest cases of tests/tcl/model.test run the model through its frame
runner. An ideal OTA gives 2·VDD·ΔC/C_F exactly, a doubled C_F halves the
output, a negative ΔC gives the same output of the other sign, and the test
pair and the trim units give their design charge. At an OTA gain of 30 dB the
first step alone leaves -1/(1 + A·β) within 0.1%, and three steps leave less
than the square of that. The sequencer testbench (make logic-test) runs the
model on the sequencer's outputs and checks every sample against
VDD·ΔC/C_F, with the pins changed in every cycle.
