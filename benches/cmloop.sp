* ----------------------------------------------------------------------------
* cmloop.sp : input common-mode loop of the cmfb cell alone
* ----------------------------------------------------------------------------
* Runs at the configuration's numerics (method=gear, reltol=1e-4).
.param vdd=1.2
.param tph1=1u tgap=62.5n tph2=750n

vdd vdd 0 {vdd}

* ============================================================================
* Bias references on the bench side
* ============================================================================
* A copy of the bias cell's beta multiplier with its start-up, so that the
* currents follow the corner as in the channel, and the VCMI and VCMO ratios
* of its divider
xrn1 vbn vbn 0 0 sg13_lv_nmos w=6u l=1u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xrn2 vbp vbn nr 0 sg13_lv_nmos w=24u l=1u ng=4 m=1 as=8.16p ad=8.16p ps=50.72u pd=50.72u
xrp1 vbn vbp vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xrp2 vbp vbp vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xrs nr 0 0 rppd w=1u l=57u m=1 b=0
xrs1 su 0 vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrs2 su vbn 0 0 sg13_lv_nmos w=6u l=1u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xrs3 vbp su 0 0 sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
vcmi vcmi 0 {0.45*vdd}
vcmo vcmo 0 {0.4996*vdd}

* ============================================================================
* Cell under test in its transfer phase
* ============================================================================
* The AC runs see the PH2 state at DC. The transient starts there too, then
* runs PH1 from 10 ns and PH2 after the gap.
vph1 ph1s 0 dc 0 pwl(0 0 10n 0 10.1n {vdd} {tph1} {vdd} {tph1+0.1n} 0)
vph2 ph2s 0 dc {vdd} pwl(0 {vdd} 10n {vdd} 10.1n 0 {tph1+tgap} 0 {tph1+tgap+0.1n} {vdd})
vrst rst 0 0
rph1 ph1s ph1 50
rph2 ph2s ph2 50

* outputs held at VCMO, as the output CMFB holds them well above this loop
voutp outp vcmo dc 0
voutn outn vcmo dc 0
xcmfb vdd 0 outp outn cmc xp xn vcmi vcmo vbn vbp ph1 ph2 rst cmfb
ccmc cmc 0 0.2p
rcmc cmc vbn 1g

* ============================================================================
* X loads as in the channel, per side
* ============================================================================
* parasitic 2.5 pF, sensor 0.9 pF to EXC, C_CM 0.9 pF to its drive, C_F six
* 44 fF units to the output, C_OSA to the OTA input, whose common mode
* follows through the tail node and leaves about 0.1 pF
vexc exc 0 {vdd}
vdrv drv 0 0
cparp xp 0 2.5p
cparn xn 0 2.5p
csenp xp exc 0.9p
csenn xn exc 0.9p
ccmp xp drv 0.9p
ccmn xn drv 0.9p
xcfp xp outn cap_cmim w=5.36u l=5.36u m=6
xcfn xn outp cap_cmim w=5.36u l=5.36u m=6
xcosap xp bp cap_cmim w=36.5u l=36.5u m=1
xcosan xn bn cap_cmim w=36.5u l=36.5u m=1
cbp bp 0 0.1p
cbn bn 0 0.1p
rbp bp vcmi 1g
rbn bn vcmi 1g

* S_X of the OSA network, closed in PH1
sxp xp vcmi ph1s 0 swx
sxn xn vcmi ph1s 0 swx
.model swx sw vt={vdd/2} vh=0.05 ron=1k roff=1e12

* 60 fC of common-mode charge into each X node, 20 ns after PH2 rises
iqp 0 xp dc 0 ac 0 pulse(0 6u {tph1+tgap+20n} 0.1n 0.1n 10n 1)
iqn 0 xn dc 0 ac 0 pulse(0 6u {tph1+tgap+20n} 0.1n 0.1n 10n 1)

* DC path for G in the AC runs, open at every frequency of interest. The
* transients put 1 GOhm in series, because the bare inductor made their
* first steps fail ("timestep too small") on some extracted netlists.
lazb xcmfb.y azb 1e9
razb azb xcmfb.g 1m

* loop breaker: G to AC ground when altered
rgkill xcmfb.g gkill 1e15
cgkill gkill 0 1

.control
set num_threads=1
save xp xn ph2

* ============================================================================
* Return ratio in PH2
* ============================================================================
* Blackman at X, T = Z_dead/Z_loop - 1, with X at VCMI through the open S_X
alter iqp acmag=1
alter iqn acmag=1
ac dec 20 1k 10g
alter rgkill resistance=1m
ac dec 20 1k 10g
alter rgkill resistance=1e15
alter iqp acmag=0
alter iqn acmag=0

let t_cmin = ac2.v(xp)/ac1.v(xp) - 1
let db_cmin = db(t_cmin)
let ph_cmin = 180/pi*cph(t_cmin)
meas ac input_gain_db find db_cmin at=1k
meas ac fc_cmin when db_cmin=0 fall=1
meas ac phc_cmin find ph_cmin at=fc_cmin
let input_pm_deg = 180 + phc_cmin
let input_fc_mhz = fc_cmin/1e6
print input_gain_db input_fc_mhz input_pm_deg

* ============================================================================
* 60 fC step of either sign in PH2
* ============================================================================
* X common mode at the end of PH2 against its level when PH1 falls
alter razb resistance=1e9
tran 0.5n 1.8125u
let xcm = 0.5*(v(xp) + v(xn))
meas tran xcm_ph1 find xcm at=1u
meas tran xcm_end find xcm at=1.8125u
let xcm_pos_mv = 1000*(xcm_end - xcm_ph1)
print xcm_pos_mv
alter @iqp[pulse] = [ 0 -6u 1.0825u 0.1n 0.1n 10n 1 ]
alter @iqn[pulse] = [ 0 -6u 1.0825u 0.1n 0.1n 10n 1 ]
tran 0.5n 1.8125u
let xcm = 0.5*(v(xp) + v(xn))
meas tran xcm_ph1 find xcm at=1u
meas tran xcm_end find xcm at=1.8125u
let xcm_neg_mv = 1000*(xcm_end - xcm_ph1)
print xcm_neg_mv
rusage time
.endc
.end
