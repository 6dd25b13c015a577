* ----------------------------------------------------------------------------
* osa_switch.sp : on resistance, S_C pedestal and driver current of osa
* ----------------------------------------------------------------------------
.param vdd=1.2
.param vcmi={0.45*vdd}
.param vcmo={0.5*vdd}
.param dv=5m
.param swing=0.31
.param vsig=0.25
.param tc=62.5n

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
vvdd   vdd  0 {vdd}
vvddr  vddr 0 {vdd}
vvddn  vddn 0 {vdd}
vvcmi  vcmi 0 {vcmi}
vvcmo  vcmo 0 {vcmo}

* ----------------------------------------------------------------------------
* On resistance: static phases, bench sources on X, B and the outputs
* ----------------------------------------------------------------------------
* 0-0.5 us PH1, 0.5-1 us RST, 1-1.5 us PH1 and PH2, 1.5-3.5 us PH1 and PH2
* on 13 output levels, 3.5-5.5 us RST on the same levels, 5.5-6 us PH1N and
* PH2. PH1 with PH2 and PH1N with PH2 never occur in a frame; they give
* each switch a DC path to a bench source.
vrst_r  rst_rs  0 pwl(0 0 500n 0 500.5n {vdd} 1000n {vdd} 1000.5n 0
+ 3500n 0 3500.5n {vdd} 5500n {vdd} 5500.5n 0)
vph1_r  ph1_rs  0 pwl(0 {vdd} 500n {vdd} 500.5n 0 1000n 0 1000.5n {vdd}
+ 3500n {vdd} 3500.5n 0)
vph2_r  ph2_rs  0 pwl(0 0 1000n 0 1000.5n {vdd} 3500n {vdd} 3500.5n 0
+ 5500n 0 5500.5n {vdd})
vph1n_r ph1n_rs 0 pwl(0 0 5500n 0 5500.5n {vdd})
rrst_r  rst_rs  rst_r  50
rph1_r  ph1_rs  ph1_r  50
rph2_r  ph2_rs  ph2_r  50
rph1n_r ph1n_rs ph1n_r 50

vlevel  level 0 pwl(0 {vcmo} 1500n {vcmo}
+ 1501n {vcmo-swing} 1650n {vcmo-swing}
+ 1651n {vcmo-swing*5/6} 1800n {vcmo-swing*5/6}
+ 1801n {vcmo-swing*2/3} 1950n {vcmo-swing*2/3}
+ 1951n {vcmo-swing/2} 2100n {vcmo-swing/2}
+ 2101n {vcmo-swing/3} 2250n {vcmo-swing/3}
+ 2251n {vcmo-swing/6} 2400n {vcmo-swing/6}
+ 2401n {vcmo} 2550n {vcmo}
+ 2551n {vcmo+swing/6} 2700n {vcmo+swing/6}
+ 2701n {vcmo+swing/3} 2850n {vcmo+swing/3}
+ 2851n {vcmo+swing/2} 3000n {vcmo+swing/2}
+ 3001n {vcmo+swing*2/3} 3150n {vcmo+swing*2/3}
+ 3151n {vcmo+swing*5/6} 3300n {vcmo+swing*5/6}
+ 3301n {vcmo+swing} 3450n {vcmo+swing}
+ 3501n {vcmo-swing} 3650n {vcmo-swing}
+ 3651n {vcmo-swing*5/6} 3800n {vcmo-swing*5/6}
+ 3801n {vcmo-swing*2/3} 3950n {vcmo-swing*2/3}
+ 3951n {vcmo-swing/2} 4100n {vcmo-swing/2}
+ 4101n {vcmo-swing/3} 4250n {vcmo-swing/3}
+ 4251n {vcmo-swing/6} 4400n {vcmo-swing/6}
+ 4401n {vcmo} 4550n {vcmo}
+ 4551n {vcmo+swing/6} 4700n {vcmo+swing/6}
+ 4701n {vcmo+swing/3} 4850n {vcmo+swing/3}
+ 4851n {vcmo+swing/2} 5000n {vcmo+swing/2}
+ 5001n {vcmo+swing*2/3} 5150n {vcmo+swing*2/3}
+ 5151n {vcmo+swing*5/6} 5300n {vcmo+swing*5/6}
+ 5301n {vcmo+swing} 5450n {vcmo+swing}
+ 5501n {vcmo})
vxrp  xrp 0 {vcmi+dv}
vxrn  xrn 0 {vcmi}
vbrp  brp 0 {vcmi+dv}
vbrn  brn 0 {vcmi}
vcmor vcmor level 0
vorp  orp level 0
vorn  orn orp {dv}

