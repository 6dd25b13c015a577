# ----------------------------------------------------------------------------
# model.test : real-number model runs, parameters and figures
# ----------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root tcl]
package require linosa
set vvp [file join $root build model frames.vvp]
set folder [file join [temporaryDirectory] model]
file mkdir $folder

# Numbers that agree to 1e-6 relative
proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} { return 0 }
    foreach want $expected got $actual {
        if {![string is double -strict $got]} { return 0 }
        if {abs($got - $want) > 1e-6 * max(abs($want), 1e-3)} { return 0 }
    }
    return 1
}
customMatch near near

# An OTA of 240 dB that settles in 1 ps, an input common-mode loop of
# 240 dB and no S_C step
set ideal {a0_db 240 a_fs_db 240 tau2_ns 0.001 tau1_ns 0.001 cmin_db 240 sc_step_mv 0
           vdd 1.2 cf_ff 264 ct_ff 44}

proc vod_of {parameters frames} {
    set record [linosa::model::run $::vvp $::folder run $parameters $frames]
    return [linosa::frames::column $record vod]
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
test model-1.1 {an ideal OTA gives 2*VDD*dC/C_F} -body {
    vod_of $ideal {{dc_ff 55} {dc_ff -55} {dc_ff 20}}
} -match near -result {0.5 -0.5 0.181818182}

test model-1.2 {C_F doubled halves the output} -body {
    vod_of [dict replace $ideal cf_ff 528] {{dc_ff 55} {dc_ff -55}}
} -match near -result {0.25 -0.25}

test model-1.3 {the output follows VDD} -body {
    vod_of [dict replace $ideal vdd 1.32] {{dc_ff 55}}
} -match near -result {0.55}

test model-1.4 {a negative dC gives the same output of the other sign at the design gain} -body {
    lassign [vod_of {sc_step_mv 0} {{dc_ff 55} {dc_ff -55}}] plus minus
    list [expr {$plus > 0.49}] [expr {abs($plus + $minus) < 1e-9}]
} -result {1 1}

test model-1.5 {the test pair gives VDD*C_T/C_F per side at alternating polarity} -body {
    vod_of $ideal {{dc_ff 0 test 1} {dc_ff 0 test 1}}
} -match near -result {0.4 -0.4}

test model-1.6 {trim code +8 on the P side acts as 8 units of dC/2} -body {
    vod_of [dict replace $ideal ctrim_ff 3.2] {{dc_ff 0 code 8} {dc_ff 0 code -8}}
} -match near -result {0.116363636 -0.116363636}

# ----------------------------------------------------------------------------
# One step against three steps
# ----------------------------------------------------------------------------
# At 30 dB the first step leaves -1/(1 + A*beta) of the output, with beta
# the feedback factor of PH2: C_F/(C_X + C_F) behind the C_OSA divider.
proc low_gain_errors {} {
    set parameters [dict replace $::ideal a0_db 30 a_fs_db 30 ccm_ff 900 c0_ff 900 \
        cpar_ff 2500 ctrim_ff 3.2 ct_ff 44 cxo_ff 900 cosa_ff 2000 cb_ff 200]
    set frames {{dc_ff 55 single 1} {dc_ff -55 single 1} {dc_ff 55} {dc_ff -55}}
    lassign [vod_of $parameters $frames] one_plus one_minus three_plus three_minus
    set ideal_vod [expr {2.0 * 1.2 * 55 / 264.0}]
    set cx [expr {900 + 2500 + 900 + 15 * 3.2 + 44 + 900}]
    set k [expr {2000.0 / 2200.0}]
    set cxe [expr {$cx + 2000.0 * 200.0 / 2200.0}]
    set beta [expr {$k * 264.0 / ($cxe + 264.0)}]
    set gain [expr {10 ** (30 / 20.0)}]
    return [list [expr {($one_plus - $one_minus) / (2 * $ideal_vod) - 1}] \
                 [expr {($three_plus - $three_minus) / (2 * $ideal_vod) - 1}] \
                 [expr {-1.0 / (1.0 + $gain * $beta)}]]
}

test model-2.1 {the first step alone leaves 1/(1 + A*beta)} -body {
    lassign [low_gain_errors] one three expected
    expr {abs($one / $expected - 1) < 1e-3}
} -result 1

test model-2.2 {three steps leave less than the square of one step's error} -body {
    lassign [low_gain_errors] one three expected
    list [expr {$three < 0}] [expr {abs($three) < $one * $one}] [expr {abs($three) > abs($one) ** 3}]
} -result {1 1 1}

# ----------------------------------------------------------------------------
# Runs that must fail
# ----------------------------------------------------------------------------
test model-3.1 {an unknown parameter fails} -body {
    vod_of {cf 264} {{dc_ff 55}}
} -returnCodes error -result {model run: unknown parameter "cf"}

test model-3.2 {a parameter that is not a number fails} -body {
    vod_of {cf_ff 264f} {{dc_ff 55}}
} -returnCodes error -result {model run: parameter cf_ff "264f" is not a number}

test model-3.3 {a missing runner fails} -body {
    linosa::model::run [file join $folder no_such.vvp] $folder run {} {{dc_ff 55}}
} -returnCodes error -match glob -result {*no_such.vvp does not exist*}

test model-3.4 {a frame without dC fails} -body {
    vod_of {} {{code 3}}
} -returnCodes error -match glob -result {model schedule: frame * has no dC in fF}

test model-3.5 {an empty schedule fails} -body {
    vod_of {} {}
} -returnCodes error -result {model schedule: no frames}

test model-3.6 {a code out of range stops the runner} -body {
    vod_of {} {{dc_ff 0 code 16}}
} -returnCodes error -match glob -result {model run run failed*}

test model-3.7 {a non-positive C_F stops the model} -body {
    vod_of {cf_ff 0} {{dc_ff 55}}
} -returnCodes error -match glob -result {model run run failed*}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
test inl-1.1 {points on a line have no nonlinearity} -body {
    linosa::model::inl_pct {{-1 -2.5} {0 0.5} {1 3.5} {2 6.5}} 9.0
} -match near -result 0.0

test inl-1.2 {a parabola about its axis: line at 2/3, worst residual 2/3} -body {
    list [linosa::model::inl_pct {{-1 1} {0 0} {1 1}} 1.0] \
         [linosa::model::inl_pct {{1 1} {0 0} {-1 1}} 2.0]
} -match near -result {66.6666667 33.3333333}

test inl-1.3 {the worst residual is taken in either order} -body {
    list [linosa::model::inl_pct {{0 0} {1 1.1} {2 2} {3 3}} 3.0] \
         [linosa::model::inl_pct {{3 3} {2 2} {1 1.1} {0 0}} 3.0]
} -match near -result {2.33333333 2.33333333}

test inl-2.1 {two points fail} -body {
    linosa::model::inl_pct {{0 0} {1 1}} 1.0
} -returnCodes error -result {nonlinearity: 2 points, at least 3 needed}

test inl-2.2 {a garbled point fails} -body {
    linosa::model::inl_pct {{0 0} {1 x} {2 2}} 1.0
} -returnCodes error -result {nonlinearity: point "1 x" is not a pair of numbers}

test inl-2.3 {points at one x fail} -body {
    linosa::model::inl_pct {{1 0} {1 1} {1 2}} 1.0
} -returnCodes error -result {nonlinearity: every point has the same x}

test diff-1.1 {model gain over transistor gain, in both orders} -body {
    list [linosa::model::diff_pct 0.1 0.0] [linosa::model::diff_pct 0.0 0.1] \
         [linosa::model::diff_pct -0.2 -0.1]
} -match near -result {0.1 -0.0999000999 -0.1001001}

test diff-1.2 {a garbled gain error fails} -body {
    linosa::model::diff_pct 0.1 nan
} -returnCodes error -result {gain difference: "nan" is not a gain error in percent}

test parameters-1.1 {time constants from the crossover frequencies} -body {
    set figures {a0_db 57 a_fs_db 55 fs_v 0.25 swing_max_v 0.45 fc_phi1_mhz 10
                 fc_phi2_mhz 1 t0_cmin_db 31 sc_step_diff_mv -0.02}
    set parameters [linosa::model::parameters $figures {cf_ff 264} 1.2]
    lmap name {tau2_ns tau1_ns fs_vod_v swing_v cf_ff} {dict get $parameters $name}
} -match near -result {159.154943 15.9154943 0.5 0.9 264}

test parameters-1.2 {a missing block figure fails} -body {
    linosa::model::parameters {a0_db 57} {} 1.2
} -returnCodes error -result {model parameters: block figure a_fs_db is missing}

test parameters-1.3 {a crossover of zero fails} -body {
    set figures {a0_db 57 a_fs_db 55 fs_v 0.25 swing_max_v 0.45 fc_phi1_mhz 10
                 fc_phi2_mhz 0 t0_cmin_db 31 sc_step_diff_mv -0.02}
    linosa::model::parameters $figures {} 1.2
} -returnCodes error -match glob -result {*fc_phi2_mhz*}

test capacitors-1.1 {capacitors from a netlist at the typical corner, with the fixed values} -body {
    set values [linosa::model::capacitors [file join $root tests cases model_caps.spice] typ 27]
    lmap name {cf_ff cosa_ff ch_ff ccm_ff ct_ff ctrim_ff cpar_ff} {dict get $values $name}
} -match near -result {264.462 2001.016 500.254 900.112950 43.952 3.20775 2500}

test capacitors-1.2 {the wcs corner scales the area term of the units by 1.1} -body {
    set values [linosa::model::capacitors [file join $root tests cases model_caps.spice] wcs 27]
    lmap name {cosa_ff ct_ff} {dict get $values $name}
} -match near -result {2199.47152 48.26144}

test capacitors-2.1 {a netlist without the trim unit fails} -setup {
    set path [makeFile [string map {"XTRP0 XP TRP0" "XTRP0 XP TRP1"} \
        [linosa::read_text [file join $root tests cases model_caps.spice] case]] no_trim.spice]
} -body {
    linosa::model::capacitors $path typ 27
} -cleanup {
    removeFile no_trim.spice
} -returnCodes error -result {ctrim_ff: no cap_cmim unit between XP and TRP0 in caparray}

# beta = C_OSA/(C_OSA + C_B) * C_F/(C_X + C_OSA*C_B/(C_OSA + C_B) + C_F)
set beta_case {cf_ff 264 cosa_ff 2000 cb_ff 0 c0_ff 900 cpar_ff 2500 ccm_ff 900
               ctrim_ff 0 ct_ff 44 cxo_ff 672}

test beta-1.1 {feedback factor without and with a series capacitance at B} -body {
    list [linosa::model::beta $beta_case] [linosa::model::beta [dict replace $beta_case cb_ff 2000]]
} -match near -result {0.05 0.0210191083}

test beta-1.2 {each trim unit counts fifteen times at X} -body {
    linosa::model::beta [dict replace $beta_case ctrim_ff 1 cxo_ff 657]
} -match near -result 0.05

test beta-2.1 {a missing capacitor fails} -body {
    linosa::model::beta [dict remove $beta_case ct_ff]
} -returnCodes error -result {feedback factor: capacitor ct_ff is missing}

test beta-2.2 {a garbled capacitor fails} -body {
    linosa::model::beta [dict replace $beta_case cpar_ff 2.5p]
} -returnCodes error -result {feedback factor: cpar_ff "2.5p" is not a capacitance in fF}

cleanupTests
