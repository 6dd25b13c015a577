# ----------------------------------------------------------------------------
# trim_bench.tcl : trim procedure on one die, residual at the corner
# ----------------------------------------------------------------------------
lappend auto_path [file dirname [file normalize [info script]]]
package require linosa

namespace eval trimbench {
    variable root        [file dirname [file dirname [file normalize [info script]]]]
    variable fixture     benches/channel.inc
    variable stdcells    ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
    variable cosim_link  sequencer.vvp

    # Frame timing of the fixture, us
    variable start_us    2.65625
    variable frame_us    4.0
    variable tail_us     0.3

    variable keys        {frames dc_ff code}
    variable imbalance   20
    variable settle      3
    variable die_temp    27
    variable die_vdd     1.2
    variable environment {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CAP
                          SIGNOFF_TEMP SIGNOFF_VDD PDK_ROOT}
}

# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------
# A schedule is a list of segments, each a dict of frames (a count), dc_ff
# (the bench imbalance) and code (the signed trim code on the pins), with
# dc_ff and code 0 where left out. Returns one dict of dc_ff and code for
# every frame.
proc trimbench::expand {schedule} {
    variable keys
    set frames {}
    foreach segment $schedule {
        if {[catch {dict size $segment}]} {
            error "schedule: segment \"$segment\" is not a list of keys and values"
        }
        foreach key [dict keys $segment] {
            if {$key ni $keys} {
                error "schedule: unknown key \"$key\", expected one of [join $keys {, }]"
            }
        }
        set segment [dict merge {dc_ff 0 code 0} $segment]
        if {![dict exists $segment frames]} {
            error "schedule: segment \"$segment\" has no frame count"
        }
        set count [dict get $segment frames]
        if {![string is integer -strict $count] || $count < 1} {
            error "schedule: frame count \"$count\" is not a positive integer"
        }
        set dc [dict get $segment dc_ff]
        if {![string is double -strict $dc]} {
            error "schedule: dc_ff \"$dc\" is not a number"
        }
        set code [dict get $segment code]
        linosa::trim::pins $code
        for {set index 0} {$index < $count} {incr index} {
            lappend frames [dict create dc_ff $dc code $code]
        }
    }
    if {[llength $frames] == 0} {
        error "schedule: no frames"
    }
    return $frames
}

# Schedule of the die run. Each run opens with settle frames at the first
# setting, because the output common mode takes a frame or two after
# power-up to come within 1 mV of its final value.
proc trimbench::die_schedule {} {
    variable imbalance
    variable settle
    return [list \
        [list frames $settle dc_ff $imbalance code 0] \
        [list frames 2 dc_ff $imbalance code -8] \
        [list frames 2 dc_ff [expr {-$imbalance}] code 0] \
        [list frames 2 dc_ff [expr {-$imbalance}] code 8]]
}

# Schedule of the corner run at the codes found on the die
proc trimbench::corner_schedule {code_plus code_minus} {
    variable imbalance
    variable settle
    return [list \
        [list frames $settle dc_ff $imbalance code $code_plus] \
        [list frames 2 dc_ff [expr {-$imbalance}] code $code_minus]]
}

# Levels (0 or 1) of TRIM4 to TRIM0 for a signed code.
proc trimbench::pin_levels {code} {
    set pins [linosa::trim::pins $code]
    set levels {}
    foreach bit {4 3 2 1 0} {
        lappend levels [expr {($pins >> $bit) & 1}]
    }
    return $levels
}

# ----------------------------------------------------------------------------
# Source text
# ----------------------------------------------------------------------------
# Time of the change for frame k, as a fixture expression
proc trimbench::change_time {k} {
    switch -- $k {
        0       { return tchange }
        1       { return tchange+tframe }
        default { return tchange+$k*tframe }
    }
}

# Value of a mode-pin source from its level (0 or 1) in every frame. A pin
# high in frame 0 ramps with the supply. The level of frame k is set during
# RST of frame k - 1, because the pins are registered in cycle 0.
proc trimbench::pin_source {levels} {
    if {[lsearch -exact -not $levels 0] < 0} {
        return 0
    }
    set points [expr {[lindex $levels 0] ? "0 0 {tramp} {vdd}" : "0 0"}]
    set previous [lindex $levels 0]
    for {set k 1} {$k < [llength $levels]} {incr k} {
        set level [lindex $levels $k]
        if {$level != $previous} {
            set at [change_time [expr {$k - 1}]]
            append points " {$at} [level_text $previous] {$at+1n} [level_text $level]"
        }
        set previous $level
    }
    return "pwl($points)"
}

