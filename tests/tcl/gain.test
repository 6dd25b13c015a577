# ----------------------------------------------------------------------------
# gain.test : feedback capacitor and gain error
# ----------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root tcl]
package require linosa
set cases [file join $root tests cases]
set netlist [file join $cases osa_cf.spice]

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

# Frames of vod and dc_ff at test 0, code trim and a settled common mode
proc gain_frames {trim args} {
    set rows {}
    set frame 0
    foreach {vod dc} $args {
        lappend rows [list $frame [expr {$frame * 4000.0}] $vod 0.6 0 $trim $dc]
        incr frame
    }
    return [linosa::frames::from_rows $rows]
}

# ----------------------------------------------------------------------------
# Feedback capacitor
# ----------------------------------------------------------------------------
# Five units of 5.36 um square and one of 10.72 um by 2.68 um, which has the
# same area and a longer perimeter, so area and perimeter terms both count.
test cf-1.1 {typical corner at 27 C} -body {
    linosa::gain::cf_ff $netlist typ 27
} -match near -result 263.9264

test cf-1.2 {area term scales at bcs and wcs, perimeter term does not} -body {
    list [linosa::gain::cf_ff $netlist bcs 27] [linosa::gain::cf_ff $netlist wcs 27]
} -match near -result {238.06976 289.78304}

test cf-1.3 {temperature factor of the cmim model, hot and cold} -body {
    list [linosa::gain::cf_ff $netlist typ 85] [linosa::gain::cf_ff $netlist wcs -40] \
        [linosa::gain::cf_ff $netlist bcs 85]
} -match near -result {263.9832835291392 289.7157460028851 238.12107069923331}

test cf-1.4 {the other side is read by its own nets} -body {
    linosa::gain::cf_ff $netlist typ 27 N
} -match near -result [expr {6 * (1.5 * 25 + 0.04 * 20)}]

test cf-1.5 {the mean of both sides} -body {
    linosa::gain::cf_mean_ff $netlist typ 27
} -match near -result [expr {(263.9264 + 6 * (1.5 * 25 + 0.04 * 20)) / 2.0}]

test cf-1.6 {wiring between F and X adds at its extracted value, at every corner} -setup {
    set path [makeFile {
* osa, extracted by Magic
.subckt osa VDD VSS XP XN BP BN OP ON VCMI VCMO RST PH1 PH1N PH2
X3 fp XP cap_cmim l=5.36u w=5.36u
X9 fp XP cap_cmim l=5.36u w=5.36u
X11 fp XP cap_cmim l=5.36u w=5.36u
X17 fp XP cap_cmim l=5.36u w=5.36u
X20 fp XP cap_cmim l=5.36u w=5.36u
X31 fp XP cap_cmim l=5.36u w=5.36u
Cw310 XP fp 2.0e-15
Cw311 fp XP 0.5f
Cw59 ON XP 6.38e-16
Cw60 fp VSS 2.2e-14
.ends
} extracted.spice]
} -body {
    list [linosa::gain::cf_ff $path typ 27] [linosa::gain::cf_ff $path bcs 27]
} -cleanup {
    removeFile extracted.spice
} -match near -result [list [expr {6 * (1.5 * 5.36 * 5.36 + 0.04 * 4 * 5.36) + 2.5}] \
                            [expr {6 * (1.35 * 5.36 * 5.36 + 0.04 * 4 * 5.36) + 2.5}]]

test cf-2.0 {an unknown side fails} -body {
    linosa::gain::cf_ff $netlist typ 27 Q
} -returnCodes error -match glob -result {*unknown side "Q"*}

test cf-2.1 {an unknown corner fails} -body {
    linosa::gain::cf_ff $netlist ff 27
} -returnCodes error -match glob -result {*unknown capacitor corner "ff"*}

test cf-2.2 {a missing netlist fails} -body {
    linosa::gain::cf_ff [file join $cases no_such.spice] typ 27
} -returnCodes error -match glob -result {*no such file}

test cf-2.3 {five units fail} -setup {
    set path [makeFile {
.subckt osa VDD VSS XP XN BP BN OP ON VCMI VCMO RST PH1 PH1N PH2
XCFP1 XP FP cap_cmim w=5.36e-6 l=5.36e-6 m=1
XCFP2 XP FP cap_cmim w=5.36e-6 l=5.36e-6 m=1
XCFP3 XP FP cap_cmim w=5.36e-6 l=5.36e-6 m=1
XCFP4 XP FP cap_cmim w=5.36e-6 l=5.36e-6 m=1
XCFP5 XP FP cap_cmim w=5.36e-6 l=5.36e-6 m=1
.ends
} five.spice]
} -body {
    linosa::gain::cf_ff $path typ 27
} -cleanup {
    removeFile five.spice
} -returnCodes error -match glob -result {*holds 5 cap_cmim units between FP and XP, expected 6}

