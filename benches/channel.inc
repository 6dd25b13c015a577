* ----------------------------------------------------------------------------
* channel.inc : bench fixture around the whole LINOSA channel
* ----------------------------------------------------------------------------
* The deck sets nframes and tstop before it includes this, and gives the
* sources dcp and dcn (the sensor's change on each side in fF, as volts),
* test_src, step_src and trim4_src to trim0_src after it. A change of the
* sensor or of a pin at tchange + k*tframe acts in frame k or, for a pin,
* from frame k + 1, because the pins are registered in cycle 0. It writes the
* frame record frames.txt and prints the supply current over whole frames.
.include ../spice/linosa.spice
.include sensor.inc

.param vdd=1.2
.param tclk=62.5n tframe={64*tclk}
.param tramp=2u trelease=2.5u
.param tf0=2.65625u tchange={tf0+1.5*tclk}
.param crest=900f
.csparam vdd={vdd}
.csparam nframes={nframes}
.param loose=1
.csparam tstop={tstop}
.csparam loose={loose}

* ----------------------------------------------------------------------------
* Supply, clock and reset
* ----------------------------------------------------------------------------
vsup    vdd_pin 0   pwl(0 0 {tramp} {vdd})
* The clock is a digital oscillator driven out through a bridge with 1 ns
* edges, because every corner of a pulse source is a breakpoint after which
* ngspice cuts the step to a tenth, about a dozen time points per half cycle.
vclkctl clk_ctl 0 0
aclk    clk_ctl clk_bit clock_source
adrv    [clk_bit] [clk_src] clock_driver
rclk    clk_src clk 50
.model clock_source d_osc(cntl_array=[-1 1] freq_array=[{1/tclk} {1/tclk}]
+ duty_cycle=0.5 init_phase=0 rise_delay=10p fall_delay=10p)
.model clock_driver dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
vrstn   rstn_src 0  pwl(0 0 {trelease} 0 {trelease+1n} {vdd})
rrstn   rstn_src rst_n 50

* ----------------------------------------------------------------------------
* Mode pins
* ----------------------------------------------------------------------------
rtest   test_src test 50
rstep   step_src single_step 50
rtrim4  trim4_src trim4 50
rtrim3  trim3_src trim3 50
rtrim2  trim2_src trim2 50
rtrim1  trim1_src trim1 50
rtrim0  trim0_src trim0 50

* ----------------------------------------------------------------------------
* Bench sensor
* ----------------------------------------------------------------------------
xsens_p exc inp dcp bench_sensor crest={crest}
xsens_n exc inn dcn bench_sensor crest={crest}
cpar_p  inp 0 2.5p
cpar_n  inn 0 2.5p
cexc    exc 0 1p

* ----------------------------------------------------------------------------
* Next stage
* ----------------------------------------------------------------------------
cload_p outp 0 0.5p
cload_n outn 0 0.5p

* ----------------------------------------------------------------------------
* Channel
* ----------------------------------------------------------------------------
xlinosa vdd_pin 0 clk rst_n test single_step trim4 trim3 trim2 trim1 trim0
+ exc inp inn outp outn valid linosa

* ----------------------------------------------------------------------------
* Frame record
* ----------------------------------------------------------------------------
* Pins are read just before the edge that starts cycle 0 of each frame, and
* the sensor in the middle of the frame.
.control
save outp outn inp inn valid test trim4 trim3 trim2 trim1 trim0 dcp dcn vsup#branch

* Transient numerics. With loose = 1 (the default) reltol is 1e-3 and the
* truncation tolerance stays at ngspice's default trtol of 7, which the XSPICE
* devices would otherwise cut to 1 for the whole circuit. loose = 0 keeps the
* configuration's reltol of 1e-4 and that cut, at about three times the CPU
* time. doc/notes/channel-numerics.md compares the two at every corner.
if loose
  option reltol=1e-3
  set xtrtol=7
end
tran 20n $&tstop
rusage time

let vod = v(outp) - v(outn)
let voc = (v(outp) + v(outn)) / 2
let half = vdd / 2
let xcm = (v(inp) + v(inn)) / 2
let xcm_error_mv = 0
let settle_step_mv = 0
echo "# frame t_ns vod voc test trim dc_ff" > frames.txt
let k = 0
while k < nframes
  let edge = k + 1
  meas tran tvalid when v(valid)=$&half fall=$&edge
  meas tran vodk find vod when v(valid)=$&half fall=$&edge
  meas tran vock find voc when v(valid)=$&half fall=$&edge
  let tpins = tvalid - 63 * 62.5e-9 - 5e-9
  let tmid = tvalid - 30 * 62.5e-9
  meas tran testk find v(test) at=$&tpins
  meas tran sign find v(trim4) at=$&tpins
  meas tran bit3 find v(trim3) at=$&tpins
  meas tran bit2 find v(trim2) at=$&tpins
  meas tran bit1 find v(trim1) at=$&tpins
  meas tran bit0 find v(trim0) at=$&tpins
  meas tran dcpk find v(dcp) at=$&tmid
  meas tran dcnk find v(dcn) at=$&tmid
  let magnitude = 8 * (bit3 gt half) + 4 * (bit2 gt half) + 2 * (bit1 gt half) + (bit0 gt half)
  let code = magnitude * (1 - 2 * (sign gt half))
  let testbit = testk gt half
  let dck = (dcpk - dcnk) / 2
  let tns = tvalid * 1e9
  echo "$&k $&tns $&vodk $&vock $&testbit $&code $&dck" >> frames.txt

  * X common mode at the sampling edge against its level just before PH1 of
  * the last step ends, worst of the last two frames
  let tph1 = tvalid - 13 * 62.5e-9 - 2e-9
  meas tran xcmk find xcm when v(valid)=$&half fall=$&edge
  meas tran xcmh find xcm at=$&tph1
  let xcmd = 1000 * (xcmk - xcmh)
  * movement of vod over the last 100 ns of PH2, which bounds the settling
  * residue while the time constant is under 144 ns
  let tlate = tvalid - 100e-9
  meas tran vodl find vod at=$&tlate
  let stepd = 1000 * (vodk - vodl)
  if k ge nframes - 2
    if abs(xcmd) gt abs(xcm_error_mv)
      let xcm_error_mv = xcmd
    end
    if abs(stepd) gt abs(settle_step_mv)
      let settle_step_mv = stepd
    end
  end
  let k = k + 1
end

* supply current over whole frames after the first two
meas tran tfirst when v(valid)=$&half fall=2
meas tran tlast when v(valid)=$&half fall=$&nframes
meas tran iavg avg vsup#branch from=$&tfirst to=$&tlast
let idd_ua = -iavg * 1e6
print idd_ua xcm_error_mv settle_step_mv
.endc
