* ----------------------------------------------------------------------------
* ota.sp : open-loop gain of the OTA with its CMFB and OSA load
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

.control
set num_threads=1
save outp outn cmc vcmo vcmi i(vdda) i(vref_unit)

* ----------------------------------------------------------------------------
* Full scale at the corner
* ----------------------------------------------------------------------------
* The largest sensor step (55 fF) moves each output by VDD*55 fF/C_F.
ac lin 1 1meg 1meg
let cf_ff = 6 * mag(i(vref_unit)) / (2 * pi * 1e6) * 1e15
let fs_v = vdd * 55 / cf_ff
set cf_ff = "$&cf_ff"
set fs_v = "$&fs_v"

* ----------------------------------------------------------------------------
* Gain along the transfer curve
* ----------------------------------------------------------------------------
* The sweep is wide enough for an OTA of about 30 dB to reach its swing.
* Each measure away from zero runs only where the output gets there, because
* a failed measure would void the run.
dc vdif -20m 20m 10u
let vod = v(outp) - v(outn)
let gain = deriv(vod)
let fs_v = $fs_v
let cf_ff = $cf_ff

meas dc a_cm find gain when vod=0
let a0_db = db(a_cm)
print a0_db

* largest swing per side, half the differential swing in the weaker direction
let reach = vector(2)
let reach[0] = vecmax(vod)
let reach[1] = -vecmin(vod)
let swing_max_v = vecmin(reach) / 2
print swing_max_v

let swing_reached = 0
if swing_max_v ge 0.31
  let swing_reached = 1
end
print swing_reached
if swing_reached eq 1
  meas dc a_hi find gain when vod=0.62
  meas dc a_lo find gain when vod=-0.62
  meas dc vid_hi find v-sweep when vod=0.62
  meas dc vid_lo find v-sweep when vod=-0.62
  let a_swing_db = db(a_hi)
  if a_lo lt a_hi
    let a_swing_db = db(a_lo)
  end
  print a_swing_db
  set stack_points = ( $&vid_hi $&vid_lo )
end

let fs_reached = 0
if swing_max_v ge fs_v
  let fs_reached = 1
end
print cf_ff fs_v fs_reached
if fs_reached eq 1
  let vod_fs = 2 * fs_v
  meas dc a_fs_hi find gain when vod=vod_fs
  meas dc a_fs_lo find gain when vod=-vod_fs
  let a_fs_db = db(a_fs_hi)
  if a_fs_lo lt a_fs_hi
    let a_fs_db = db(a_fs_lo)
  end
  print a_fs_db
end

set swing_reached = "$&swing_reached"

* ----------------------------------------------------------------------------
* Operating point at rest
* ----------------------------------------------------------------------------
op
let gm_us = @n.xota.xm1.nsg13_lv_nmos[gm]*1e6
let iota_ua = -i(vdda)*1e6
let vocm_v = (v(outp) + v(outn))/2
let cmc_v = v(cmc)
print gm_us iota_ua vocm_v cmc_v

* ----------------------------------------------------------------------------
* Output-stack margin above saturation at 0.31 V per side
* ----------------------------------------------------------------------------
* Skipped where the swing is not reached, because the margin at rest would
* read as a pass.
if $swing_reached eq 1
  set worst = 1
  foreach vid $stack_points
    alter vdif dc=$vid
    op
    let stack = vector(8)
    let stack[0] = @n.xota.xm3.nsg13_lv_pmos[vds] - @n.xota.xm3.nsg13_lv_pmos[vdss]
    let stack[1] = @n.xota.xm4.nsg13_lv_pmos[vds] - @n.xota.xm4.nsg13_lv_pmos[vdss]
    let stack[2] = @n.xota.xm5.nsg13_lv_pmos[vds] - @n.xota.xm5.nsg13_lv_pmos[vdss]
    let stack[3] = @n.xota.xm6.nsg13_lv_pmos[vds] - @n.xota.xm6.nsg13_lv_pmos[vdss]
    let stack[4] = @n.xota.xm7.nsg13_lv_nmos[vds] - @n.xota.xm7.nsg13_lv_nmos[vdss]
    let stack[5] = @n.xota.xm8.nsg13_lv_nmos[vds] - @n.xota.xm8.nsg13_lv_nmos[vdss]
    let stack[6] = @n.xota.xm9.nsg13_lv_nmos[vds] - @n.xota.xm9.nsg13_lv_nmos[vdss]
    let stack[7] = @n.xota.xm10.nsg13_lv_nmos[vds] - @n.xota.xm10.nsg13_lv_nmos[vdss]
    let margin = vecmin(stack)
    if margin lt $worst
      set worst = "$&margin"
    end
  end
  let margin_mv = 1e3 * $worst
  print margin_mv
end
rusage time
.endc
.end
