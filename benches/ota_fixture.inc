* ----------------------------------------------------------------------------
* ota_fixture.inc : OTA with its CMFB and OSA load, open loop
* ----------------------------------------------------------------------------
.param vdd=1.2

* supplies, the OTA on its own source for its current
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}

xbias vdd 0 vbp vbpc vbn vbnc vcmi vcmo bias

* differential input around VCMI
vdif inp inc 0
ecm inc 0 vcmi 0 1
vinn inn vcmi 0
xota vdda 0 inp inn outp outn cmc vbp vbpc vbn vbnc ota

* phases held in PH1: refresh capacitors on VCMO and VBN, auto-zero closed
vph1 ph1s 0 {vdd}
vph2 ph2s 0 0
vrst rsts 0 0
rph1 ph1s ph1 50
rph2 ph2s ph2 50
rrst rsts rst 50
xcmfb vdd 0 outp outn cmc xp xn vcmi vcmo vbn vbp ph1 ph2 rst cmfb

* DC helper: the CMFB hold state has no DC path to CMC, so CMC gets the level
* the switched-capacitor loop settles to, VBN + (output common mode - VCMO),
* through an inductor that is open at every frequency of interest
ehold cmcdc 0 vol='v(vbn) + (v(outp)+v(outn))/2 - v(vcmo)'
lhold cmcdc cmc 1e9

* OSA load of each side: C_H to H at VCMI, C_F into X, next stage
xchp outp vcmi cap_cmim w=12.86u l=12.86u m=2
xchn outn vcmi cap_cmim w=12.86u l=12.86u m=2
xcfp outp xp cap_cmim w=5.36u l=5.36u m=6
xcfn outn xn cap_cmim w=5.36u l=5.36u m=6
cxp xp 0 4.6p
cxn xn 0 4.6p
cnextp outp 0 0.5p
cnextn outn 0 0.5p

* DC helper: X floats in PH2; 1 TOhm to VCMI gives it a level
rxp xp vcmi 1e12
rxn xn vcmi 1e12

* one C_F unit alone, to read the corner's capacitance
xref_unit ref_unit 0 cap_cmim w=5.36u l=5.36u m=1
vref_unit ref_unit 0 dc 0 ac 1

.csparam vdd={vdd}