proc trimbench::level_text {level} {
    return [expr {$level ? "{vdd}" : 0}]
}

# Value of a sensor source from its value in every frame. The value of frame
# k is set during RST of frame k, while EXC is low.
proc trimbench::sensor_source {values} {
    if {[llength [lsort -unique -real $values]] == 1} {
        return [format %g [lindex $values 0]]
    }
    set previous [lindex $values 0]
    set points "0 [format %g $previous]"
    for {set k 1} {$k < [llength $values]} {incr k} {
        set value [lindex $values $k]
        if {$value != $previous} {
            set at [change_time $k]
            append points " {$at} [format %g $previous] {$at+1n} [format %g $value]"
        }
        set previous $value
    }
    return "pwl($points)"
}

# Source lines of the fixture for a schedule: the sensor (dcp = +dC and
# dcn = -dC), TEST and SINGLE_STEP low, and the TRIM pins.
proc trimbench::sources {schedule} {
    set frames [expand $schedule]
    set plus {}
    set minus {}
    set pins {}
    foreach frame $frames {
        set dc [dict get $frame dc_ff]
        lappend plus $dc
        lappend minus [expr {-$dc}]
        lappend pins [pin_levels [dict get $frame code]]
    }

    set lines [list \
        [format "%-7s%-10s%s %s" vdcp dcp 0 [sensor_source $plus]] \
        [format "%-7s%-10s%s %s" vdcn dcn 0 [sensor_source $minus]] \
        [format "%-7s%-10s%s %s" vtest test_src 0 0] \
        [format "%-7s%-10s%s %s" vstep step_src 0 0]]
    foreach bit {4 3 2 1 0} position {0 1 2 3 4} {
        set levels {}
        foreach frame_pins $pins {
            lappend levels [lindex $frame_pins $position]
        }
        lappend lines [format "%-7s%-10s%s %s" vtrim$bit trim${bit}_src 0 [pin_source $levels]]
    }
    return [join $lines \n]
}

