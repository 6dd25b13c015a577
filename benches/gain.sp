* ----------------------------------------------------------------------------
* gain.sp : whole channel at +55 fF and -55 fF in successive frames
* ----------------------------------------------------------------------------
.param nframes=4 tstop=19u
.param trim_full=0 imbalance=0
.include channel.inc

* ----------------------------------------------------------------------------
* Sensor: +55 fF and -55 fF alternating, about a static imbalance
* ----------------------------------------------------------------------------
vdcp dcp 0 pwl(0 {imbalance+55} {tchange+tframe} {imbalance+55} {tchange+tframe+1n} {imbalance-55}
+ {tchange+2*tframe} {imbalance-55} {tchange+2*tframe+1n} {imbalance+55}
+ {tchange+3*tframe} {imbalance+55} {tchange+3*tframe+1n} {imbalance-55})
edcn dcn 0 dcp 0 -1

* ----------------------------------------------------------------------------
* Pins: normal mode, three steps, untrimmed or at code +15 (trim_full = 1)
* ----------------------------------------------------------------------------
vtest  test_src  0 0
vstep  step_src  0 0
vtrim4 trim4_src 0 0
vtrim3 trim3_src 0 pwl(0 0 {tramp} {trim_full*vdd})
vtrim2 trim2_src 0 pwl(0 0 {tramp} {trim_full*vdd})
vtrim1 trim1_src 0 pwl(0 0 {tramp} {trim_full*vdd})
vtrim0 trim0_src 0 pwl(0 0 {tramp} {trim_full*vdd})

.end
