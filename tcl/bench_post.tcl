# ----------------------------------------------------------------------------
# bench_post.tcl : figures of a channel bench from its frame record
# ----------------------------------------------------------------------------
# Runs after a channel deck, in the project's root, with the SIGNOFF_*
# variables of the run. Prints every figure as "name = value".
lappend auto_path [file dirname [file normalize [info script]]]
package require linosa

# Test capacitor and feedback capacitor of the design, in units of 44 fF
set design_ct_ff 44.0
set design_cf_ff 264.0

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

set mode    [lindex $::argv 0]
set folder  $::env(SIGNOFF_DIR)
set vdd     $::env(SIGNOFF_VDD)
set frames  [linosa::frames::read [file join $folder frames.txt]]
lassign [linosa::frames::usable $frames] kept discarded
figure frames_discarded $discarded

# ----------------------------------------------------------------------------
# Output common mode of every frame
# ----------------------------------------------------------------------------
foreach frame $frames {
    figure voc_frame[dict get $frame frame] [dict get $frame voc]
}

# ----------------------------------------------------------------------------
# Gain against C_F from its drawn units at the corner
# ----------------------------------------------------------------------------
# The sensor swings about its static imbalance, halfway between the extreme
# dC of the run. Prints C_F and the gain error; returns the imbalance.
proc gain_figures {kept vdd} {
    set levels [lsort -real [linosa::frames::column $kept dc_ff]]
    set center [expr {([lindex $levels 0] + [lindex $levels end]) / 2.0}]
    set cf [linosa::gain::cf_mean_ff $::env(SIGNOFF_NETLIST) $::env(SIGNOFF_CAP) $::env(SIGNOFF_TEMP)]
    figure c_f_ff $cf
    figure gain_error_pct [linosa::gain::error_pct $kept $cf $vdd $center]
    return $center
}

switch -- $mode {
    gain {
        set center [gain_figures $kept $vdd]
        foreach sign {1 -1} name {vod_plus_v vod_minus_v} {
            set chosen {}
            foreach frame $kept {
                if {([dict get $frame dc_ff] - $center) * $sign > 0} {
                    lappend chosen [dict get $frame vod]
                }
            }
            figure $name [linosa::frames::mean $chosen]
        }
    }
    typical {
        gain_figures $kept $vdd
        foreach frame $kept {
            set g [expr {round([dict get $frame dc_ff] / 55.0)}]
            figure vod_[string map {- minus} $g]g_v [dict get $frame vod]
        }
    }
    test {
        lassign [linosa::testmode::response $kept $design_cf_ff $vdd $design_ct_ff] response error
        figure response_v $response
        figure response_error_pct $error
        figure ct_over_cf [expr {$response / (2.0 * $vdd)}]
    }
    default {
        error "bench_post.tcl: unknown bench $mode (gain, typical or test)"
    }
}
