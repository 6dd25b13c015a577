# ----------------------------------------------------------------------------
# trim.test : offset, trim step, code search and pin values
# ----------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root tcl]
package require linosa
set cases [file join $root tests cases]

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

# C_F 264 fF at 1.2 V: 1 fF of dC gives 1/110 V of vod
proc vod {offset_ff} {
    return [expr {$offset_ff / 110.0}]
}

# Frames of trim code, dc_ff and offset in fF, at test 0 and settled
proc trim_frames {args} {
    set rows {}
    set frame 0
    foreach {trim dc offset} $args {
        lappend rows [list $frame [expr {$frame * 4000.0}] [vod $offset] 0.6 0 $trim $dc]
        incr frame
    }
    return [linosa::frames::from_rows $rows]
}

# ----------------------------------------------------------------------------
# Offset
# ----------------------------------------------------------------------------
test offset-1.1 {known offset, both signs} -body {
    list [linosa::trim::offset_ff [trim_frames 0 20 11 0 20 11] 264 1.2] \
         [linosa::trim::offset_ff [trim_frames 0 -20 -7.5 0 -20 -7.5] 264 1.2]
} -match near -result {11 -7.5}

test offset-1.2 {unequal frames are averaged in either order} -body {
    list [linosa::trim::offset_ff [trim_frames 0 20 10 0 20 12] 264 1.2] \
         [linosa::trim::offset_ff [trim_frames 0 20 12 0 20 10] 264 1.2]
} -match near -result {11 11}

test offset-1.3 {scales with C_F and VDD} -body {
    list [linosa::trim::offset_ff [trim_frames 0 20 11] 132 1.2] \
         [linosa::trim::offset_ff [trim_frames 0 20 11] 264 2.4]
} -match near -result {5.5 5.5}

test offset-2.1 {frames at two codes fail} -body {
    linosa::trim::offset_ff [trim_frames 0 20 11 3 20 6] 264 1.2
} -returnCodes error -match glob -result {*more than one trim*}

test offset-2.2 {frames at two dC fail} -body {
    linosa::trim::offset_ff [trim_frames 0 20 11 0 -20 -9] 264 1.2
} -returnCodes error -match glob -result {*more than one dc_ff*}

test offset-2.3 {no frames fail} -body {
    linosa::trim::offset_ff {} 264 1.2
} -returnCodes error -match glob -result {*no frames*}

# ----------------------------------------------------------------------------
# Step
# ----------------------------------------------------------------------------
test step-1.1 {bcs step from codes 0 and 8, code 0 first} -body {
    linosa::trim::step [trim_frames 0 20 20 0 20 20 8 20 31.6 8 20 31.6] 264 1.2
} -match near -result 1.45

test step-1.2 {wcs step, code 8 first} -body {
    linosa::trim::step [trim_frames 8 20 34 8 20 34 0 20 20 0 20 20] 264 1.2
} -match near -result 1.75

test step-1.3 {code -8 reads the same step with the other sign of vod} -body {
    linosa::trim::step [trim_frames 0 20 20 -8 20 7.2] 264 1.2
} -match near -result 1.6

test step-1.4 {steps at +20 and -20 fF are averaged} -body {
    linosa::trim::step [trim_frames 0 20 20 8 20 31.6 0 -20 -20 8 -20 -6] 264 1.2
} -match near -result 1.6

test step-1.5 {dC without frames at both codes is left out} -body {
    linosa::trim::step [trim_frames 0 20 20 8 20 31.6 0 -20 -20] 264 1.2
} -match near -result 1.45

test step-1.6 {the trim record, read and made usable, drops the first code 8 frame} -body {
    set frames [lindex [linosa::frames::usable [linosa::frames::read [file join $cases frames_trim.rec]]] 0]
    list [linosa::trim::step $frames 264 1.2] \
         [linosa::trim::offset_ff [linosa::frames::select $frames trim 0] 264 1.2]
} -match near -result {1.45 20}

