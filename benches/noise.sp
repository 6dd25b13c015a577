* ----------------------------------------------------------------------------
* noise.sp : input-referred noise of one output sample
* ----------------------------------------------------------------------------
.include ../spice/wires.spice
.param vdd=1.2

* Drawn capacitor sizes in fF at typ, replaced by the corner's values from
* the reference capacitors below before any noise run
.param cunit=43.95 cosa=250.13 ccm=225.03 cic=499.76 csense=74.62 ctrim=3.208

* ----------------------------------------------------------------------------
* Supply and static phases
* ----------------------------------------------------------------------------
vsup    supply   0  dc {vdd} ac 1
vrst    rst_src  0  0
vph1    ph1_src  0  {vdd}
vph1n   ph1n_src 0  0
vph2    ph2_src  0  0
vexc    exc_src  0  0
vlow    low_src  0  0
rrst    rst_src  rst    50
rph1    ph1_src  ph1    50
rph1n   ph1n_src ph1n   50
rph2    ph2_src  ph2    50
rexc    exc_src  exc_en 50
rlow    low_src  low    50

* ----------------------------------------------------------------------------
* Channel cells
* ----------------------------------------------------------------------------
xbias  supply 0 vbp vbpc vbn vbnc vcmi vcmo bias
xota   supply 0 bp bn outp outn cmc vbp vbpc vbn vbnc ota
xcmfb  supply 0 outp outn cmc xp xn vcmi vcmo vbn vbp ph1 ph2 rst cmfb
xosa   supply 0 xp xn bp bn outp outn vcmi vcmo rst ph1 ph1n ph2 osa
xcap   supply 0 xp xn exc exc_en low low low low low low low low low low caparray
xwires 0 xp xn bp bn outp outn cmc vcmi vcmo rst ph1 ph1n ph2 exc_en linosa_wires

* ----------------------------------------------------------------------------
* Bench sensor at rest and next stage
* ----------------------------------------------------------------------------
crest_p exc xp 900f
crest_n exc xn 900f
csens_p xp  0  10f
csens_n xn  0  10f
cpar_p  xp  0  2.5p
cpar_n  xn  0  2.5p
cexc    exc 0  1p
cload_p outp 0 0.5p
cload_n outn 0 0.5p

* ----------------------------------------------------------------------------
* DC helpers
* ----------------------------------------------------------------------------
* Noiseless and open above a few hundred hertz, below the 1 kHz where the
* integration starts. Through inductors B gets its level from a unity
* differential feedback, CMC the level that the switched-capacitor CMFB
* settles to, and G the auto-zero level of Y. X and H get VCMI through
* resistors while their switches are open.
ebp     bp_dc  0 vol='v(vcmi) + 0.5*(v(outn) - v(outp))'
ebn     bn_dc  0 vol='v(vcmi) + 0.5*(v(outp) - v(outn))'
lbp     bp_dc  bp  1e9
lbn     bn_dc  bn  1e9
ecmc    cmc_dc 0 vol='v(vbn) + 0.5*(v(outp) + v(outn)) - v(vcmo)'
lcmc    cmc_dc cmc 1e9
lgy     xcmfb.g xcmfb.y 1e9
rxp     xp vcmi 1e9 noisy=0
rxn     xn vcmi 1e9 noisy=0
rhp     xosa.hp vcmi 1e9 noisy=0
rhn     xosa.hn vcmi 1e9 noisy=0

* ----------------------------------------------------------------------------
* Starting levels
* ----------------------------------------------------------------------------
* From 0 V the bias lines, the OTA and the cmfb amplifier start switched off,
* their inner nodes float, and the first Newton step overflows the device
* models (NaN on every node). Gmin and source stepping then fail, and the
* transient fallback cannot settle the inductor helpers. These nodes start at
* their known levels instead, within 60 mV of the solution at every corner.

* bias lines and references
.nodeset v(vbn)=0.25 v(vbp)={vdd-0.42} v(vbpc)={vdd-0.63} v(vbnc)=0.51
.nodeset v(vcmi)={0.45*vdd} v(vcmo)={0.5*vdd}
.nodeset v(xbias.px)={vdd-0.17} v(xbias.nx)=0.16

