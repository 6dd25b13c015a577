# ----------------------------------------------------------------------------
# testmode.tcl : test-mode response and loop gain of the channel
# ----------------------------------------------------------------------------
namespace eval linosa::testmode {}

# Test-mode response from usable frames, which keep the polarity that
# frames::read gave them. Successive test frames of opposite polarity are
# paired, each pair giving (vod(polarity 0) - vod(polarity 1)) / 2.
# Returns a list of the mean differential response in V and its error in
# percent against the design response 2*VDD*C_T/C_F.
proc linosa::testmode::response {frames cf_ff vdd ct_ff} {
    set what "test response"
    linosa::frames::require_positive $cf_ff cf_ff $what
    linosa::frames::require_positive $vdd vdd $what
    linosa::frames::require_positive $ct_ff ct_ff $what

    set tests [linosa::frames::select $frames test 1]
    set halves {}
    set previous {}
    foreach frame $tests {
        if {![dict exists $frame polarity] || [dict get $frame polarity] ni {0 1}} {
            error "$what: frame [dict get $frame frame] carries no polarity"
        }
        if {$previous ne ""
                && [dict get $frame frame] == [dict get $previous frame] + 1
                && [dict get $frame polarity] != [dict get $previous polarity]} {
            if {[dict get $frame polarity] == 0} {
                lassign [list $frame $previous] positive negative
            } else {
                lassign [list $previous $frame] positive negative
            }
            set half [expr {([dict get $positive vod] - [dict get $negative vod]) / 2.0}]
            if {$half <= 0} {
                error "$what: polarity 0 frame [dict get $positive frame] does not read above polarity 1 frame [dict get $negative frame], so the test response has the wrong sign"
            }
            lappend halves $half
        }
        set previous $frame
    }
    if {[llength $halves] == 0} {
        error "$what: no successive test frames of opposite polarity"
    }

    set measured [linosa::frames::mean $halves]
    set design [expr {2.0 * $vdd * $ct_ff / $cf_ff}]
    return [list $measured [expr {100.0 * ($measured / $design - 1.0)}]]
}

# Effective loop gain from the one-step and three-step test responses. With
# r1 = ideal*(1 - e) and r3 = ideal*(1 - e^3), r1/r3 = 1/(1 + e + e^2).
# Returns a list of epsilon and A*beta = (1 - epsilon)/epsilon.
proc linosa::testmode::loop_gain {one_step three_step} {
    set what "loop gain"
    linosa::frames::require_positive $one_step one_step $what
    linosa::frames::require_positive $three_step three_step $what

    set ratio [expr {double($one_step) / $three_step}]
    if {$ratio >= 1.0} {
        error "$what: the one-step result $one_step is not below the three-step result $three_step"
    }
    if {$ratio <= 1.0 / 3.0} {
        error "$what: the one-step result $one_step is a third or less of the three-step result $three_step"
    }
    set epsilon [expr {(sqrt(4.0 / $ratio - 3.0) - 1.0) / 2.0}]
    return [list $epsilon [expr {(1.0 - $epsilon) / $epsilon}]]
}