xr vddr 0 xrp xrn brp brn orp orn vcmi vcmor rst_r ph1_r ph1n_r ph2_r osa

* ----------------------------------------------------------------------------
* One frame at 16 MHz: S_C pedestal and driver current
* ----------------------------------------------------------------------------
vrst  rst_s  0 pwl(0 0 {1*tc} 0 {1*tc+0.5n} {vdd} {4*tc} {vdd} {4*tc+0.5n} 0)
vph1  ph1_s  0 pwl(0 0
+ {4*tc} 0 {4*tc+0.5n} {vdd} {13*tc} {vdd} {13*tc+0.5n} 0
+ {24*tc} 0 {24*tc+0.5n} {vdd} {33*tc} {vdd} {33*tc+0.5n} 0
+ {44*tc} 0 {44*tc+0.5n} {vdd} {53*tc} {vdd} {53*tc+0.5n} 0)
vph1n ph1n_s 0 pwl(0 0
+ {6*tc} 0 {6*tc+0.5n} {vdd} {11*tc} {vdd} {11*tc+0.5n} 0
+ {26*tc} 0 {26*tc+0.5n} {vdd} {31*tc} {vdd} {31*tc+0.5n} 0
+ {46*tc} 0 {46*tc+0.5n} {vdd} {51*tc} {vdd} {51*tc+0.5n} 0)
vph2  ph2_s  0 pwl(0 0
+ {14*tc} 0 {14*tc+0.5n} {vdd} {23*tc} {vdd} {23*tc+0.5n} 0
+ {34*tc} 0 {34*tc+0.5n} {vdd} {43*tc} {vdd} {43*tc+0.5n} 0
+ {54*tc} 0 {54*tc+0.5n} {vdd} {64*tc} {vdd} {64*tc+0.5n} 0)
rrst  rst_s  rst  50
rph1  ph1_s  ph1  50
rph1n ph1n_s ph1n 50
rph2  ph2_s  ph2  50

* OTA outputs as bench sources, full scale from the first transfer on
vop   op 0 pwl(0 {vcmo} {14*tc} {vcmo} {14*tc+100n} {vcmo+vsig})
von   on 0 pwl(0 {vcmo} {14*tc} {vcmo} {14*tc+100n} {vcmo-vsig})

* with dummies
xped vdd 0 xp xn bp bn op on vcmi vcmo rst ph1 ph1n ph2 osa
cxp  xp 0 3.4p
cxn  xn 0 3.4p
cbp  bp 0 0.2p
cbn  bn 0 0.2p

* same cell, S_C dummies removed with mult=0 in the control block
xnod vddn 0 xpn xnn bpn bnn op on vcmi vcmo rst ph1 ph1n ph2 osa
cxpn xpn 0 3.4p
cxnn xnn 0 3.4p
cbpn bpn 0 0.2p
cbnn bnn 0 0.2p

.control
set num_threads=1
alter @n.xnod.xmscpnb.nsg13_lv_nmos[mult]=0
alter @n.xnod.xmscpnh.nsg13_lv_nmos[mult]=0
alter @n.xnod.xmscppb.nsg13_lv_pmos[mult]=0
alter @n.xnod.xmscpph.nsg13_lv_pmos[mult]=0
alter @n.xnod.xmscnnb.nsg13_lv_nmos[mult]=0
alter @n.xnod.xmscnnh.nsg13_lv_nmos[mult]=0
alter @n.xnod.xmscnpb.nsg13_lv_pmos[mult]=0
alter @n.xnod.xmscnph.nsg13_lv_pmos[mult]=0
save v(vdd) v(vcmi) v(level) v(orn) v(xr.fp) v(xr.hp) v(brp) i(vxrp) i(vbrp) i(vorn)
save v(bp) v(bn) v(bpn) v(bnn) i(vvdd)
save v(xped.sc_dn) v(xped.sc_n) v(xped.sc_dp) v(xped.sc_p)
tran 0.1n 6000n 0 0.5n