* OTA ports and inner nodes
.nodeset v(bp)={0.45*vdd} v(bn)={0.45*vdd} v(outp)={0.5*vdd} v(outn)={0.5*vdd}
.nodeset v(cmc)=0.24 v(xota.tail)={0.45*vdd-0.27} v(xota.sn)=0.23 v(xota.sp)=0.23
.nodeset v(xota.fn)={vdd-0.21} v(xota.fp)={vdd-0.21}

* C_F plates and CMFB refresh capacitors
.nodeset v(xosa.fp)={0.5*vdd} v(xosa.fn)={0.5*vdd}
.nodeset v(xcmfb.rap)={0.5*vdd} v(xcmfb.ran)={0.5*vdd}
.nodeset v(xcmfb.rbp)=0.25 v(xcmfb.rbn)=0.25

* input common-mode amplifier at its auto-zero point
.nodeset v(xcmfb.g)={vdd-0.42} v(xcmfb.y)={vdd-0.42} v(xcmfb.a1)={vdd-0.27}
.nodeset v(xcmfb.a4)=0.39 v(xcmfb.vpc)={vdd-0.78} v(xcmfb.vnc)=0.68

* S_C driver, five inverters in a row, which alone overflow from 0 V. One
* node is started at its level outside PH1N.
.nodeset v(xosa.sc_dn)={vdd}

* Up to 1000 Newton iterations before any stepping, against ngspice's 100,
* and 1e12 ohm from every node to ground. With osa from its layout the
* operating points failed at random, every stepping method and the
* transient fallback included, although its nodes and devices are those of
* the schematic. Either option alone left some of them failing. Above 1 kHz
* the impedance of every node's own capacitance is far below 1e12 ohm, so
* the shunts do not reach the spectra.
.option itl1=1000 rshunt=1e12

* ----------------------------------------------------------------------------
* Reference capacitors, one of each drawn geometry
* ----------------------------------------------------------------------------
xref_unit ref_unit 0 cap_cmim w=5.36u   l=5.36u   m=1
xref_osa  ref_osa  0 cap_cmim w=12.86u  l=12.86u  m=1
xref_cm   ref_cm   0 cap_cmim w=12.195u l=12.195u m=1
xref_ic   ref_ic   0 cap_cmim w=18.2u   l=18.2u   m=1
xref_sense ref_sense 0 cap_cmim w=7u    l=7u      m=1
xref_trim ref_trim 0 cap_cmim w=1.41u   l=1.41u   m=1
vref_unit ref_unit 0 dc 0 ac 1
vref_osa  ref_osa  0 dc 0 ac 1
vref_cm   ref_cm   0 dc 0 ac 1
vref_ic   ref_ic   0 dc 0 ac 1
vref_sense ref_sense 0 dc 0 ac 1
vref_trim ref_trim 0 dc 0 ac 1

* ----------------------------------------------------------------------------
* Sampled charges, differential, in aC
* ----------------------------------------------------------------------------
* The capacitance at each X node (cx) is 3.44 pF of sensor, parasitic and
* wiring, C_CM, the trim and test plates, C_F, C_OSA, the sensing pair and
* C_IC. When S_X opens at the end of PH1 the sum of C*(v(X) - v(plate)) over
* these is frozen, and PH2 moves it onto C_F. B floats from the end of PH1N,
* so C_OSA is taken as following X in the X charge. In this configuration B
* carries the leakage of the open switches integrated without limit, and its
* own sample belongs to the C_OSA term. When S_C opens at the end of PH1N
* the voltage across C_OSA is frozen. In PH2 it offsets X against the
* virtual ground at B, which moves the charge of every other capacitor at X
* onto C_F.
*
* Each charge node rests at qrest instead of 0 V. A charge is about 7e6
* times the X difference, and at 0 V the operating point's absolute voltage
* test (vntol, 1 uV) would ask X to settle to 1e-13 V, which the floating X
* of PH2 at ff, 1.08 V and 85 C never did. At 10 V the relative test
* applies. The offset has no small-signal part, so the spectra keep it out.
.param cx='3440 + 4*ccm + 15*ctrim + 7*cunit + 4*csense + 8*cosa + cic'
.param qrest=10
bx        q_x        0 v='(cx - 6*cunit - 8*cosa)*(v(xp) - v(xn))*1e3 + qrest'
bcf_reset q_cf_reset 0 v='6*cunit*((v(xp) - v(xosa.fp)) - (v(xn) - v(xosa.fn)))*1e3 + qrest'
bplate    q_plate    0 v='-(4*ccm*(v(xcap.cmp) - v(xcap.cmn)) + cunit*(v(xcap.tsp) - v(xcap.tsn))
+ + ctrim*((v(xcap.trp0) - v(xcap.trn0)) + 2*(v(xcap.trp1) - v(xcap.trn1))
+ + 4*(v(xcap.trp2) - v(xcap.trn2)) + 8*(v(xcap.trp3) - v(xcap.trn3))))*1e3 + qrest'
bx_reset  q_x_reset  0 v='v(q_x) + v(q_cf_reset) + v(q_plate) - 2*qrest'
bcosa     q_cosa     0 v='(cx - 8*cosa)*((v(bp) - v(xp)) - (v(bn) - v(xn)))*1e3 + qrest'

