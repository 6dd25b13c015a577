# ----------------------------------------------------------------------------
# trimbench.test : trim bench schedule, decks and runs, test report
# ----------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root tcl]
package require linosa
set cases [file join $root tests cases]
source [file join $root tcl trim_bench.tcl]
source [file join $root tcl test_report.tcl]

# Numbers that agree to 1e-9 relative
proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} { return 0 }
    foreach want $expected got $actual {
        if {![string is double -strict $got]} { return 0 }
        if {abs($got - $want) > 1e-9 * max(abs($want), 1e-3)} { return 0 }
    }
    return 1
}
customMatch near near

# Source lines of a schedule as a dict of source name and value
proc source_values {schedule} {
    set values {}
    foreach line [split [trimbench::sources $schedule] \n] {
        regexp {^(\S+)\s+\S+\s+0\s+(.*)$} $line -> name value
        dict set values $name $value
    }
    return $values
}

# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------
test schedule-1.1 {segments expand to frames, dc_ff and code default to 0} -body {
    trimbench::expand {{frames 2 dc_ff 20 code -8} {frames 1}}
} -result {{dc_ff 20 code -8} {dc_ff 20 code -8} {dc_ff 0 code 0}}

test schedule-2.1 {an unknown key fails} -body {
    trimbench::expand {{frames 2 dc 20}}
} -returnCodes error -result {schedule: unknown key "dc", expected one of frames, dc_ff, code}

test schedule-2.2 {a segment without a frame count fails} -body {
    trimbench::expand {{dc_ff 20 code 3}}
} -returnCodes error -match glob -result {*has no frame count}

test schedule-2.3 {a zero or garbled frame count fails} -body {
    list [catch {trimbench::expand {{frames 0}}} one] $one \
         [catch {trimbench::expand {{frames two}}} two] $two
} -result {1 {schedule: frame count "0" is not a positive integer} 1 {schedule: frame count "two" is not a positive integer}}

test schedule-2.4 {a code beyond 15 or a garbled dC fails} -body {
    list [catch {trimbench::expand {{frames 1 code 16}}} one] $one \
         [catch {trimbench::expand {{frames 1 dc_ff 2O}}} two] $two
} -result {1 {trim pins: code "16" is not an integer from -15 to 15} 1 {schedule: dc_ff "2O" is not a number}}

test schedule-2.5 {an odd segment or no segment fails} -body {
    list [catch {trimbench::expand {{frames 1 code}}} one] $one \
         [catch {trimbench::expand {}} two] $two
} -result {1 {schedule: segment "frames 1 code" is not a list of keys and values} 1 {schedule: no frames}}

# ----------------------------------------------------------------------------
# Pin levels and sources
# ----------------------------------------------------------------------------
test pins-1.1 {TRIM4 to TRIM0 of codes of both signs} -body {
    list [trimbench::pin_levels 8] [trimbench::pin_levels -8] \
         [trimbench::pin_levels 5] [trimbench::pin_levels -13] [trimbench::pin_levels 0]
} -result {{0 1 0 0 0} {1 1 0 0 0} {0 0 1 0 1} {1 1 1 0 1} {0 0 0 0 0}}

test sources-1.1 {two frames: sensor in its frame, pins one frame earlier} -body {
    source_values {{frames 1 dc_ff 20 code 3} {frames 1 dc_ff -20 code -2}}
} -result {vdcp {pwl(0 20 {tchange+tframe} 20 {tchange+tframe+1n} -20)} vdcn {pwl(0 -20 {tchange+tframe} -20 {tchange+tframe+1n} 20)} vtest 0 vstep 0 vtrim4 {pwl(0 0 {tchange} 0 {tchange+1n} {vdd})} vtrim3 0 vtrim2 0 vtrim1 {pwl(0 0 {tramp} {vdd})} vtrim0 {pwl(0 0 {tramp} {vdd} {tchange} {vdd} {tchange+1n} 0)}}

test sources-1.2 {a swapped sign of the code shows on TRIM4 alone} -body {
    set plus  [source_values {{frames 1} {frames 1 code 6}}]
    set minus [source_values {{frames 1} {frames 1 code -6}}]
    set differ {}
    dict for {name value} $plus {
        if {$value ne [dict get $minus $name]} {
            lappend differ $name $value [dict get $minus $name]
        }
    }
    set differ
} -result {vtrim4 0 {pwl(0 0 {tchange} 0 {tchange+1n} {vdd})}}

