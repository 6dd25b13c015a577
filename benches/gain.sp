* ----------------------------------------------------------------------------
* gain.sp : whole channel at +55 fF and -55 fF in successive frames
* ----------------------------------------------------------------------------
.param nframes=6 tstop=27u
.include channel.inc

* ----------------------------------------------------------------------------
* Sensor: +55 fF and -55 fF alternating
* ----------------------------------------------------------------------------
vdcp dcp 0 pwl(0 55 {tchange+tframe} 55 {tchange+tframe+1n} -55
+ {tchange+2*tframe} -55 {tchange+2*tframe+1n} 55
+ {tchange+3*tframe} 55 {tchange+3*tframe+1n} -55
+ {tchange+4*tframe} -55 {tchange+4*tframe+1n} 55
+ {tchange+5*tframe} 55 {tchange+5*tframe+1n} -55)
edcn dcn 0 dcp 0 -1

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
