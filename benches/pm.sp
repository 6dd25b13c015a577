* ----------------------------------------------------------------------------
* pm.sp : loop gains of the OSA phases and both common-mode loops
* ----------------------------------------------------------------------------
.param vdd=1.2

vdd vdd 0 {vdd}
xbias vdd 0 vbp vbpc vbn vbnc vcmi vcmo bias

* ============================================================================
* A : calibrate phase PH1N, C_H from the output to B, X held at VCMI
* ============================================================================
xotaa vdd 0 bpa bna opa ona cmca vbp vbpc vbn vbnc ota

* Tian probe of the differential loop at the OTA outputs
vtpa opla opa dc 0 ac 0
vtna onla ona dc 0 ac 0
itpa 0 opla dc 0 ac 0
itna 0 onla dc 0 ac 0

xchpa onla bpa cap_cmim w=12.86u l=12.86u m=2
xchna opla bna cap_cmim w=12.86u l=12.86u m=2
xcosapa xpa bpa cap_cmim w=36.5u l=36.5u m=1
xcosana xna bna cap_cmim w=36.5u l=36.5u m=1
xcfpa xpa vcmo cap_cmim w=5.36u l=5.36u m=6
xcfna xna vcmo cap_cmim w=5.36u l=5.36u m=6
rsxpa xpa vcmi 1k
rsxna xna vcmi 1k
cnextpa opla 0 0.5p
cnextna onla 0 0.5p

vph1a ph1as 0 {vdd}
vph2a ph2as 0 0
vrsta rstas 0 0
rph1a ph1as ph1a 50
rph2a ph2as ph2a 50
rrsta rstas rsta 50
xcmfba vdd 0 opla onla cmca xpa xna vcmi vcmo vbn vbp ph1a ph2a rsta cmfb

* DC helpers, open at every frequency of interest: B gets its level from a
* unity differential feedback, CMC the level the switched-capacitor CMFB
* settles to, VBN + (output common mode - VCMO)
ebpa bpdca 0 vol='v(vcmi) + 0.5*(v(onla) - v(opla))'
ebna bndca 0 vol='v(vcmi) + 0.5*(v(opla) - v(onla))'
lbpa bpdca bpa 1e9
lbna bndca bna 1e9
ecmca cmcdca 0 vol='v(vbn) + 0.5*(v(opla) + v(onla)) - v(vcmo)'
lcmca cmcdca cmca 1e9

* ============================================================================
* B : transfer phase PH2, C_F from the output to X, C_H to VCMI
* ============================================================================
xotab vdd 0 bpb bnb opb onb cmcob vbp vbpc vbn vbnc ota

* Tian probe of the differential loop at the OTA outputs
vtpb oplb opb dc 0 ac 0
vtnb onlb onb dc 0 ac 0
itpb 0 oplb dc 0 ac 0
itnb 0 onlb dc 0 ac 0

* Tian probe of the output CMFB loop between cmfb and the OTA sinks
vtc cmcob cmcfb dc 0 ac 0
itc 0 cmcob dc 0 ac 0

xchpb onlb vcmi cap_cmim w=12.86u l=12.86u m=2
xchnb oplb vcmi cap_cmim w=12.86u l=12.86u m=2
xcosapb xpb bpb cap_cmim w=36.5u l=36.5u m=1
xcosanb xnb bnb cap_cmim w=36.5u l=36.5u m=1
xcfpb onlb xpb cap_cmim w=5.36u l=5.36u m=6
xcfnb oplb xnb cap_cmim w=5.36u l=5.36u m=6
cnextpb oplb 0 0.5p
cnextnb onlb 0 0.5p

* bench sensor at X: parasitic 2.5 pF, sensor 0.9 pF, C_CM 0.9 pF
cxpb xpb 0 4.3p
cxnb xnb 0 4.3p

vph1b ph1bs 0 0
vph2b ph2bs 0 {vdd}
vrstb rstbs 0 0
rph1b ph1bs ph1b 50
rph2b ph2bs ph2b 50
rrstb rstbs rstb 50
xcmfbb vdd 0 oplb onlb cmcfb xpb xnb vcmi vcmo vbn vbp ph1b ph2b rstb cmfb

* common-mode test current into both X nodes
icmp 0 xpb dc 0 ac 0
icmn 0 xnb dc 0 ac 0

* DC helpers as in A; X gets 1 TOhm to VCMI, and the amplifier input G the
* auto-zero level through an inductor from Y
ebpb bpdcb 0 vol='v(vcmi) + 0.5*(v(onlb) - v(oplb))'
ebnb bndcb 0 vol='v(vcmi) + 0.5*(v(oplb) - v(onlb))'
lbpb bpdcb bpb 1e9
lbnb bndcb bnb 1e9
ecmcb cmcdcb 0 vol='v(vbn) + 0.5*(v(oplb) + v(onlb)) - v(vcmo)'
lcmcb cmcdcb cmcob 1e9
rxpb xpb vcmi 1e12
rxnb xnb vcmi 1e12
lazb xcmfbb.y xcmfbb.g 1e9