test step-2.1 {a step against the code fails} -body {
    linosa::trim::step [trim_frames 0 20 20 8 20 8.4] 264 1.2
} -returnCodes error -match glob -result {*not positive*}

test step-2.2 {frames at code 0 only fail} -body {
    linosa::trim::step [trim_frames 0 20 20 0 20 20] 264 1.2
} -returnCodes error -match glob -result {*code 0 and at code 8 or -8*}

test step-2.3 {codes 0 and 8 at different dC fail} -body {
    linosa::trim::step [trim_frames 0 20 20 8 -20 -8.4] 264 1.2
} -returnCodes error -match glob -result {*no dC holds*}

test step-2.4 {frames at both 8 and -8 fail} -body {
    linosa::trim::step [trim_frames 0 20 20 8 20 31.6 -8 20 8.4] 264 1.2
} -returnCodes error -match glob -result {*both code 8 and code -8}

# ----------------------------------------------------------------------------
# Code search
# ----------------------------------------------------------------------------
# At 20 fF the nominal 1.6 fF step gives code -13, which is wrong at both
# capacitor corners.
test code-1.1 {20 fF with the bcs and wcs steps} -body {
    list [linosa::trim::code 20 1.45] [linosa::trim::code 20 1.75] [linosa::trim::code 20 1.6]
} -result {-14 -11 -13}

test code-1.2 {-20 fF with the bcs and wcs steps} -body {
    list [linosa::trim::code -20 1.45] [linosa::trim::code -20 1.75]
} -result {14 11}

test code-1.3 {residual after the code is within half a step} -body {
    set worst 0.0
    foreach step {1.45 1.6 1.75} {
        for {set tenth -200} {$tenth <= 200} {incr tenth} {
            set offset [expr {$tenth / 10.0}]
            set residual [expr {$offset + [linosa::trim::code $offset $step] * $step}]
            set worst [expr {max($worst, abs($residual) / $step)}]
        }
    }
    expr {$worst <= 0.5 + 1e-9}
} -result 1

test code-1.4 {codes beyond the range are held at 15} -body {
    list [linosa::trim::code 23.5 1.45] [linosa::trim::code -30 1.45] [linosa::trim::code 0.1 1.6]
} -result {-15 15 0}

test code-2.1 {a step that is not positive fails} -body {
    linosa::trim::code 20 -1.6
} -returnCodes error -match glob -result {*not a positive number}

test code-2.2 {a garbled offset fails} -body {
    linosa::trim::code 20fF 1.6
} -returnCodes error -match glob -result {*offset "20fF" is not a number}

# ----------------------------------------------------------------------------
# Pin values
# ----------------------------------------------------------------------------
test pins-1.1 {sign and magnitude} -body {
    lmap code {0 1 5 15 -1 -5 -15} {linosa::trim::pins $code}
} -result {0 1 5 15 17 21 31}

test pins-1.2 {pin values back to codes, negative zero included} -body {
    lmap value {0 5 15 16 17 21 31} {linosa::trim::signed_code $value}
} -result {0 5 15 0 -1 -5 -15}

test pins-1.3 {every code survives the round trip} -body {
    set bad {}
    for {set code -15} {$code <= 15} {incr code} {
        if {[linosa::trim::signed_code [linosa::trim::pins $code]] != $code} {
            lappend bad $code
        }
    }
    set bad
} -result {}

test pins-2.1 {codes out of range fail} -body {
    list [catch {linosa::trim::pins 16}] [catch {linosa::trim::pins -16}] \
         [catch {linosa::trim::pins 1.5}] [catch {linosa::trim::pins x}]
} -result {1 1 1 1}

test pins-2.2 {pin values out of range fail} -body {
    list [catch {linosa::trim::signed_code 32}] [catch {linosa::trim::signed_code -1}] \
         [catch {linosa::trim::signed_code {}}]
} -result {1 1 1}

cleanupTests
