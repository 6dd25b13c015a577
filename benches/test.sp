* ----------------------------------------------------------------------------
* test.sp : production test mode, test pair at alternating polarity
* ----------------------------------------------------------------------------
* TRIM is held at full code, which test mode must ignore. single_step = 1
* gives the one-step result.
.param single_step=0
.param nframes=4 tstop={2.96875u+nframes*4u}
.include channel.inc

* ----------------------------------------------------------------------------
* Sensor at rest
* ----------------------------------------------------------------------------
vdcp dcp 0 0
vdcn dcn 0 0

* ----------------------------------------------------------------------------
* Pins: test mode from power-up, TRIM at +15
* ----------------------------------------------------------------------------
vtest  test_src  0 pwl(0 0 {tramp} {vdd})
vstep  step_src  0 pwl(0 0 {tramp} {single_step*vdd})
vtrim4 trim4_src 0 0
vtrim3 trim3_src 0 pwl(0 0 {tramp} {vdd})
vtrim2 trim2_src 0 pwl(0 0 {tramp} {vdd})
vtrim1 trim1_src 0 pwl(0 0 {tramp} {vdd})
vtrim0 trim0_src 0 pwl(0 0 {tramp} {vdd})

.end
