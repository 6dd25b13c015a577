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
let itail_ua = @n.xota.xm0.nsg13_lv_nmos[ids]*1e6
let iota_ua = -i(vdda)*1e6
let vocm_v = (v(outp) + v(outn))/2
let cmc_v = v(cmc)
print gm_us itail_ua iota_ua vocm_v cmc_v

* ----------------------------------------------------------------------------
* Output-stack margins above saturation, at rest and at 0.31 V per side
* ----------------------------------------------------------------------------
* Each margin is VDS - VDSAT (PSP vds - vdss) of one group of the output
* stack: folding sources M3/M4 (src), PMOS cascodes M5/M6 (pc), NMOS
* cascodes M7/M8 (nc), sinks M9/M10 (snk); the lower device of each pair.
* The rest figures come from the operating point above; the swing figures are
* the lower of the two operating points with the output 0.31 V per side away
* from its common-mode level, and are skipped where the swing is not reached,
* because the margin at rest would read as a pass.
let g = vector(2)
let g[0] = @n.xota.xm3.nsg13_lv_pmos[vds] - @n.xota.xm3.nsg13_lv_pmos[vdss]
let g[1] = @n.xota.xm4.nsg13_lv_pmos[vds] - @n.xota.xm4.nsg13_lv_pmos[vdss]
let m_src = 1e3 * vecmin(g)
let g = vector(2)
let g[0] = @n.xota.xm5.nsg13_lv_pmos[vds] - @n.xota.xm5.nsg13_lv_pmos[vdss]
let g[1] = @n.xota.xm6.nsg13_lv_pmos[vds] - @n.xota.xm6.nsg13_lv_pmos[vdss]
let m_pc = 1e3 * vecmin(g)
let g = vector(2)
let g[0] = @n.xota.xm7.nsg13_lv_nmos[vds] - @n.xota.xm7.nsg13_lv_nmos[vdss]
let g[1] = @n.xota.xm8.nsg13_lv_nmos[vds] - @n.xota.xm8.nsg13_lv_nmos[vdss]
let m_nc = 1e3 * vecmin(g)
let g = vector(2)
let g[0] = @n.xota.xm9.nsg13_lv_nmos[vds] - @n.xota.xm9.nsg13_lv_nmos[vdss]
let g[1] = @n.xota.xm10.nsg13_lv_nmos[vds] - @n.xota.xm10.nsg13_lv_nmos[vdss]
let m_snk = 1e3 * vecmin(g)
let rest_src_mv = m_src
let rest_pc_mv = m_pc
let rest_nc_mv = m_nc
let rest_snk_mv = m_snk
let mrest = vector(4)
let mrest[0] = m_src
let mrest[1] = m_pc
let mrest[2] = m_nc
let mrest[3] = m_snk
let margin_rest_mv = vecmin(mrest)
print rest_src_mv rest_pc_mv rest_nc_mv rest_snk_mv margin_rest_mv

if $swing_reached eq 1
  set sw_src = 1e6
  set sw_pc = 1e6
  set sw_nc = 1e6
  set sw_snk = 1e6
  foreach vid $stack_points
    alter vdif dc=$vid
    op
    let g = vector(2)
    let g[0] = @n.xota.xm3.nsg13_lv_pmos[vds] - @n.xota.xm3.nsg13_lv_pmos[vdss]
    let g[1] = @n.xota.xm4.nsg13_lv_pmos[vds] - @n.xota.xm4.nsg13_lv_pmos[vdss]
    let m_src = 1e3 * vecmin(g)
    let g = vector(2)
    let g[0] = @n.xota.xm5.nsg13_lv_pmos[vds] - @n.xota.xm5.nsg13_lv_pmos[vdss]
    let g[1] = @n.xota.xm6.nsg13_lv_pmos[vds] - @n.xota.xm6.nsg13_lv_pmos[vdss]
    let m_pc = 1e3 * vecmin(g)
    let g = vector(2)
    let g[0] = @n.xota.xm7.nsg13_lv_nmos[vds] - @n.xota.xm7.nsg13_lv_nmos[vdss]
    let g[1] = @n.xota.xm8.nsg13_lv_nmos[vds] - @n.xota.xm8.nsg13_lv_nmos[vdss]
    let m_nc = 1e3 * vecmin(g)
    let g = vector(2)
    let g[0] = @n.xota.xm9.nsg13_lv_nmos[vds] - @n.xota.xm9.nsg13_lv_nmos[vdss]
    let g[1] = @n.xota.xm10.nsg13_lv_nmos[vds] - @n.xota.xm10.nsg13_lv_nmos[vdss]
    let m_snk = 1e3 * vecmin(g)
    if m_src lt $sw_src
      set sw_src = "$&m_src"
    end
    if m_pc lt $sw_pc
      set sw_pc = "$&m_pc"
    end
    if m_nc lt $sw_nc
      set sw_nc = "$&m_nc"
    end
    if m_snk lt $sw_snk
      set sw_snk = "$&m_snk"
    end
  end
  let sw_src_mv = $sw_src
  let sw_pc_mv = $sw_pc
  let sw_nc_mv = $sw_nc
  let sw_snk_mv = $sw_snk
  let msw = vector(4)
  let msw[0] = sw_src_mv
  let msw[1] = sw_pc_mv
  let msw[2] = sw_nc_mv
  let msw[3] = sw_snk_mv
  let margin_mv = vecmin(msw)
  print sw_src_mv sw_pc_mv sw_nc_mv sw_snk_mv margin_mv
end

rusage time
.endc
.end
