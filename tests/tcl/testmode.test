# ----------------------------------------------------------------------------
# testmode.test : test-mode response and loop gain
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

# Usable frames of a record that holds `normal` frames, then test frames
# with the given vod
proc test_frames {normal args} {
    set rows {}
    set frame 0
    for {} {$frame < $normal} {incr frame} {
        lappend rows [list $frame [expr {$frame * 4000.0}] 0.01 0.6 0 0 0]
    }
    foreach vod $args {
        lappend rows [list $frame [expr {$frame * 4000.0}] $vod 0.6 1 0 0]
        incr frame
    }
    return [lindex [linosa::frames::usable [linosa::frames::from_rows $rows]] 0]
}

# ----------------------------------------------------------------------------
# Response
# ----------------------------------------------------------------------------
# C_T/C_F = 44/264 at 1.2 V gives a design response of 0.4 V. The first test
# frame (polarity 0) is dropped as a pin change, so the usable frames start
# at polarity 1.
test response-1.1 {known response, test run starting on an odd frame} -body {
    linosa::testmode::response [test_frames 3 0.3 -0.388 0.408 -0.388 0.408 -0.388] 264 1.2 44
} -match near -result {0.398 -0.5}

test response-1.2 {test run starting on an even frame} -body {
    linosa::testmode::response [test_frames 2 0.3 -0.388 0.408 -0.388 0.408 -0.388] 264 1.2 44
} -match near -result {0.398 -0.5}

test response-1.3 {unequal pairs, first usable frame at polarity 1} -body {
    # pairs 0.3985 0.3985 0.3975 0.3975
    linosa::testmode::response [test_frames 3 0.3 -0.388 0.409 -0.388 0.407 -0.388] 264 1.2 44
} -match near -result {0.398 -0.5}

test response-1.4 {unequal pairs, first usable frame at polarity 0} -body {
    # usable from frame 2 on, pairs 0.4005 0.3995 0.3995
    set rows {}
    foreach {frame vod voc} {0 0.7 0.5 1 -0.5 0.58 2 0.411 0.6 3 -0.390 0.6 4 0.409 0.6 5 -0.390 0.6} {
        lappend rows [list $frame 0 $vod $voc 1 0 0]
    }
    lassign [linosa::frames::usable [linosa::frames::from_rows $rows]] kept dropped
    linosa::testmode::response $kept 264 1.2 44
} -match near -result [list [expr {(0.4005 + 0.3995 + 0.3995) / 3}] \
                            [expr {100 * ((0.4005 + 0.3995 + 0.3995) / 3 / 0.4 - 1)}]]

test response-1.5 {design response follows VDD, C_T and C_F} -body {
    list {*}[linosa::testmode::response [test_frames 2 0 -0.44 0.44] 264 1.32 44] \
         {*}[linosa::testmode::response [test_frames 2 0 -0.44 0.44] 264 1.2 48.4] \
         {*}[linosa::testmode::response [test_frames 2 0 -0.44 0.44] 132 1.32 44]
} -match near -result {0.44 0 0.44 0 0.44 -50}

test response-1.6 {the test record, read and made usable} -body {
    set frames [lindex [linosa::frames::usable [linosa::frames::read [file join $cases frames_test.rec]]] 0]
    linosa::testmode::response $frames 264 1.2 44
} -match near -result {0.398 -0.5}

test response-2.1 {polarity 0 reading lower fails as a swapped sign} -body {
    linosa::testmode::response [test_frames 2 0.3 0.408 -0.388 0.408 -0.388] 264 1.2 44
} -returnCodes error -match glob -result {*wrong sign}

test response-2.2 {one swapped pair among good ones fails} -body {
    linosa::testmode::response [test_frames 2 0.3 -0.388 0.408 -0.388 -0.400 0.408] 264 1.2 44
} -returnCodes error -match glob -result {*wrong sign}

test response-2.3 {a single usable test frame fails} -body {
    linosa::testmode::response [test_frames 2 0.3 -0.388] 264 1.2 44
} -returnCodes error -match glob -result {*no successive test frames*}

test response-2.4 {frames outside test mode fail} -body {
    linosa::testmode::response [test_frames 4] 264 1.2 44
} -returnCodes error -match glob -result {*no successive test frames*}

test response-2.5 {frames without polarity fail} -body {
    linosa::testmode::response {{frame 0 vod 0.4 test 1} {frame 1 vod -0.4 test 1}} 264 1.2 44
} -returnCodes error -match glob -result {*carries no polarity}

test response-2.6 {a garbled C_T fails} -body {
    linosa::testmode::response [test_frames 2 0 -0.4 0.4] 264 1.2 {}
} -returnCodes error -match glob -result {*ct_ff "" is not a positive number}

# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------
# epsilon 0.05: r1 = 0.4*0.95, r3 = 0.4*(1 - 1.25e-4), A*beta = 19
test loop-1.1 {known epsilon and loop gain} -body {
    linosa::testmode::loop_gain 0.38 0.39995
} -match near -result {0.05 19}

test loop-1.2 {a smaller epsilon} -body {
    set epsilon 0.0045
    linosa::testmode::loop_gain [expr {0.4 * (1 - $epsilon)}] [expr {0.4 * (1 - $epsilon ** 3)}]
} -match near -result [list 0.0045 [expr {0.9955 / 0.0045}]]

test loop-2.1 {results in the wrong order fail} -body {
    linosa::testmode::loop_gain 0.39995 0.38
} -returnCodes error -match glob -result {*not below the three-step result*}

test loop-2.2 {equal results fail} -body {
    linosa::testmode::loop_gain 0.4 0.4
} -returnCodes error -match glob -result {*not below*}

test loop-2.3 {a garbled result fails} -body {
    linosa::testmode::loop_gain 0.38 abc
} -returnCodes error -match glob -result {*three_step "abc" is not a positive number}

test loop-2.4 {a negative result fails} -body {
    linosa::testmode::loop_gain -0.38 -0.39995
} -returnCodes error -match glob -result {*not a positive number}

cleanupTests
