* ----------------------------------------------------------------------------
* caparray_drive.sp : plate edges, settling and charge of the cap array
* ----------------------------------------------------------------------------
.param vdd=1.2
.param vcmi={0.45*vdd}

* ----------------------------------------------------------------------------
* Supply and controls
* ----------------------------------------------------------------------------
vvdd  vdd  0 {vdd}

* edge tests, then one frame with cycle 0 at 1375 ns: excitation in cycles
* 11 to 24, 31 to 44 and 51 to 63, with full trim on P
vexc  exc_en_s 0 pwl(0 0 100n 0 100.5n {vdd} 300n {vdd} 300.5n 0
+ 2062.5n 0 2063n {vdd} 2937.5n {vdd} 2938n 0
+ 3312.5n 0 3313n {vdd} 4187.5n {vdd} 4188n 0
+ 4562.5n 0 4563n {vdd} 5375n {vdd} 5375.5n 0)
vtp0  trimp0_s 0 pwl(0 0 400n 0 400.5n {vdd} 500n {vdd} 500.5n 0
+ 2062.5n 0 2063n {vdd} 2937.5n {vdd} 2938n 0
+ 3312.5n 0 3313n {vdd} 4187.5n {vdd} 4188n 0
+ 4562.5n 0 4563n {vdd} 5375n {vdd} 5375.5n 0)
vtp3  trimp3_s 0 pwl(0 0 550n 0 550.5n {vdd} 650n {vdd} 650.5n 0
+ 2062.5n 0 2063n {vdd} 2937.5n {vdd} 2938n 0
+ 3312.5n 0 3313n {vdd} 4187.5n {vdd} 4188n 0
+ 4562.5n 0 4563n {vdd} 5375n {vdd} 5375.5n 0)
vtp12 trimp12_s 0 pwl(0 0
+ 2062.5n 0 2063n {vdd} 2937.5n {vdd} 2938n 0
+ 3312.5n 0 3313n {vdd} 4187.5n {vdd} 4188n 0
+ 4562.5n 0 4563n {vdd} 5375n {vdd} 5375.5n 0)
vtn0  trimn0_s 0 pwl(0 0 850n 0 850.5n {vdd} 950n {vdd} 950.5n 0)
vtsp  testp_s 0 pwl(0 0 700n 0 700.5n {vdd} 800n {vdd} 800.5n 0)
vtsn  testn_s 0 pwl(0 0 1000n 0 1000.5n {vdd} 1100n {vdd} 1100.5n 0)

rexc  exc_en_s  exc_en  50
rtp0  trimp0_s  trimp0  50
rtp1  trimp12_s trimp1  50
rtp2  trimp12_s trimp2  50
rtp3  trimp3_s  trimp3  50
rtn0  trimn0_s  trimn0  50
rtsp  testp_s   testp   50
rtsn  testn_s   testn   50
vlow  low 0 0

* ----------------------------------------------------------------------------
* Cell, bench sensor and X held at VCMI
* ----------------------------------------------------------------------------
xdut vdd 0 xp xn exc exc_en trimp3 trimp2 trimp1 trimp0 low low low trimn0
+ testp testn caparray

cpad  exc 0 1p
csenp exc senp 900f
csenn exc senn 900f
vsenp senp xp 0
vsenn senn xn 0
cparp xp 0 2.5p
cparn xn 0 2.5p
vholdp xp 0 {vcmi}
vholdn xn 0 {vcmi}

* charge meters, 1 V per pC
fqp 0 qp vholdp 1
fqn 0 qn vholdn 1
fsp 0 sp vsenp 1
fsn 0 sn vsenn 1
cqp qp 0 1p
cqn qn 0 1p
csp sp 0 1p
csn sn 0 1p
rqp qp 0 1e12
rqn qn 0 1e12
rsp sp 0 1e12
rsn sn 0 1e12

.control
set num_threads=1
save v(vdd) v(exc) v(xdut.cmp) v(xdut.trp0) v(qp) v(qn) v(sp) v(sn) i(vvdd)
tran 0.02n 5500n 0 0.05n