test sources-1.3 {later changes, a constant sensor and a pin high throughout} -body {
    set values [source_values {{frames 3 dc_ff 20 code 1} {frames 2 dc_ff 20 code 0} {frames 1 dc_ff 20 code 1}}]
    list [dict get $values vdcp] [dict get $values vdcn] [dict get $values vtrim0]
} -result {20 -20 {pwl(0 0 {tramp} {vdd} {tchange+2*tframe} {vdd} {tchange+2*tframe+1n} 0 {tchange+4*tframe} 0 {tchange+4*tframe+1n} {vdd})}}

test sources-1.4 {the die schedule changes pins for frames 3, 5 and 7 and the sensor in frame 5} -body {
    set values [source_values {{frames 3 dc_ff 20} {frames 2 dc_ff 20 code -8}
                               {frames 2 dc_ff -20} {frames 2 dc_ff -20 code 8}}]
    list [dict get $values vdcp] [dict get $values vtrim4] [dict get $values vtrim3]
} -result {{pwl(0 20 {tchange+5*tframe} 20 {tchange+5*tframe+1n} -20)} {pwl(0 0 {tchange+2*tframe} 0 {tchange+2*tframe+1n} {vdd} {tchange+4*tframe} {vdd} {tchange+4*tframe+1n} 0)} {pwl(0 0 {tchange+2*tframe} 0 {tchange+2*tframe+1n} {vdd} {tchange+4*tframe} {vdd} {tchange+4*tframe+1n} 0 {tchange+6*tframe} 0 {tchange+6*tframe+1n} {vdd})}}

test sources-2.1 {an unknown key fails before any text is written} -body {
    trimbench::sources {{frames 1 dc_ff 20} {frames 1 trim 3}}
} -returnCodes error -match glob -result {schedule: unknown key "trim"*}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
test inline-1.1 {nested includes read in, $ROOT replaced, .end dropped} -body {
    set text [trimbench::inline [file join $cases trimbench_fixture.inc]]
    list [regexp {(?n)^rpart a b 1k$} $text] [string first {$ROOT} $text] \
         [regexp -nocase {(?n)^\s*\.(include|end)\M} $text] \
         [string first "\[\"$trimbench::root/build/rtl/sequencer.vvp\"\]" $text]
} -match glob -result {1 -1 0 [1-9]*}

test inline-2.1 {a missing include fails} -body {
    trimbench::inline [file join $cases trimbench_missing.inc]
} -returnCodes error -match glob -result {deck: included file */trimbench_absent.inc: no such file}

test inline-2.2 {a file that includes itself fails} -body {
    trimbench::inline [file join $cases trimbench_loop.inc]
} -returnCodes error -match glob -result {deck: */trimbench_loop.inc includes itself}

test cosim-1.1 {sim_args points at the link, the target is returned} -body {
    trimbench::cosim_model ".model seq_rtl d_cosim simulation=\"ivlng\" sim_args=\[\"/a/B/seq.vvp\"\] delay=100p" sequencer.vvp
} -result {{.model seq_rtl d_cosim simulation="ivlng" sim_args=["./sequencer.vvp"] delay=100p} /a/B/seq.vvp}

test cosim-2.1 {no d_cosim model, or two, fails} -body {
    set one ".model m d_cosim simulation=\"ivlng\" sim_args=\[\"/a.vvp\"\]"
    list [catch {trimbench::cosim_model ".model m adc_bridge in_low=0.6" x.vvp} none] $none \
         [catch {trimbench::cosim_model "$one\n$one" x.vvp} two] $two
} -result {1 {deck: expected exactly one d_cosim model with sim_args, found 0} 1 {deck: expected exactly one d_cosim model with sim_args, found 2}}

test deck-1.1 {die deck: includes first, frame count and stop, conditions last} -body {
    set text [trimbench::deck "die" {{frames 3 dc_ff 20} {frames 2 dc_ff 20 code -8}
                                     {frames 2 dc_ff -20} {frames 2 dc_ff -20 code 8}} \
                  /h/header.spice /h/cells.spice /k/cells.spice {temp 27 vdd 1.2}]
    set lines [split [string trim $text] \n]
    set includes [lsearch -all -inline -regexp $lines {^\.include}]
    set params [lsearch -all -inline -regexp $lines {^\.param (vdd|nframes)}]
    list [lindex $lines 0] $includes [lindex $params 0] [lindex $params end] \
         [lsearch -all -inline -regexp $lines {^\.temp}] [lindex $lines end] \
         [regexp {sim_args=\["\./sequencer\.vvp"\]} $text] \
         [expr {[lsearch -regexp $lines {^\.temp}] > [lsearch -regexp $lines {^\.param vdd=1\.2$}]}]
} -result {{* die} {{.include "/h/header.spice"} {.include "/h/cells.spice"} {.include "/k/cells.spice"}} {.param nframes=9 tstop=38.95625u} {.param vdd=1.2} {{.temp 27}} .end 1 1}

