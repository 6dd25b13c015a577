* ----------------------------------------------------------------------------
* sensor.sp : bench sensor against an ideal 955 fF capacitor
* ----------------------------------------------------------------------------
.include sensor.inc
.param vdd=1.2
.param tclk=62.5n

* ----------------------------------------------------------------------------
* One frame of excitation, X moving during every transfer
* ----------------------------------------------------------------------------
* EXC rises at the start of each PH2 (cycles 11, 31, 51) and falls one cycle
* into the next PH1. X sits at 0.54 V and dips by 30 mV in each PH2, as an
* unsettled summing node would.
vexc exc 0 pwl(0 0
+ {11*tclk} 0 {11*tclk+1n} {vdd} {25*tclk} {vdd} {25*tclk+1n} 0
+ {31*tclk} 0 {31*tclk+1n} {vdd} {45*tclk} {vdd} {45*tclk+1n} 0
+ {51*tclk} 0 {51*tclk+1n} {vdd} {64*tclk} {vdd})
vx xsrc 0 pwl(0 0.54
+ {11*tclk} 0.54 {13*tclk} 0.51 {19*tclk} 0.54
+ {31*tclk} 0.54 {33*tclk} 0.51 {39*tclk} 0.54
+ {51*tclk} 0.54 {53*tclk} 0.51 {57*tclk} 0.525 {64*tclk} 0.525)
vdc dc 0 55

* ----------------------------------------------------------------------------
* Model and reference, each fed through its own ammeter
* ----------------------------------------------------------------------------
xmodel exc xmodel dc bench_sensor crest=900f
cideal exc xideal 955f
vamodel xsrc xmodel 0
vaideal xsrc xideal 0

.control
tran 1n 4u
let qmodel = integ(i(vamodel))
let qideal = integ(i(vaideal))
let tend = 64 * 62.5e-9 - 1e-9
meas tran qm find qmodel at=$&tend
meas tran qi find qideal at=$&tend
meas tran vxend find v(xsrc) at=$&tend
meas tran vexcend find v(exc) at=$&tend

* charge error of the dC part alone, against 55 fF across the same swing
let swing = (vexcend - vxend) - (0 - 0.54)
let dc_charge_error_pct = 100 * (qm - qi) / (55e-15 * swing)
print dc_charge_error_pct
.endc
.end
