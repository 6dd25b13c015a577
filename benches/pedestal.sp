* ----------------------------------------------------------------------------
* pedestal.sp : S_C pedestal of osa referred to the input
* ----------------------------------------------------------------------------
* The deck sets no numerics of its own and runs at the configuration's
* [spice] options (gear, reltol 1e-4).
.param vdd=1.2
.param vcmi={0.45*vdd}
.param vcmo={0.5*vdd}
.param tc=62.5n

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
vvdd  vdd  0 {vdd}
vvcmi vcmi 0 {vcmi}
vvcmo vcmo 0 {vcmo}

* ----------------------------------------------------------------------------
* Phases of step 0 at 16 MHz, 0.5 ns edges through 50 ohm
* ----------------------------------------------------------------------------
* RST up to cycle 3, PH1 in cycles 4 to 12, PH1N in cycles 6 to 10; PH1N
* falls at 687.5 ns. RST is high from the start instead of from cycle 1, so
* that every plate has a DC path in the operating point.
vrst  rst_s  0 pwl(0 {vdd} {4*tc} {vdd} {4*tc+0.5n} 0)
vph1  ph1_s  0 pwl(0 0 {4*tc} 0 {4*tc+0.5n} {vdd} {13*tc} {vdd} {13*tc+0.5n} 0)
vph1n ph1n_s 0 pwl(0 0 {6*tc} 0 {6*tc+0.5n} {vdd} {11*tc} {vdd} {11*tc+0.5n} 0)
vph2  ph2_s  0 0
rrst  rst_s  rst  50
rph1  ph1_s  ph1  50
rph1n ph1n_s ph1n 50
rph2  ph2_s  ph2  50

* ----------------------------------------------------------------------------
* OTA stand-in and channel loads
* ----------------------------------------------------------------------------
* The outputs are held at VCMO by ideal sources, and B carries the input
* pair's gate capacitance, as in the osa_switch block bench. X carries the
* sensor's 0.9 pF and its 2.5 pF of parasitic capacitance.
vop op 0 {vcmo}
von on 0 {vcmo}
cbp bp 0 0.2p
cbn bn 0 0.2p
cxp xp 0 3.4p
cxn xn 0 3.4p

xdut vdd 0 xp xn bp bn op on vcmi vcmo rst ph1 ph1n ph2 osa

.control
set num_threads=1
save v(vdd) v(bp) v(bn)
tran 0.1n 760n 0 0.2n

* step on B across the fall of PH1N
meas tran bp_before find v(bp) at=679.5n
meas tran bp_after  find v(bp) at=702.5n
meas tran bn_before find v(bn) at=679.5n
meas tran bn_after  find v(bn) at=702.5n
let vdd_v = v(vdd)[0]
let sc_step_diff_mv = (bp_after - bp_before - bn_after + bn_before)*1e3

* Input referred with the charge at X: C_X is the total capacitance at each
* X node of the channel, 5.4 pF (the LINOSA architecture, section 3).
let offset_ff = sc_step_diff_mv*1e-3/2*5.4p/vdd_v*1e15
print sc_step_diff_mv offset_ff
.endc
.end
