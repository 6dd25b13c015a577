* ----------------------------------------------------------------------------
* typical.sp : whole channel from power-up through +1 g, 0 g and -1 g
* ----------------------------------------------------------------------------
.param nframes=4 tstop=19u
.include channel.inc

* ----------------------------------------------------------------------------
* Sensor: one frame to settle, then +1 g, 0 g, -1 g (55 fF/g)
* ----------------------------------------------------------------------------
vdcp dcp 0 pwl(0 0 {tchange+tframe} 0 {tchange+tframe+1n} 55
+ {tchange+2*tframe} 55 {tchange+2*tframe+1n} 0
+ {tchange+3*tframe} 0 {tchange+3*tframe+1n} -55)
vdcn dcn 0 pwl(0 0 {tchange+tframe} 0 {tchange+tframe+1n} -55
+ {tchange+2*tframe} -55 {tchange+2*tframe+1n} 0
+ {tchange+3*tframe} 0 {tchange+3*tframe+1n} 55)

* ----------------------------------------------------------------------------
* Pins: normal mode, three steps, untrimmed
* ----------------------------------------------------------------------------
vtest  test_src  0 0
vstep  step_src  0 0
vtrim4 trim4_src 0 0
vtrim3 trim3_src 0 0
vtrim2 trim2_src 0 0
vtrim1 trim1_src 0 0
vtrim0 trim0_src 0 0

.end