# End of the transient for a frame count, in us
proc trimbench::stop_us {count} {
    variable start_us
    variable frame_us
    variable tail_us
    return [expr {$start_us + $count * $frame_us + $tail_us}]
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# Text of a SPICE file with its .include files read in (a relative path from
# the including file's folder) and $ROOT replaced by the project's root.
proc trimbench::inline {path {seen {}}} {
    variable root
    set path [file normalize $path]
    if {$path in $seen} {
        error "deck: $path includes itself"
    }
    set text [linosa::read_text $path "deck: included file $path"]
    set text [string map [list {${ROOT}} $root {$ROOT} $root] $text]

    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.inc(?:lude)?\s+["']?([^"'\s]+)["']?\s*$} $line -> name]} {
            set name [file join [file dirname $path] $name]
            lappend lines "* [file tail $name]" [inline $name [linsert $seen end $path]]
        } elseif {![regexp -nocase {^\s*\.end\s*$} $line]} {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# Points the d_cosim model at the link name in the run folder, since ngspice
# lowers the case of a sim_args path. Returns the deck and the file named.
proc trimbench::cosim_model {text link} {
    set pattern {(?n)^(\.model\s.*\md_cosim\M.*sim_args\s*=\s*\[\s*")([^"]+)(")}
    set found [regexp -all -inline $pattern $text]
    if {[llength $found] != 4} {
        error "deck: expected exactly one d_cosim model with sim_args, found [expr {[llength $found] / 4}]"
    }
    set target [lindex $found 2]
    regsub $pattern $text "\\1./$link\\3" text
    return [list $text $target]
}

# Whole deck for a schedule. conditions holds temp (left out for the
# header's own) and vdd.
proc trimbench::deck {title schedule header netlist stdcells conditions} {
    variable root
    variable fixture
    variable cosim_link
    set count [llength [expand $schedule]]
    lassign [cosim_model [inline [file join $root $fixture]] $cosim_link] body

    set lines [list "* $title" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        ".include \"$stdcells\"" \
        "" \
        ".param nframes=$count tstop=[format %.8g [stop_us $count]]u" \
        $body \
        "" \
        "* [string repeat - 76]" \
        "* Sensor and pins" \
        "* [string repeat - 76]" \
        [sources $schedule] \
        "" \
        "* [string repeat - 76]" \
        "* Conditions" \
        "* [string repeat - 76]" \
        "* The fixture sets its own vdd, so the run's conditions are restated last."]
    return [join [concat $lines [closing $conditions]] \n]\n
}

# Last lines of a deck whose included files set their own vdd: the run's
# conditions (temp, left out for the header's own, and vdd) and .end.
proc trimbench::closing {conditions} {
    set lines {}
    if {[dict exists $conditions temp]} {
        lappend lines ".temp [dict get $conditions temp]"
    }
    lappend lines ".param vdd=[dict get $conditions vdd]"
    lappend lines "* ngspice loses one of the last parameters for each name defined twice,"
    lappend lines "* so spare ones come last."
    set spares {}
    for {set index 0} {$index < 20} {incr index} {
        lappend spares spare$index=0
    }
    lappend lines ".param [join $spares]" ".end"
    return $lines
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# First line of an ngspice log that voids the run, or "" for none.
proc trimbench::log_trouble {path} {
    foreach line [split [linosa::read_text $path "ngspice log $path"] \n] {
        if {[regexp {Error|ERROR|error:|^\s*Fatal|Timestep too small|simulation\(s\) aborted} $line]} {
            return [string trim $line]
        }
    }
    return ""
}

# Runs ngspice on name.sp in the current folder into name.log, checks the
# log and keeps the frame record as name.frames. Returns the CPU seconds.
proc trimbench::simulate {name} {
    file delete frames.txt $name.frames $name.cpu
    set status 0
    if {[catch {exec /usr/bin/time -o $name.cpu -f "%U %S" ngspice -b $name.sp >& $name.log} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "ngspice on $name.sp did not run: $message"
        }
        set status [lindex $code 2]
    }
    if {$status != 0} {
        error "ngspice on $name.sp exited with $status, see [file join [pwd] $name.log]"
    }
    set trouble [log_trouble $name.log]
    if {$trouble ne ""} {
        error "ngspice on $name.sp: \"$trouble\", see [file join [pwd] $name.log]"
    }
    if {![file isfile frames.txt]} {
        error "ngspice on $name.sp wrote no frame record"
    }
    file rename frames.txt $name.frames

    set channel [open $name.cpu r]
    set times [lindex [split [string trim [read $channel]] \n] end]
    close $channel
    lassign $times user system
    if {![string is double -strict $user] || ![string is double -strict $system]} {
        error "CPU time of $name.sp unreadable: \"$times\""
    }
    return [expr {$user + $system}]
}

# Reads a frame record and checks it against its schedule: every scheduled
# frame present, one frame period apart, with the code and dC scheduled.
proc trimbench::record {path schedule} {
    variable frame_us
    set frames [linosa::frames::read $path]
    set planned [expand $schedule]
    if {[llength $frames] < [llength $planned]} {
        error "frame record $path: [llength $frames] frames, [llength $planned] scheduled"
    }
    set frames [lrange $frames 0 [llength $planned]-1]
    set previous {}
    foreach frame $frames plan $planned {
        set index [dict get $frame frame]
        if {[dict get $frame trim] != [dict get $plan code]} {
            error "frame record $path: frame $index at code [dict get $frame trim], [dict get $plan code] scheduled"
        }
        if {abs([dict get $frame dc_ff] - [dict get $plan dc_ff]) > 1e-6} {
            error "frame record $path: frame $index at dC [dict get $frame dc_ff] fF, [dict get $plan dc_ff] fF scheduled"
        }
        if {$previous ne ""} {
            set period [expr {[dict get $frame t_ns] - [dict get $previous t_ns]}]
            if {abs($period - 1000.0 * $frame_us) > 1.0} {
                error "frame record $path: frame $index comes $period ns after the one before"
            }
        }
        set previous $frame
    }
    return $frames
}

# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------
# Usable frames of one imbalance sign (1 or -1).
proc trimbench::of_sign {frames sign} {
    set chosen {}
    foreach frame $frames {
        if {[dict get $frame dc_ff] * $sign > 0} {
            lappend chosen $frame
        }
    }
    if {[llength $chosen] == 0} {
        error "no usable frames at [expr {$sign > 0 ? {positive} : {negative}}] dC"
    }
    return $chosen
}

# Trim procedure on the die's record. Each imbalance is trimmed with the
# step of the side its code drives (code -8 for positive dC, +8 for
# negative). Returns a dict of discarded, and of step, pretrim and code,
# each a list for the positive and the negative imbalance.
proc trimbench::trim_die {frames cf_ff vdd} {
    lassign [linosa::frames::usable $frames] kept discarded
    set result [dict create discarded $discarded]
    foreach sign {1 -1} {
        set side [of_sign $kept $sign]
        set step [linosa::trim::step $side $cf_ff $vdd]
        set zero [linosa::frames::select $side trim 0]
        if {[llength $zero] == 0} {
            error "no usable frames at code 0 and [expr {$sign > 0 ? {positive} : {negative}}] dC"
        }
        set offset [linosa::trim::offset_ff $zero $cf_ff $vdd]
        set imbalance [linosa::frames::common $zero dc_ff "pretrim offset"]
        dict lappend result step $step
        dict lappend result pretrim [expr {$offset - $imbalance}]
        dict lappend result code [linosa::trim::code $offset $step]
    }
    return $result
}

# Offset left at the trimmed codes. Returns a dict of discarded and of
# residual, a list for the positive and the negative imbalance.
proc trimbench::residuals {frames cf_ff vdd} {
    lassign [linosa::frames::usable $frames] kept discarded
    set result [dict create discarded $discarded]
    foreach sign {1 -1} {
        dict lappend result residual [linosa::trim::offset_ff [of_sign $kept $sign] $cf_ff $vdd]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
proc trimbench::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Fails unless every variable of names is set in the environment.
proc trimbench::require_environment {names} {
    foreach name $names {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "environment variable $name is not set"
        }
    }
}

# Links the compiled sequencer that the fixture's d_cosim model names into
# the current folder.
proc trimbench::link_sequencer {} {
    variable root
    variable fixture
    variable cosim_link
    set target [lindex [cosim_model [inline [file join $root $fixture]] $cosim_link] 1]
    if {![file isfile $target]} {
        error "$target does not exist (make build/rtl/sequencer.vvp)"
    }
    file delete $cosim_link
    file link -symbolic $cosim_link $target
}

proc trimbench::run {} {
    variable environment
    variable stdcells
    variable die_temp
    variable die_vdd

    require_environment $environment
    set folder  [file normalize $::env(SIGNOFF_DIR)]
    set header  [file normalize $::env(SIGNOFF_HEADER)]
    set netlist [file normalize $::env(SIGNOFF_NETLIST)]
    set library [file join $::env(PDK_ROOT) $stdcells]
    foreach path [list $header $netlist $library] {
        if {![file isfile $path]} {
            error "$path does not exist"
        }
    }
    cd $folder

    link_sequencer

    # Die at 27 C and 1.2 V
    set die_schedule [die_schedule]
    write_file trim_die.sp [deck "trim procedure on the die at $die_temp C and $die_vdd V" \
        $die_schedule $header $netlist $library [list temp $die_temp vdd $die_vdd]]
    set cpu_die [simulate trim_die]
    set frames [record trim_die.frames $die_schedule]
    set cf_die [linosa::gain::cf_mean_ff $netlist $::env(SIGNOFF_CAP) $die_temp]
    set die [trim_die $frames $cf_die $die_vdd]
    lassign [dict get $die code] code_plus code_minus

    # Same die at the corner
    set vdd $::env(SIGNOFF_VDD)
    set corner_schedule [corner_schedule $code_plus $code_minus]
    write_file trim_corner.sp [deck "trimmed die at the corner" \
        $corner_schedule $header $netlist $library [list vdd $vdd]]
    set cpu_corner [simulate trim_corner]
    set frames [record trim_corner.frames $corner_schedule]
    set cf_corner [linosa::gain::cf_mean_ff $netlist $::env(SIGNOFF_CAP) $::env(SIGNOFF_TEMP)]
    set corner [residuals $frames $cf_corner $vdd]

    figure frames_discarded [dict get $die discarded]
    figure frames_discarded [dict get $corner discarded]
    foreach name {step pretrim} {
        foreach value [dict get $die $name] {
            figure ${name}_ff $value
        }
    }
    figure code_plus $code_plus
    figure code_minus $code_minus
    foreach value [dict get $corner residual] {
        figure residual_ff $value
    }
    figure cpu_trim_s $cpu_die
    figure cpu_corner_s $cpu_corner
}

proc trimbench::write_file {path text} {
    set channel [open $path w]
    try {
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
}

# Runs as a bench only when started as a script, so tests can source it.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {trimbench::run} message]} {
        puts stderr "trim_bench.tcl: $message"
        exit 1
    }
}
