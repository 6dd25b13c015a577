* ----------------------------------------------------------------------------
* ota_cell.sp : open-loop gain of the ota cell alone, for the drawn OTA
* ----------------------------------------------------------------------------
* Only the ota cell is instantiated: no bias and no cmfb instance. Its four
* bias voltages come from bench-side devices fed by ideal currents (the units
* and replica stacks of bias.sch, drawn here as bench devices), VCMI and VCMO
* are ideal at 0.45 VDD and 0.5 VDD, and an ideal common-mode loop holds the
* output common mode at VCMO through the sinks' gate CMC. The load is the OSA
* load of benches/ota.sp. The drawn OTA's extracted netlist takes the place
* of the schematic unless the run asks for the schematic.
.param vdd=1.2
* reference current of one unit, the bias cell's figure at tt (bias bench)
.param iref=5.1u

vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vcmi vcmi 0 {0.45*vdd}
vcmo vcmo 0 {0.5*vdd}

* VBN: NMOS unit (6u/1u) as a diode at iref
iunn vdd vbn {iref}
xunn vbn vbn 0 0 sg13_lv_nmos w=6u l=1u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* VBP: PMOS unit (6u/0.5u) as a diode at iref
iunp vbp 0 {iref}
xunp vbp vbp vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* VBPC: PMOS cascode replica (diode) on the folding-source replica, at iref
ipc vbpc 0 {iref}
xrpc vbpc vbpc px vdd sg13_lv_pmos w=24u l=0.5u ng=4 m=1 as=8.16p ad=8.16p ps=50.72u pd=50.72u
xrps px vbpc vdd vdd sg13_lv_pmos w=0.7u l=0.3u ng=1 m=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
* VBNC: NMOS cascode replica (diode) on the sink replica, at iref
inc vdd vbnc {iref}
xrnc vbnc vbnc nx 0 sg13_lv_nmos w=12u l=0.5u ng=2 m=1 as=4.08p ad=4.08p ps=25.36u pd=25.36u
xrns nx vbnc 0 0 sg13_lv_nmos w=0.6u l=0.5u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* differential input around VCMI
vdif inp inc 0
ecm inc 0 vcmi 0 1
vinn inn vcmi 0
xota vdda 0 inp inn outp outn cmc vbp vbpc vbn vbnc ota

* ideal common-mode loop: CMC moves the sinks until the output common mode
* sits at VCMO. The loop gain is 100 at its operating point, and CMC is held
* within 0.2 V of VBN, so that the operating point can't settle with the
* sinks cut off and the outputs at ground.
ecmfb cmc 0 vol='v(vbn) + 0.2*tanh(500*((v(outp)+v(outn))/2 - v(vcmo)))'

* OSA load of each side, as in benches/ota.sp
xchp outp vcmi cap_cmim w=12.86u l=12.86u m=2
xchn outn vcmi cap_cmim w=12.86u l=12.86u m=2
xcfp outp xp cap_cmim w=5.36u l=5.36u m=6
xcfn outn xn cap_cmim w=5.36u l=5.36u m=6
cxp xp 0 4.6p
cxn xn 0 4.6p
cnextp outp 0 0.5p
cnextn outn 0 0.5p
rxp xp vcmi 1e12
rxn xn vcmi 1e12

.control
set num_threads=1
save outp outn cmc i(vdda)
dc vdif -20m 20m 10u
let vod = v(outp) - v(outn)
let gain = deriv(vod)
meas dc a_cm find gain when vod=0
let a0_db = db(a_cm)
print a0_db

* operating point by nets and supply current only, because the extracted
* netlist renumbers the devices
op
let iota_ua = -i(vdda)*1e6
let vocm_v = (v(outp) + v(outn))/2
let cmc_v = v(cmc)
print iota_ua vocm_v cmc_v
rusage time
.endc
.end