* loop breaker of the input common-mode loop: G to AC ground when altered
rgkill xcmfbb.g gkill 1e15
cgkill gkill 0 1

* Starting levels of the input common-mode amplifier, which from 0 V left
* the operating point at ss to the transient fallback on the extracted cmfb,
* in a state with the amplifier off. They only start the Newton iteration.
.nodeset v(xcmfba.g)={vdd-0.42} v(xcmfba.y)={vdd-0.42} v(xcmfba.a1)={vdd-0.27}
.nodeset v(xcmfba.a4)=0.39 v(xcmfba.vnc)=0.68
.nodeset v(xcmfbb.g)={vdd-0.42} v(xcmfbb.y)={vdd-0.42} v(xcmfbb.a1)={vdd-0.27}
.nodeset v(xcmfbb.a4)=0.39 v(xcmfbb.vnc)=0.68

.control
set num_threads=1
save opa opla ona onla i(vtpa) opb oplb onb onlb i(vtpb) cmcob cmcfb i(vtc) xpb xnb

* A, differential: voltage, then current injection
alter vtpa acmag=1
alter vtna acmag=1
alter vtna acphase=180
ac dec 20 1k 10g
alter vtpa acmag=0
alter vtna acmag=0
alter itpa acmag=1
alter itna acmag=1
alter itna acphase=180
ac dec 20 1k 10g
alter itpa acmag=0
alter itna acmag=0

* B, differential
alter vtpb acmag=1
alter vtnb acmag=1
alter vtnb acphase=180
ac dec 20 1k 10g
alter vtpb acmag=0
alter vtnb acmag=0
alter itpb acmag=1
alter itnb acmag=1
alter itnb acphase=180
ac dec 20 1k 10g
alter itpb acmag=0
alter itnb acmag=0

* B, output CMFB
alter vtc acmag=1
ac dec 20 1k 10g
alter vtc acmag=0
alter itc acmag=1
ac dec 20 1k 10g
alter itc acmag=0

* B, input common-mode loop: the loop closes inside cmfb at X, so no series
* probe fits; its return ratio comes from the X impedance with the loop
* running and with G held at AC ground (Blackman), T = Z_dead/Z_loop - 1
alter icmp acmag=1
alter icmn acmag=1
ac dec 20 1k 10g
alter rgkill resistance=1m
ac dec 20 1k 10g

* loop gains
let tv = -ac1.v(opa)/ac1.v(opla)
let ti = ac2.i(vtpa)/(1 - ac2.i(vtpa))
let t_phi1 = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac3.v(opb)/ac3.v(oplb)
let ti = ac4.i(vtpb)/(1 - ac4.i(vtpb))
let t_phi2 = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac5.v(cmcfb)/ac5.v(cmcob)
let ti = ac6.i(vtc)/(1 - ac6.i(vtc))
let t_cmout = (tv*ti - 1)/(tv + ti + 2)
let t_cmin = ac8.v(xpb)/ac7.v(xpb) - 1

* crossover and margin of each loop
let db_phi1 = db(t_phi1)
let ph_phi1 = 180/pi*cph(t_phi1)
let db_phi2 = db(t_phi2)
let ph_phi2 = 180/pi*cph(t_phi2)
let db_cmout = db(t_cmout)
let ph_cmout = 180/pi*cph(t_cmout)
let db_cmin = db(t_cmin)
let ph_cmin = 180/pi*cph(t_cmin)
meas ac t0_phi1_db find db_phi1 at=1k
meas ac fc_phi1 when db_phi1=0 fall=1
meas ac phc_phi1 find ph_phi1 at=fc_phi1
meas ac t0_phi2_db find db_phi2 at=1k
meas ac fc_phi2 when db_phi2=0 fall=1
meas ac phc_phi2 find ph_phi2 at=fc_phi2
meas ac t0_cmout_db find db_cmout at=1k
meas ac fc_cmout when db_cmout=0 fall=1
meas ac phc_cmout find ph_cmout at=fc_cmout
meas ac t0_cmin_db find db_cmin at=1k
meas ac fc_cmin when db_cmin=0 fall=1
meas ac phc_cmin find ph_cmin at=fc_cmin

let pm_phi1_deg = 180 + phc_phi1
let pm_phi2_deg = 180 + phc_phi2
let cm_out_pm_deg = 180 + phc_cmout
let cm_in_pm_deg = 180 + phc_cmin
let pm_deg = pm_phi1_deg
if pm_phi2_deg < pm_deg
  let pm_deg = pm_phi2_deg
end
let cm_pm_deg = cm_out_pm_deg
if cm_in_pm_deg < cm_pm_deg
  let cm_pm_deg = cm_in_pm_deg
end
let fc_phi1_mhz = fc_phi1/1e6
let fc_phi2_mhz = fc_phi2/1e6
let fc_cmout_mhz = fc_cmout/1e6
let fc_cmin_mhz = fc_cmin/1e6
print pm_phi1_deg pm_phi2_deg pm_deg cm_out_pm_deg cm_in_pm_deg cm_pm_deg
print fc_phi1_mhz fc_phi2_mhz fc_cmout_mhz fc_cmin_mhz
rusage time
.endc
.end