test deck-1.2 {corner deck keeps the header's temperature and restates its vdd} -body {
    set text [trimbench::deck "corner" {{frames 3 dc_ff 20 code -12} {frames 2 dc_ff -20 code 13}} \
                  /h/header.spice /h/cells.spice /k/cells.spice {vdd 1.08}]
    set lines [split [string trim $text] \n]
    list [lsearch -all -inline -regexp $lines {^\.temp}] \
         [lindex [lsearch -all -inline -regexp $lines {^\.param vdd}] end] \
         [lsearch -all -inline -regexp $lines {^\.param nframes}]
} -result {{} {.param vdd=1.08} {{.param nframes=5 tstop=22.95625u}}}

test stop-1.1 {transient ends 0.3 us after the last scheduled frame} -body {
    list [trimbench::stop_us 9] [trimbench::stop_us 5]
} -match near -result {38.95625 22.95625}

# ----------------------------------------------------------------------------
# Log checks
# ----------------------------------------------------------------------------
test log-1.1 {a clean log passes, every failure line is found} -body {
    lmap name {clean timestep aborted error} {
        trimbench::log_trouble [file join $cases trimbench_$name.log]
    }
} -result {{} {doAnalyses: TRAN:  Timestep too small; time = 1.23e-05, timestep = 1.25e-21: trouble with node "outp"} {run simulation(s) aborted} {Error: no such vector vodk}}

# ----------------------------------------------------------------------------
# Trim procedure on synthetic frames
# ----------------------------------------------------------------------------
# Die model: vod = (dC + offset + trim) * 2*VDD/C_F, where a negative code
# moves dC by code*step_minus (the TRIMN side) and a positive code by
# code*step_plus. Frame 0 has not settled.
proc die_vod {dc offset code step_minus step_plus {cf 264.0} {vdd 1.2}} {
    set trim [expr {$code < 0 ? $code * $step_minus : $code * $step_plus}]
    return [expr {($dc + $offset + $trim) * 2.0 * $vdd / $cf}]
}

proc die_rows {schedule offset step_minus step_plus {cf 264.0} {vdd 1.2}} {
    set rows {}
    set index 0
    foreach frame [trimbench::expand $schedule] {
        set dc [dict get $frame dc_ff]
        set code [dict get $frame code]
        set voc [expr {$index == 0 ? 0.55 : 0.6}]
        lappend rows [list $index [expr {3937.5 + 4000.0 * $index}] \
            [die_vod $dc $offset $code $step_minus $step_plus $cf $vdd] $voc 0 $code $dc]
        incr index
    }
    return $rows
}

set die_schedule {{frames 3 dc_ff 20} {frames 2 dc_ff 20 code -8}
                  {frames 2 dc_ff -20} {frames 2 dc_ff -20 code 8}}

test trimdie-1.1 {unequal steps on the two sides give each imbalance its own code} -body {
    set result [trimbench::trim_die [linosa::frames::from_rows [die_rows $die_schedule 1.0 1.45 1.75]] 264.0 1.2]
    concat [dict get $result discarded] [dict get $result step] [dict get $result pretrim] [dict get $result code]
} -match near -result {1 1.45 1.75 1 1 -14 11}

test trimdie-1.2 {the steps swapped between the sides swap the codes' sizes} -body {
    set result [trimbench::trim_die [linosa::frames::from_rows [die_rows $die_schedule 1.0 1.75 1.45]] 264.0 1.2]
    concat [dict get $result step] [dict get $result code]
} -match near -result {1.75 1.45 -12 13}

test trimdie-1.3 {a nominal 1.6 fF step would give other codes} -body {
    list [linosa::trim::code 21 1.6] [linosa::trim::code -19 1.6]
} -result {-13 12}

test trimdie-1.4 {negative die offset and C_F, VDD other than nominal} -body {
    set result [trimbench::trim_die [linosa::frames::from_rows [die_rows $die_schedule -2.5 1.6 1.6 280.0 1.08]] 280.0 1.08]
    concat [dict get $result pretrim] [dict get $result code]
} -match near -result {-2.5 -2.5 -11 14}

