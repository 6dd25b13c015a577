# ----------------------------------------------------------------------------
# frames.test : frame record reading and usable frames
# ----------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root tcl]
package require linosa
set cases [file join $root tests cases]

# Rows of frame, vod, voc, test and trim, at t_ns and dc_ff that do not matter
proc rows {args} {
    set rows {}
    foreach {frame vod voc test trim} $args {
        lappend rows [list $frame [expr {$frame * 4000.0}] $vod $voc $test $trim 0]
    }
    return [linosa::frames::from_rows $rows]
}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
test read-1.1 {a good record gives every frame and field} -body {
    set frames [linosa::frames::read [file join $cases frames_gain.rec]]
    list [llength $frames] [dict get [lindex $frames 3] frame] \
        [dict get [lindex $frames 3] vod] [dict get [lindex $frames 3] dc_ff] \
        [dict get [lindex $frames 3] polarity]
} -result {6 3 -0.4945 -55.0 -1}

test read-1.2 {polarity counts from the first test frame, not from the frame index} -body {
    set frames [linosa::frames::read [file join $cases frames_test.rec]]
    linosa::frames::column $frames polarity
} -result {-1 -1 -1 0 1 0 1 0 1}

test read-1.3 {a second run of test frames restarts at polarity 0} -body {
    linosa::frames::column [rows 0 0 .6 1 0  1 0 .6 1 0  2 0 .6 0 0  3 0 .6 0 0 \
                                 4 0 .6 1 0  5 0 .6 1 0] polarity
} -result {0 1 -1 -1 0 1}

test read-2.1 {missing file fails} -body {
    linosa::frames::read [file join $cases no_such_record.rec]
} -returnCodes error -match glob -result {*no such file}

foreach {name file message} {
    2.2 frames_empty.rec          {*no frames}
    2.3 frames_no_hash.rec        {*missing header*}
    2.4 frames_no_header.rec      {*missing header*}
    2.5 frames_swapped_header.rec {*header names frame t_ns voc vod*}
    2.6 frames_short_line.rec     {*line 3: 6 fields, expected 7}
    2.7 frames_long_line.rec      {*line 3: 8 fields, expected 7}
    2.8 frames_nan.rec            {*line 3: vod "nan" is not a number}
    2.9 frames_garbled.rec        {*line 3: vod "0.0.1" is not a number}
} {
    test read-$name "$file fails" -body {
        linosa::frames::read [file join $cases $file]
    } -returnCodes error -match glob -result $message
}

test read-3.1 {a test level other than 0 or 1 fails} -body {
    rows 0 0 .6 0 0  1 0 .6 2 0
} -returnCodes error -match glob -result {*test 2 is neither 0 nor 1}

test read-3.2 {a trim code beyond 15 fails} -body {
    rows 0 0 .6 0 0  1 0 .6 0 -16
} -returnCodes error -match glob -result {*trim -16 is outside*}

test read-3.3 {a fractional trim code fails} -body {
    rows 0 0 .6 0 0  1 0 .6 0 1.5
} -returnCodes error -match glob -result {*trim 1.5 is not an integer}

test read-3.4 {frame indices must rise} -body {
    rows 0 0 .6 0 0  2 0 .6 0 0  2 0 .6 0 0
} -returnCodes error -match glob -result {*frame 2 does not follow frame 2}

test read-3.5 {integral values written as reals are accepted} -body {
    set frames [linosa::frames::from_rows {{1.0 4000 0.1 0.6 1.000e+00 -3.0 20}}]
    dict get [lindex $frames 0] trim
} -result -3

# ----------------------------------------------------------------------------
# Usable frames
# ----------------------------------------------------------------------------
test usable-1.1 {frames before the common mode settles are dropped and counted} -body {
    lassign [linosa::frames::usable [rows 0 0 .50 0 0  1 0 .58 0 0  2 0 .595 0 0 \
                                         3 0 .5995 0 0  4 0 .5996 0 0  5 0 .5997 0 0]] kept dropped
    list $dropped [linosa::frames::column $kept frame]
} -result {3 {3 4 5}}

test usable-1.2 {a wider tolerance settles earlier} -body {
    lassign [linosa::frames::usable [rows 0 0 .50 0 0  1 0 .58 0 0  2 0 .595 0 0 \
                                         3 0 .5995 0 0  4 0 .5996 0 0] 0.005] kept dropped
    set dropped
} -result 2

test usable-1.3 {settling compares with the next frame, rising or falling} -body {
    set falling [lindex [linosa::frames::usable [rows 0 0 .70 0 0  1 0 .62 0 0 \
                                                      2 0 .6004 0 0  3 0 .6 0 0]] 1]
    set rising  [lindex [linosa::frames::usable [rows 0 0 .50 0 0  1 0 .58 0 0 \
                                                      2 0 .5996 0 0  3 0 .6 0 0]] 1]
    list $falling $rising
} -result {2 2}

test usable-2.1 {the first frame after a trim change is dropped} -body {
    lassign [linosa::frames::usable [rows 0 0 .6 0 0  1 0 .6 0 0  2 0 .6 0 8 \
                                         3 0 .6 0 8  4 0 .6 0 8  5 0 .6 0 0  6 0 .6 0 0]] kept dropped
    list $dropped [linosa::frames::column $kept frame]
} -result {0 {0 1 3 4 6}}

test usable-2.2 {the first frame after a test change is dropped} -body {
    lassign [linosa::frames::usable [rows 0 0 .6 0 0  1 0 .6 1 0  2 0 .6 1 0 \
                                         3 0 .6 0 0  4 0 .6 0 0]] kept dropped
    linosa::frames::column $kept frame
} -result {0 2 4}

test usable-2.3 {a pin change on the settling frame drops it too} -body {
    lassign [linosa::frames::usable [rows 0 0 .5 0 0  1 0 .6 0 3  2 0 .6 0 3]] kept dropped
    list $dropped [linosa::frames::column $kept frame]
} -result {1 2}

test usable-3.1 {a common mode that never settles fails} -body {
    linosa::frames::usable [rows 0 0 .5 0 0  1 0 .55 0 0  2 0 .58 0 0]
} -returnCodes error -match glob -result {*did not settle*}

test usable-3.2 {a single frame fails} -body {
    linosa::frames::usable [rows 0 0 .5 0 0]
} -returnCodes error -match glob -result {*1 frames*}

test usable-3.3 {a garbled tolerance fails} -body {
    linosa::frames::usable [rows 0 0 .6 0 0  1 0 .6 0 0] 1mV
} -returnCodes error -match glob -result {*not a positive number}

test usable-4.1 {the gain record keeps frames 2 to 5} -body {
    lassign [linosa::frames::usable [linosa::frames::read [file join $cases frames_gain.rec]]] kept dropped
    list $dropped [linosa::frames::column $kept frame]
} -result {2 {2 3 4 5}}

cleanupTests