.csparam vdd={vdd}

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Estimate and its limits
* ----------------------------------------------------------------------------
* ngspice devices make no noise in a transient, so the noise of one output
* sample is estimated from .noise of each phase with its switches held
* static. Every spectrum runs from 1 kHz to 1 THz. The DC helpers resonate
* with the loops near 30 Hz, and the spectra are theirs below about 100 Hz.
* Below 1 kHz the CDS weight below is under 3e-5, and the white terms keep
* less than a thousandth of their bandwidth.
*
* The sample is the last step's output at the end of cycle 62. S_C opened
* 14 cycles (875 ns) earlier, at the end of PH1N in cycle 48, and S_X one
* cycle after that. The OTA's noise reaches the output twice: through the
* C_OSA sample, and through B in PH2. The two are subtracted, as in the
* LINOSA architecture, section 6.2, and in "Differential Capacitive Readout
* Circuit using Oversampling Successive Approximation Technique", section
* II.D. For every OTA device the two spectra are combined as
*   S_cosa + S_phi2 - 2*sqrt(S_cosa*S_phi2)*cos(2*pi*f*T), T = 875 ns,
* which takes the two transfers as in phase. That holds below both loop
* bandwidths, where the flicker noise lies, and above them the cosine
* averages the cross term out. Each bin's cosine is integrated in closed
* form, so the grid need not resolve it. Below about 100 kHz the C_OSA
* sample sees the OTA 10% to 20% weaker than PH2 does, because B's own
* capacitance is missing from q_cosa and the two loops have gain errors
* that the OSA removes from step to step. Each device's C_OSA spectrum is
* therefore scaled up to its PH2 level at 10 kHz, so the slow noise cancels
* as it does in the circuit.
*
* The junction and gate leakage of the devices (ibd, ibs, igd, igs) and
* every source outside the OTA reach the PH2 output mostly as charge on X
* and B, which float from the end of PH1N. The PH2 spectrum of these is
* weighted with 4*sin(pi*f*T)^2, the charge gathered between the two
* samples. The white part of the switches in PH2 is then counted up to
* twice, which errs high. The C_OSA sample and the X sample are taken from
* held nodes and are not weighted.
*
* The per-device sums are left to tcl/noise_post.tcl, because an extracted
* OTA renumbers its devices and this deck cannot list vectors by pattern.
* The deck writes the C_OSA and PH2 spectra with every device's generators
* as ASCII raw files in its run folder (noise_cosa.raw, noise_phi2.raw).
* The script picks every sg13_lv nmos and pmos inside xota by its vector
* name, dummies included, prints the terms below from cosa_sample on, and
* cuts each file down to the vectors it read. Each file holds 80 MB on the
* schematic and 150 MB with ota and osa from their layouts until it is cut
* to 1.2 MB and 7.9 MB.
*
* Left out: the earlier steps, which reach the output only through the OSA
* error factor 1/(1 + A*beta), below 0.1; the noise of the C_H sample taken
* at the end of the previous PH2, which the PH1N loop divides by the OTA's
* gain; charge that the open-loop OTA couples onto B through the open S_C
* between PH1N and PH2; the correlation of sources outside the OTA between
* the two configurations.
*
* Terms, in aF of dC:
*   x_reset       X charge frozen when S_X opens, kT*C_X with the C_F reset
*                 and the plate drivers of C_CM, trim and test
*   cf_reset      the C_F reset alone, part of x_reset
*   plate_phi1    the plate drivers alone, part of x_reset
*   cosa_sample   voltage across C_OSA frozen when S_C opens, every source
*                 but the OTA: S_C, C_H, the second sample of X
*   phi2_charge   PH2 output from every source but the OTA, weighted
*   ota_cosa      OTA alone in the C_OSA sample, scaled
*   ota_phi2      OTA alone in the PH2 output
*   ota_cds       OTA in the C_OSA sample and the PH2 output, subtracted
*   noise_af      root sum of squares of x_reset, cosa_sample, phi2_charge
*                 and ota_cds
*
* Numerics: the configuration's method=gear and reltol=1e-4 with ngspice's
* other defaults, one thread. This deck adds only itl1 and rshunt, and
* rests the charge nodes at qrest (above). The solver stays SPARSE because
* KLU breaks .noise. The X terms use ngspice's own integral over 20 points a
* decade. The C_OSA and PH2 spectra take 100 points a decade, and the script
* sums them bin by bin.