test trimdie-1.5 {channel at tt: three opening frames all fall to settling} -body {
    set frames [linosa::frames::read [file join $cases trimbench_settling.rec]]
    list [lindex [linosa::frames::usable $frames] 1] \
         [catch {trimbench::trim_die $frames 263.712 1.2} message] $message
} -result {3 1 {trim step: frames at code 0 and at code 8 or -8 are needed}}

test trimdie-2.1 {no frames at code 0 of one sign fails} -body {
    trimbench::trim_die [linosa::frames::from_rows [die_rows {{frames 3 dc_ff 20} {frames 2 dc_ff 20 code -8}
        {frames 2 dc_ff -20 code 8}} 1.0 1.45 1.75]] 264.0 1.2
} -returnCodes error -match glob -result {trim step: frames at code 0 and at code 8 or -8 are needed}

test trimdie-2.2 {no frames of one sign fails} -body {
    trimbench::trim_die [linosa::frames::from_rows [die_rows {{frames 3 dc_ff 20} {frames 2 dc_ff 20 code -8}} 1.0 1.45 1.75]] 264.0 1.2
} -returnCodes error -result {no usable frames at negative dC}

test residual-1.1 {residuals follow the imbalance sign, in both orders of size} -body {
    set small_first [trimbench::residuals [linosa::frames::from_rows [die_rows {{frames 3 dc_ff 20 code -14} {frames 2 dc_ff -20 code 11}} 1.0 1.45 1.75]] 264.0 1.2]
    set large_first [trimbench::residuals [linosa::frames::from_rows [die_rows {{frames 3 dc_ff 20 code -14} {frames 2 dc_ff -20 code 11}} 1.0 1.45 1.90]] 264.0 1.2]
    list {*}[dict get $small_first residual] {*}[dict get $large_first residual] [dict get $small_first discarded]
} -match near -result {0.7 0.25 0.7 1.9 1}

# ----------------------------------------------------------------------------
# Whole bench with ngspice replaced
# ----------------------------------------------------------------------------
# A stand-in ngspice copies NAME.rec to frames.txt and NAME.log to its log,
# and exits with the status in NAME.status, for the deck NAME.sp.
set fake [makeDirectory fake]
file mkdir [file join $fake bin] [file join $fake root benches] [file join $fake root build rtl] \
           [file join $fake run] [file join $fake pdk ihp-sg13g2 libs.ref sg13g2_stdcell spice]
