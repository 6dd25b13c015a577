* ----------------------------------------------------------------------------
* bias.sp : start-up of the bias cell from a VDD ramp
* ----------------------------------------------------------------------------
.param vdd=1.2

* supply ramp
vdd vdd 0 pwl(0 0 1u 0 11u {vdd})

xbias vdd 0 vbp vbpc vbn vbnc vcmi vcmo bias

* loads of the OTA and cmfb gates
cbp vdd vbp 0.5p
cbpc vdd vbpc 0.2p
cbn vbn 0 0.5p
cbnc vbnc 0 0.2p

.control
set num_threads=1
save vdd vbp vbpc vbn vbnc vcmi vcmo i(vdd) @n.xbias.xmn1.nsg13_lv_nmos[ids]
tran 10n 40u

* reference current, final value at 40 us
let iref = @n.xbias.xmn1.nsg13_lv_nmos[ids]
meas tran iref_final find iref at=40u
meas tran vdd_final find v(vdd) at=40u
let vdd90 = 0.9*vdd_final
meas tran t90 when v(vdd)=$&vdd90 rise=1

* last time the current leaves the 5% band
let band = abs(iref - iref_final) - 0.05*iref_final
meas tran t_settle when band=0 fall=last
let startup_us = max(t_settle - t90, 0)*1e6
let iref_ua = iref_final*1e6
meas tran vcmi_v find v(vcmi) at=40u
meas tran vcmo_v find v(vcmo) at=40u
meas tran vbp_v find v(vbp) at=40u
meas tran vbpc_v find v(vbpc) at=40u
meas tran vbn_v find v(vbn) at=40u
meas tran vbnc_v find v(vbnc) at=40u
meas tran idd_final find i(vdd) at=40u
let idd_ua = -idd_final*1e6
print startup_us iref_ua idd_ua vcmi_v vcmo_v vbp_v vbpc_v vbn_v vbnc_v
rusage time
.endc
.end