test cf-2.4 {seven units fail} -setup {
    set path [makeFile {
.subckt osa VDD VSS XP XN BP BN OP ON VCMI VCMO RST PH1 PH1N PH2
XCFP1 XP FP cap_cmim w=5.36e-6 l=5.36e-6 m=1
XCFP2 XP FP cap_cmim w=5.36e-6 l=5.36e-6 m=1
XCFP3 XP FP cap_cmim w=5.36e-6 l=5.36e-6 m=1
XCFP4 XP FP cap_cmim w=5.36e-6 l=5.36e-6 m=1
XCFP5 XP FP cap_cmim w=5.36e-6 l=5.36e-6 m=1
XCFP6 XP FP cap_cmim w=5.36e-6 l=5.36e-6 m=1
XCFP7 XP FP cap_cmim w=5.36e-6 l=5.36e-6 m=1
.ends
} seven.spice]
} -body {
    linosa::gain::cf_ff $path typ 27
} -cleanup {
    removeFile seven.spice
} -returnCodes error -match glob -result {*holds 7 cap_cmim units between FP and XP, expected 6}

test cf-2.5 {no units fail} -setup {
    set path [makeFile {
.subckt osa VDD VSS XP XN BP BN OP ON VCMI VCMO RST PH1 PH1N PH2
XCH1 HP BP cap_cmim w=20e-6 l=20e-6 m=1
.ends
} none.spice]
} -body {
    linosa::gain::cf_ff $path typ 27
} -cleanup {
    removeFile none.spice
} -returnCodes error -match glob -result {*holds 0 cap_cmim units between FP and XP*}

test cf-2.6 {a netlist without the osa cell fails} -setup {
    set path [makeFile {
.subckt ota VDD VSS INP INN OUTP OUTN CMC VBP VBPC VBN VBNC
XCFP1 OUTP VSS cap_cmim w=20e-6 l=20e-6 m=1
.ends
} other.spice]
} -body {
    linosa::gain::cf_ff $path typ 27
} -cleanup {
    removeFile other.spice
} -returnCodes error -match glob -result {*no complete subcircuit osa}

test cf-2.7 {a garbled width fails} -setup {
    set path [makeFile {
.subckt osa VDD VSS XP XN BP BN OP ON VCMI VCMO RST PH1 PH1N PH2
XCFP1 XP FP cap_cmim w={wunit} l=5.36e-6 m=1
XCFP2 XP FP cap_cmim w=5.36e-6 l=5.36e-6 m=1
XCFP3 XP FP cap_cmim w=5.36e-6 l=5.36e-6 m=1
XCFP4 XP FP cap_cmim w=5.36e-6 l=5.36e-6 m=1
XCFP5 XP FP cap_cmim w=5.36e-6 l=5.36e-6 m=1
XCFP6 XP FP cap_cmim w=5.36e-6 l=5.36e-6 m=1
.ends
} garbled.spice]
} -body {
    linosa::gain::cf_ff $path typ 27
} -cleanup {
    removeFile garbled.spice
} -returnCodes error -match glob -result {*XCFP1 w "{wunit}" is not a plain SPICE number}

test cf-2.8 {a unit that is not cap_cmim fails} -setup {
    set path [makeFile {
.subckt osa VDD VSS XP XN BP BN OP ON VCMI VCMO RST PH1 PH1N PH2
XCFP1 XP FP rppd w=5.36e-6 l=5.36e-6 m=1
.ends
} resistor.spice]
} -body {
    linosa::gain::cf_ff $path typ 27
} -cleanup {
    removeFile resistor.spice
} -returnCodes error -match glob -result {*XCFP1 between FP and XP is not a cap_cmim unit}

test spice-1.1 {scale suffixes} -body {
    lmap text {5.36u 5.36e-6 2meg 3M 10fF 1.5 -2n} {linosa::gain::spice_number $text}
} -match near -result {5.36e-6 5.36e-6 2e6 3e-3 1e-14 1.5 -2e-9}