* on resistance at the node levels
let i_sx = -i(vxrp)
let i_b  = -i(vbrp)
let i_o  = -i(vorn)
meas tran isx   find i_sx at=450n
meas tran ibr   find i_b at=950n
meas tran ior   find i_o at=950n
meas tran ifo   find i_o at=1450n
meas tran vfo   find v(xr.fp) at=1450n
meas tran von0  find v(orn) at=1450n
meas tran vcm0  find v(level) at=1450n
meas tran isc   find i_b at=5950n
meas tran vhsc  find v(xr.hp) at=5950n
meas tran vbsc  find v(brp) at=5950n
meas tran vcmi0 find v(vcmi) at=5950n
let ron_sx_ohm = 5m/isx
let ron_br_ohm = 5m/ibr
let ron_or_ohm = 5m/ior
let ron_fo_ohm = (von0-vfo)/ifo
let ron_fr_ohm = (vfo-vcm0)/ifo
let ron_sc_ohm = (vbsc-vhsc)/isc
let ron_hr_ohm = (vhsc-vcmi0)/isc
print ron_sx_ohm ron_fr_ohm ron_fo_ohm ron_hr_ohm ron_sc_ohm ron_br_ohm ron_or_ohm

* worst case over VCMO +-0.31 V, end of each level
let fo_curve = (v(orn)-v(xr.fp))/i_o
let fr_curve = (v(xr.fp)-v(level))/i_o
let or_curve = 5m/i_o
let ron_fo_max_ohm = 0
let ron_fr_max_ohm = 0
let ron_or_max_ohm = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13
  let t_fo = 1500n + $k*150n - 5n
  let t_or = 3500n + $k*150n - 5n
  meas tran fo_k find fo_curve at=$&t_fo
  meas tran fr_k find fr_curve at=$&t_fo
  meas tran or_k find or_curve at=$&t_or
  if fo_k > ron_fo_max_ohm
    let ron_fo_max_ohm = fo_k
  end
  if fr_k > ron_fr_max_ohm
    let ron_fr_max_ohm = fr_k
  end
  if or_k > ron_or_max_ohm
    let ron_or_max_ohm = or_k
  end
end
print ron_fo_max_ohm ron_fr_max_ohm ron_or_max_ohm

* X settling to 0.01 % from its on resistance, 5.4 pF
let x_settle_ns = ron_sx_ohm*5.4p*ln(1e4)*1e9
print x_settle_ns

* S_C pedestal on B, PH1N falls at 687.5 ns
meas tran bp_before  find v(bp)  at=679.5n
meas tran bp_after   find v(bp)  at=702.5n
meas tran bn_before  find v(bn)  at=679.5n
meas tran bn_after   find v(bn)  at=702.5n
meas tran bpn_before find v(bpn) at=679.5n
meas tran bpn_after  find v(bpn) at=702.5n
let sc_pedestal_mv = (bp_after-bp_before)*1e3
let sc_pedestal_diff_mv = (bp_after-bp_before-bn_after+bn_before)*1e3
let sc_pedestal_nodummy_mv = (bpn_after-bpn_before)*1e3
print sc_pedestal_mv sc_pedestal_diff_mv sc_pedestal_nodummy_mv

* dummy turn-on ahead of the main turn-off, gate levels at VCMI +-0.4 V
let vcmi_v = v(vcmi)[0]
let level_n = vcmi_v + 0.4
let level_p = vcmi_v - 0.4
meas tran t_dummy_n when v(xped.sc_dn)=level_n rise=1
meas tran t_main_n  when v(xped.sc_n)=level_n fall=1
meas tran t_dummy_p when v(xped.sc_dp)=level_p fall=1
meas tran t_main_p  when v(xped.sc_p)=level_p rise=1
let sc_lead_n_ps = (t_main_n - t_dummy_n)*1e12
let sc_lead_p_ps = (t_main_p - t_dummy_p)*1e12
print sc_lead_n_ps sc_lead_p_ps

* driver current over one frame
meas tran idd_avg avg i(vvdd) from=0 to=4000n
let idd_ua = -idd_avg*1e6
print idd_ua
.endc
.end
