# ----------------------------------------------------------------------------
# trim.tcl : offset, trim step and trim code search
# ----------------------------------------------------------------------------
namespace eval linosa::trim {
    variable largest_code 15
}

# Input offset in fF of dC from usable normal frames at one code and one
# dC, as mean(vod)*C_F/(2*VDD). The sensor imbalance of the frames is part
# of the offset that trim cancels.
proc linosa::trim::offset_ff {frames cf_ff vdd} {
    set what "offset"
    linosa::frames::require_positive $cf_ff cf_ff $what
    linosa::frames::require_positive $vdd vdd $what
    set normal [linosa::frames::normal $frames $what]
    linosa::frames::common $normal trim $what
    linosa::frames::common $normal dc_ff $what
    set vod [linosa::frames::mean [linosa::frames::column $normal vod]]
    return [expr {$vod * $cf_ff / (2.0 * $vdd)}]
}

# Trim step on the die in fF of dC per code, from usable normal frames at
# code 0 and at code 8 or -8 with the same dC. Where frames at several dC
# pair up, the steps are averaged.
proc linosa::trim::step {frames cf_ff vdd} {
    set what "trim step"
    linosa::frames::require_positive $cf_ff cf_ff $what
    linosa::frames::require_positive $vdd vdd $what
    set normal [linosa::frames::select $frames test 0]

    set zero [linosa::frames::select $normal trim 0]
    set plus [linosa::frames::select $normal trim 8]
    set minus [linosa::frames::select $normal trim -8]
    if {[llength $plus] > 0 && [llength $minus] > 0} {
        error "$what: frames at both code 8 and code -8"
    }
    if {[llength $plus] > 0} {
        set code 8
        set coded $plus
    } else {
        set code -8
        set coded $minus
    }
    if {[llength $zero] == 0 || [llength $coded] == 0} {
        error "$what: frames at code 0 and at code 8 or -8 are needed"
    }

    set steps {}
    foreach dc [lsort -unique -real [linosa::frames::column $zero dc_ff]] {
        set at_code [linosa::frames::select $coded dc_ff $dc]
        if {[llength $at_code] == 0} continue
        set vod_zero [linosa::frames::mean [linosa::frames::column [linosa::frames::select $zero dc_ff $dc] vod]]
        set vod_code [linosa::frames::mean [linosa::frames::column $at_code vod]]
        lappend steps [expr {($vod_code - $vod_zero) / $code * $cf_ff / (2.0 * $vdd)}]
    }
    if {[llength $steps] == 0} {
        error "$what: no dC holds frames at both code 0 and code $code"
    }
    set result [linosa::frames::mean $steps]
    if {$result <= 0} {
        error "$what: the measured step $result fF is not positive, so the trim drives act on the wrong side"
    }
    return $result
}

# Signed code that cancels an offset, both in fF of dC, rounded to the
# nearest code and held within -15 to 15.
proc linosa::trim::code {offset_ff step_ff} {
    variable largest_code
    set what "trim code"
    if {![regexp $linosa::frames::number_pattern $offset_ff]} {
        error "$what: offset \"$offset_ff\" is not a number"
    }
    linosa::frames::require_positive $step_ff step_ff $what
    set wanted [expr {round(-$offset_ff / $step_ff)}]
    return [expr {max(-$largest_code, min($largest_code, $wanted))}]
}

# 5-bit sign-magnitude TRIM pin value of a signed code (bit 4 set for a
# negative code, so that the code drives the TRIMN side).
proc linosa::trim::pins {code} {
    variable largest_code
    if {![string is integer -strict $code] || abs($code) > $largest_code} {
        error "trim pins: code \"$code\" is not an integer from -15 to 15"
    }
    if {$code < 0} {
        return [expr {16 + abs($code)}]
    }
    return [expr {$code}]
}

# Signed code of a 5-bit TRIM pin value.
proc linosa::trim::signed_code {pins} {
    if {![string is integer -strict $pins] || $pins < 0 || $pins > 31} {
        error "trim code: pin value \"$pins\" is not an integer from 0 to 31"
    }
    set magnitude [expr {$pins & 15}]
    return [expr {($pins & 16) ? -$magnitude : $magnitude}]
}