* EXC edges
let vdd_v = v(vdd)[0]
meas tran exc_rise_s trig v(exc) val=0.1*vdd_v rise=1 targ v(exc) val=0.9*vdd_v rise=1
meas tran exc_fall_s trig v(exc) val=0.9*vdd_v fall=1 targ v(exc) val=0.1*vdd_v fall=1
meas tran exc_up_s  when v(exc)=0.9999*vdd_v rise=1
meas tran exc_down_s when v(exc)=0.0001*vdd_v fall=1
meas tran ccm_down_s when v(xdut.cmp)=0.0001*vdd_v fall=1
meas tran trim_up_s when v(xdut.trp0)=0.9999*vdd_v rise=1
let exc_rise_ns = exc_rise_s*1e9
let exc_fall_ns = exc_fall_s*1e9
let exc_settle_up = exc_up_s*1e9 - 100.25
let exc_settle_down = exc_down_s*1e9 - 300.25
let exc_settle_ns = exc_settle_up
if exc_settle_down > exc_settle_up
  let exc_settle_ns = exc_settle_down
end
let ccm_settle_ns = ccm_down_s*1e9 - 100.25
let trim_settle_ns = trim_up_s*1e9 - 400.25
meas tran exc_mid_s when v(exc)=0.5*vdd_v rise=1
meas tran ccm_mid_s when v(xdut.cmp)=0.5*vdd_v fall=1
meas tran ccm_fall_s trig v(xdut.cmp) val=0.9*vdd_v fall=1 targ v(xdut.cmp) val=0.1*vdd_v fall=1
let ccm_fall_ns = ccm_fall_s*1e9
let ccm_skew_ns = (ccm_mid_s - exc_mid_s)*1e9
print exc_rise_ns exc_fall_ns exc_settle_ns ccm_fall_ns ccm_skew_ns ccm_settle_ns trim_settle_ns

* charge into X on each edge, sensor share removed
meas tran qp_a find v(qp) at=95n
meas tran qp_b find v(qp) at=200n
meas tran sp_a find v(sp) at=95n
meas tran sp_b find v(sp) at=200n
meas tran qn_a find v(qn) at=95n
meas tran qn_b find v(qn) at=200n
meas tran sn_a find v(sn) at=95n
meas tran sn_b find v(sn) at=200n
meas tran qp_c find v(qp) at=395n
meas tran qp_d find v(qp) at=480n
meas tran qp_e find v(qp) at=545n
meas tran qp_f find v(qp) at=630n
meas tran qp_g find v(qp) at=695n
meas tran qp_h find v(qp) at=780n
meas tran qn_c find v(qn) at=845n
meas tran qn_d find v(qn) at=930n
meas tran qn_e find v(qn) at=995n
meas tran qn_f find v(qn) at=1080n
let q_xp_exc = (qp_b - qp_a)*1e-12
let q_sp_exc = (sp_b - sp_a)*1e-12
let q_xn_exc = (qn_b - qn_a)*1e-12
let q_sn_exc = (sn_b - sn_a)*1e-12
let q_tp0 = (qp_d - qp_c)*1e-12
let q_tp3 = (qp_f - qp_e)*1e-12
let q_tsp = (qp_h - qp_g)*1e-12
let q_tn0 = (qn_d - qn_c)*1e-12
let q_tsn = (qn_f - qn_e)*1e-12
let q_cm_fc = (q_xp_exc - q_sp_exc)*1e15
let q_cm_n_fc = (q_xn_exc - q_sn_exc)*1e15
let q_sensor_fc = q_sp_exc*1e15
let q_trim_lsb_fc = q_tp0*1e15
let q_trim_lsb_n_fc = q_tn0*1e15
let q_trim_msb_fc = q_tp3*1e15
let q_test_fc = q_tsp*1e15
let q_test_n_fc = q_tsn*1e15
meas tran exc_high find v(exc) at=250n
let c_cm_ff = -q_cm_fc/exc_high
let c_trim_lsb_ff = q_trim_lsb_fc/exc_high
let c_trim_msb_ff = q_trim_msb_fc/exc_high
let c_test_ff = q_test_fc/exc_high
print q_sensor_fc q_cm_fc q_cm_n_fc q_trim_lsb_fc q_trim_lsb_n_fc q_trim_msb_fc
print q_test_fc q_test_n_fc c_cm_ff c_trim_lsb_ff c_trim_msb_ff c_test_ff

* supply current over one 4 us frame at 16 MHz
meas tran idd_avg avg i(vvdd) from=1400n to=5400n
let idd_ua = -idd_avg*1e6
print idd_ua
.endc
.end