* ----------------------------------------------------------------------------
* Capacitors at the corner
* ----------------------------------------------------------------------------
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let c_unit = mag(i(vref_unit)) / omega * 1e15
let c_osa  = mag(i(vref_osa))  / omega * 1e15
let c_cm   = mag(i(vref_cm))   / omega * 1e15
let c_ic   = mag(i(vref_ic))   / omega * 1e15
let c_sense = mag(i(vref_sense)) / omega * 1e15
let c_trim = mag(i(vref_trim)) / omega * 1e15
alterparam cunit = $&c_unit
alterparam cosa  = $&c_osa
alterparam ccm   = $&c_cm
alterparam cic   = $&c_ic
alterparam csense = $&c_sense
alterparam ctrim = $&c_trim
reset
let cf_ff = 6 * c_unit
let cx_ff = 3440 + 4 * c_cm + 15 * c_trim + 7 * c_unit + 4 * c_sense + 8 * c_osa + c_ic
set cf = "$&cf_ff"
set cx = "$&cx_ff"

* ----------------------------------------------------------------------------
* End of PH1, S_X and S_FR about to open
* ----------------------------------------------------------------------------
noise v(q_x_reset) vsup dec 20 1k 1t
let term = onoise_total / (2 * vdd)
set x_reset = "$&term"
noise v(q_cf_reset) vsup dec 20 1k 1t
let term = onoise_total / (2 * vdd)
set cf_reset = "$&term"
noise v(q_plate) vsup dec 20 1k 1t
let term = onoise_total / (2 * vdd)
set plate_phi1 = "$&term"

* ----------------------------------------------------------------------------
* End of PH1N, S_C about to open
* ----------------------------------------------------------------------------
* The summary count of 1 keeps the spectrum of every device.
set filetype = ascii
alter vph1n dc = $&vdd
noise v(q_cosa) vsup dec 100 1k 1t 1
setplot previous
write noise_cosa.raw

* ----------------------------------------------------------------------------
* End of PH2, output sampled
* ----------------------------------------------------------------------------
alter vph1 dc = 0
alter vph1n dc = 0
alter vph2 dc = $&vdd
alter vexc dc = $&vdd
noise v(outp, outn) vsup dec 100 1k 1t 1
setplot previous
write noise_phi2.raw

* ----------------------------------------------------------------------------
* Terms of the X sample
* ----------------------------------------------------------------------------
let x_reset_af = $x_reset
let cf_reset_af = $cf_reset
let plate_phi1_af = $plate_phi1
let cf_ff = $cf
let cx_ff = $cx
print cf_ff cx_ff x_reset_af cf_reset_af plate_phi1_af
.endc
.end
