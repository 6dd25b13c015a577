* ----------------------------------------------------------------------------
* ota.sp : open-loop gain of the OTA with its CMFB and OSA load
* ----------------------------------------------------------------------------
.include ota_fixture.inc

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
let iota_ua = -i(vdda)*1e6
let vocm_v = (v(outp) + v(outn))/2
let cmc_v = v(cmc)
print iota_ua vocm_v cmc_v

rusage time
.endc
.end