set script [file join $fake bin ngspice]
set channel [open $script w]
puts $channel "#!/bin/sh
name=\$(basename \"\$2\" .sp)
\[ -f \"$fake/\$name.log\" \] && cat \"$fake/\$name.log\"
\[ -f \"$fake/\$name.rec\" \] && cp \"$fake/\$name.rec\" frames.txt
exit \$(cat \"$fake/\$name.status\" 2>/dev/null || echo 0)"
close $channel
file attributes $script -permissions 0755
file copy -force [file join $cases trimbench_fixture.inc] [file join $fake root benches channel.inc]
file copy -force [file join $cases trimbench_part.inc] [file join $fake root benches]
close [open [file join $fake root build rtl sequencer.vvp] w]
close [open [file join $fake header.spice] w]
close [open [file join $fake pdk ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice] w]

proc contents {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc write_record {path rows} {
    set channel [open $path w]
    puts $channel "# frame t_ns vod voc test trim dc_ff"
    foreach row $rows {
        puts $channel [join $row]
    }
    close $channel
}

proc fake_bench {body} {
    global fake cases
    set saved [array get ::env]
    set directory [pwd]
    set real_root $trimbench::root
    set ::env(PATH) [file join $fake bin]:$::env(PATH)
    array set ::env [list SIGNOFF_DIR [file join $fake run] SIGNOFF_HEADER [file join $fake header.spice] \
        SIGNOFF_NETLIST [file join $cases osa_cf.spice] SIGNOFF_CAP typ SIGNOFF_TEMP 27 \
        SIGNOFF_VDD 1.2 PDK_ROOT [file join $fake pdk]]
    set trimbench::root [file join $fake root]
    try {
        uplevel 1 $body
    } finally {
        array unset ::env
        array set ::env $saved
        set trimbench::root $real_root
        cd $directory
        file delete {*}[glob -nocomplain [file join $fake trim_*]]
    }
}

set cf_case [linosa::gain::cf_mean_ff [file join $cases osa_cf.spice] typ 27]
set bench_schedule [trimbench::die_schedule]
set corner_schedule [trimbench::corner_schedule -14 11]

test schedule-3.1 {die and corner runs: settling frames, then the steps and both signs} -body {
    list [lmap frame [trimbench::expand $bench_schedule] {dict values $frame}] \
         [lmap frame [trimbench::expand $corner_schedule] {dict values $frame}]
} -result {{{20 0} {20 0} {20 0} {20 -8} {20 -8} {-20 0} {-20 0} {-20 8} {-20 8}} {{20 -14} {20 -14} {20 -14} {-20 11} {-20 11}}}

test bench-1.1 {whole bench prints every figure from the two records} -body {
    fake_bench {
        write_record [file join $fake trim_die.rec] [die_rows $bench_schedule 1.0 1.45 1.75 $cf_case]
        write_record [file join $fake trim_corner.rec] [die_rows $corner_schedule 1.0 1.45 1.75 $cf_case]
        trimbench::run
        list [file type [file join $fake run sequencer.vvp]] \
             [file exists [file join $fake run trim_die.frames]] \
             [regexp {sim_args=\["\./sequencer\.vvp"\]} [contents [file join $fake run trim_die.sp]]]
    }
} -match glob -output {frames_discarded = 1
frames_discarded = 1
step_ff = 1.45
step_ff = 1.75
pretrim_ff = 1
pretrim_ff = 1
code_plus = -14
code_minus = 11
residual_ff = 0.7
residual_ff = 0.25
cpu_trim_s = *
cpu_corner_s = *
} -result {link 1 1}

test bench-2.1 {a missing environment variable fails} -body {
    fake_bench {
        unset ::env(SIGNOFF_NETLIST)
        trimbench::run
    }
} -returnCodes error -result {environment variable SIGNOFF_NETLIST is not set}

test bench-2.2 {an ngspice exit status other than 0 fails} -body {
    fake_bench {
        write_record [file join $fake trim_die.rec] [die_rows $bench_schedule 1.0 1.45 1.75 $cf_case]
        write_text [file join $fake trim_die.status] 1
        trimbench::run
    }
} -returnCodes error -match glob -result {ngspice on trim_die.sp exited with 1, see */trim_die.log}

test bench-2.3 {a log with Timestep too small fails} -body {
    fake_bench {
        write_record [file join $fake trim_die.rec] [die_rows $bench_schedule 1.0 1.45 1.75 $cf_case]
        file copy [file join $cases trimbench_timestep.log] [file join $fake trim_die.log]
        trimbench::run
    }
} -returnCodes error -match glob -result {ngspice on trim_die.sp: "doAnalyses: TRAN:  Timestep too small*", see *}

test bench-2.4 {no frame record fails} -body {
    fake_bench {
        trimbench::run
    }
} -returnCodes error -result {ngspice on trim_die.sp wrote no frame record}

test bench-2.5 {fewer frames than scheduled fail} -body {
    fake_bench {
        write_record [file join $fake trim_die.rec] [lrange [die_rows $bench_schedule 1.0 1.45 1.75 $cf_case] 0 7]
        trimbench::run
    }
} -returnCodes error -match glob -result {frame record trim_die.frames: 8 frames, 9 scheduled}

test bench-2.6 {a record at other codes than scheduled fails} -body {
    fake_bench {
        write_record [file join $fake trim_die.rec] [die_rows {{frames 3 dc_ff 20} {frames 2 dc_ff 20 code 8}
            {frames 2 dc_ff -20} {frames 2 dc_ff -20 code -8}} 1.0 1.45 1.75 $cf_case]
        trimbench::run
    }
} -returnCodes error -result {frame record trim_die.frames: frame 3 at code 8, -8 scheduled}

test bench-2.7 {a repeated sampling time, as a failed measure leaves, fails} -body {
    fake_bench {
        set rows [die_rows $bench_schedule 1.0 1.45 1.75 $cf_case]
        lset rows 8 1 [lindex $rows 7 1]
        write_record [file join $fake trim_die.rec] $rows
        trimbench::run
    }
} -returnCodes error -result {frame record trim_die.frames: frame 8 comes 0.0 ns after the one before}

test bench-2.8 {a garbled record fails} -body {
    fake_bench {
        file copy [file join $cases frames_garbled.rec] [file join $fake trim_die.rec]
        trimbench::run
    }
} -returnCodes error -match glob -result {frame record trim_die.frames*}

# ----------------------------------------------------------------------------
# Test report
# ----------------------------------------------------------------------------
# Test frames: sensor at rest, frame 0 unsettled, response r at polarity 0
# and -r at polarity 1
proc test_rows {response count} {
    set rows {}
    for {set index 0} {$index < $count} {incr index} {
        set voc [expr {$index == 0 ? 0.55 : 0.6}]
        set vod [expr {$index % 2 ? -$response : $response}]
        lappend rows [list $index [expr {3937.5 + 4000.0 * $index}] $vod $voc 1 15 0]
    }
    return $rows
}

test report-1.1 {three-step record alone: response, error and C_T/C_F} -setup {
    set folder [makeDirectory report_three]
    write_record [file join $folder steps3.frames] [test_rows 0.396 6]
} -body {
    testreport::report $folder 1.2
} -cleanup {
    removeDirectory report_three
} -output {steps3_response_v = 0.396
steps3_response_error_pct = -1
ct_over_cf = 0.165
} -result {}

# Capacitors with beta = 264/5280 = 0.05: no series capacitance at B, and
# 5016 fF at X
set capacitors {cf_ff 264 cosa_ff 2000 cb_ff 0 c0_ff 900 cpar_ff 2500 ccm_ff 900
                ctrim_ff 0 ct_ff 44 cxo_ff 672}

test report-1.2 {both records: epsilon, loop gain and OTA gain} -setup {
    set folder [makeDirectory report_both]
    # epsilon 0.1: r1 = 0.4*0.9, r3 = 0.4*0.999; A = 9/0.05 = 180
    write_record [file join $folder steps1.frames] [test_rows 0.36 6]
    write_record [file join $folder steps3.frames] [test_rows 0.3996 6]
} -body {
    testreport::report $folder 1.2 $capacitors
} -cleanup {
    removeDirectory report_both
} -output {steps1_response_v = 0.36
steps1_response_error_pct = -10
steps3_response_v = 0.3996
steps3_response_error_pct = -0.1
ct_over_cf = 0.1665
epsilon = 0.1
loop_gain = 9
beta = 0.05
ota_gain_db = 45.1055
} -result {}

test report-1.4 {both records without the die's capacitors fail at the OTA gain} -setup {
    set folder [makeDirectory report_no_caps]
    write_record [file join $folder steps1.frames] [test_rows 0.36 6]
    write_record [file join $folder steps3.frames] [test_rows 0.3996 6]
} -body {
    testreport::report $folder 1.2
} -cleanup {
    removeDirectory report_no_caps
} -returnCodes error -match glob -output {*loop_gain = 9
} -result {the OTA gain needs the die's capacitors for beta}

test report-1.3 {VDD scales the design response} -setup {
    set folder [makeDirectory report_vdd]
    write_record [file join $folder steps3.frames] [test_rows 0.3564 6]
} -body {
    testreport::report $folder 1.08
} -cleanup {
    removeDirectory report_vdd
} -output {steps3_response_v = 0.3564
steps3_response_error_pct = -1
ct_over_cf = 0.165
} -result {}

test report-2.1 {no record fails} -setup {
    set folder [makeDirectory report_none]
} -body {
    testreport::report $folder 1.2
} -cleanup {
    removeDirectory report_none
} -returnCodes error -match glob -result {no frame record steps1.frames or steps3.frames in *}

test report-2.2 {a garbled record fails} -setup {
    set folder [makeDirectory report_garbled]
    file copy [file join $cases frames_garbled.rec] [file join $folder steps1.frames]
} -body {
    testreport::report $folder 1.2
} -cleanup {
    removeDirectory report_garbled
} -returnCodes error -match glob -result {frame record *steps1.frames*}

test report-2.3 {a garbled VDD fails} -setup {
    set folder [makeDirectory report_bad_vdd]
    write_record [file join $folder steps3.frames] [test_rows 0.396 6]
} -body {
    testreport::report $folder 1,2
} -cleanup {
    removeDirectory report_bad_vdd
} -returnCodes error -match glob -result {*vdd "1,2" is not a positive number}

test report-2.4 {the script fails without a record} -setup {
    set folder [makeDirectory report_script]
} -body {
    list [catch {exec [info nameofexecutable] [file join $root tcl test_report.tcl] $folder} message] $message
} -cleanup {
    removeDirectory report_script
} -match glob -result {1 {*test_report.tcl: no frame record steps1.frames or steps3.frames in *}}

removeDirectory fake
cleanupTests
