* ----------------------------------------------------------------------------
* ota_margin.sp : output-stack margins of the OTA at rest and full swing
* ----------------------------------------------------------------------------
* Device quantities are read by the schematic's instance names, so this deck
* runs on the schematic (the crossings configuration and design runs), not on
* an extracted OTA.
.include ota_fixture.inc

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Input levels that put each output 0.31 V from its common-mode level
* ----------------------------------------------------------------------------
dc vdif -20m 20m 10u
let vod = v(outp) - v(outn)
let reach = vector(2)
let reach[0] = vecmax(vod)
let reach[1] = -vecmin(vod)
let swing_max_v = vecmin(reach) / 2
let swing_reached = 0
if swing_max_v ge 0.31
  let swing_reached = 1
  meas dc vid_hi find v-sweep when vod=0.62
  meas dc vid_lo find v-sweep when vod=-0.62
  set stack_points = ( $&vid_hi $&vid_lo )
end
print swing_max_v swing_reached
set swing_reached = "$&swing_reached"

* ----------------------------------------------------------------------------
* Operating point at rest
* ----------------------------------------------------------------------------
op
let gm_us = @n.xota.xm1.nsg13_lv_nmos[gm]*1e6
let itail_ua = @n.xota.xm0.nsg13_lv_nmos[ids]*1e6
print gm_us itail_ua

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