# ----------------------------------------------------------------------------
# Gain error
# ----------------------------------------------------------------------------
# C_F 264 fF at 1.2 V gives 0.5 V of vod at 55 fF, so vod = +-0.5*(1 + g)
# plus an offset reads g as the gain error.
test gain-1.1 {known error with an offset, plus frame first} -body {
    linosa::gain::error_pct [gain_frames 0 0.5035 55 -0.4935 -55 0.5035 55 -0.4935 -55] 264 1.2
} -match near -result -0.3

test gain-1.2 {the same frames minus first} -body {
    linosa::gain::error_pct [gain_frames 0 -0.4935 -55 0.5035 55 -0.4935 -55 0.5035 55] 264 1.2
} -match near -result -0.3

test gain-1.3 {unequal frames are averaged} -body {
    linosa::gain::error_pct [gain_frames 0 0.5030 55 -0.4940 -55 0.5040 55 -0.4930 -55] 264 1.2
} -match near -result -0.3

test gain-1.4 {frames at smaller dC and in test mode are left out} -body {
    set frames [linosa::frames::from_rows {
        {0 0 0.5035 0.6 0 0 55}    {1 0 0.0050 0.6 0 0 0}
        {2 0 -0.4935 0.6 0 0 -55}  {3 0 0.4000 0.6 1 0 0}
        {4 0 0.9000 0.6 1 0 -55}   {5 0 0.1200 0.6 0 0 12.5}}]
    linosa::gain::error_pct $frames 264 1.2
} -match near -result -0.3

test gain-1.5 {ideal gain follows VDD and C_F} -body {
    list [linosa::gain::error_pct [gain_frames 0 0.5 55 -0.5 -55] 264 1.2] \
         [linosa::gain::error_pct [gain_frames 0 0.55 55 -0.55 -55] 264 1.32] \
         [linosa::gain::error_pct [gain_frames 0 0.5 55 -0.5 -55] 132 1.2]
} -match near -result {0 0 -50}

test gain-1.6 {the gain record, read and made usable} -body {
    set frames [lindex [linosa::frames::usable [linosa::frames::read [file join $cases frames_gain.rec]]] 0]
    linosa::gain::error_pct $frames 264 1.2
} -match near -result -0.28

# The same frames about a static imbalance of -24 fF, as a die trimmed to
# cancel it reads them; 0.5035 and -0.4935 V again give -0.3%.
test gain-1.7 {known error about an imbalance} -body {
    linosa::gain::error_pct [gain_frames 0 0.5035 31 -0.4935 -79 0.5035 31 -0.4935 -79] 264 1.2 -24
} -match near -result -0.3

test gain-1.8 {swapped signs about an imbalance read a negative gain} -body {
    linosa::gain::error_pct [gain_frames 0 -0.4935 31 0.5035 -79] 264 1.2 -24
} -match near -result -199.7

test gain-1.9 {a center that is not a number fails} -body {
    linosa::gain::error_pct [gain_frames 0 0.5035 55 -0.4935 -55] 264 1.2 twelve
} -returnCodes error -match glob -result {*center "twelve" is not a number}

test gain-2.4 {frames about another center than given fail} -body {
    linosa::gain::error_pct [gain_frames 0 0.5035 31 -0.4935 -79] 264 1.2 0
} -returnCodes error -match glob -result {*both +79.0 fF and -79.0 fF are needed}

test gain-2.1 {frames of one sign only fail} -body {
    linosa::gain::error_pct [gain_frames 0 0.5 55 0.25 27.5] 264 1.2
} -returnCodes error -match glob -result {*both +55.0 fF and -55.0 fF*}

test gain-2.2 {unequal magnitudes fail} -body {
    linosa::gain::error_pct [gain_frames 0 0.5 55 -0.45 -50] 264 1.2
} -returnCodes error -match glob -result {*both +55.0 fF and -55.0 fF*}

test gain-2.3 {no frames fail} -body {
    linosa::gain::error_pct {} 264 1.2
} -returnCodes error -match glob -result {*no frames outside test mode}

test gain-2.4 {frames at two trim codes fail} -body {
    set frames [linosa::frames::from_rows {{0 0 0.5 0.6 0 0 55} {1 0 -0.5 0.6 0 3 -55}}]
    linosa::gain::error_pct $frames 264 1.2
} -returnCodes error -match glob -result {*more than one trim*}

test gain-2.5 {a garbled C_F fails} -body {
    linosa::gain::error_pct [gain_frames 0 0.5 55 -0.5 -55] 264fF 1.2
} -returnCodes error -match glob -result {*cf_ff "264fF" is not a positive number}

cleanupTests
