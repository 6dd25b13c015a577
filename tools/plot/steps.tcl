# ----------------------------------------------------------------------------
# steps.tcl : OSA step outputs of the +1 g frame for the plots
# ----------------------------------------------------------------------------
# The waveform file holds time, outp, outn, valid, ph1n, ph2 and dcp, as
# typical.sh writes it.
lappend auto_path [file join [file dirname [file normalize [info script]]] .. .. tcl]
package require linosa

lassign $argv waves_path netlist vdd data_path variables_path
set tclk   62.5e-9
set dc_ff  55.0
set half   [expr {$vdd / 2.0}]

# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------
set channel [open $waves_path r]
set rows {}
while {[gets $channel line] >= 0} {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] != 7 || ![string is double -strict [lindex $words 0]]} continue
    lappend rows $words
}
close $channel
if {[llength $rows] < 100} {
    error "steps.tcl: $waves_path holds [llength $rows] rows of 7 columns"
}

# Times where a column falls through half of VDD, with vod there
proc falls {rows column half} {
    set found {}
    set previous {}
    foreach row $rows {
        if {$previous ne {}} {
            set before [lindex $previous $column]
            set after  [lindex $row $column]
            if {$before >= $half && $after < $half} {
                set share [expr {($before - $half) / ($before - $after)}]
                set time [expr {[lindex $previous 0] + $share * ([lindex $row 0] - [lindex $previous 0])}]
                set vod_before [expr {[lindex $previous 1] - [lindex $previous 2]}]
                set vod_after  [expr {[lindex $row 1] - [lindex $row 2]}]
                set vod [expr {$vod_before + $share * ($vod_after - $vod_before)}]
                lappend found [list $time $vod]
            }
        }
        set previous $row
    }
    return $found
}

# Value of a column at a time
proc value_at {rows column time} {
    foreach row $rows {
        if {[lindex $row 0] >= $time} {
            return [lindex $row $column]
        }
    }
    error "steps.tcl: no sample at [expr {$time * 1e6}] us"
}

set valid_falls [falls $rows 3 $half]
set ph2_falls   [falls $rows 5 $half]

# ----------------------------------------------------------------------------
# Frames and the +1 g frame
# ----------------------------------------------------------------------------
# VALID falls at the end of cycle 62, and the sensor is read in mid-frame.
set frames {}
set chosen {}
set previous_end {}
foreach fall $valid_falls {
    lassign $fall tvalid vod
    set dc [value_at $rows 6 [expr {$tvalid - 30 * $tclk}]]
    lappend frames [list $tvalid $vod $dc]
    if {$chosen eq {} && $dc > $dc_ff / 2.0 && $previous_end ne {}} {
        set chosen [list $previous_end $tvalid $vod]
    }
    set previous_end $tvalid
}
if {$chosen eq {}} {
    error "steps.tcl: no whole +1 g frame in $waves_path"
}
lassign $chosen frame_start frame_end vod_final

# PH2 of steps 0 and 1 end inside the frame, after the previous frame's
# step 2 has ended in its cycle 0.
set step_values {}
foreach fall $ph2_falls {
    lassign $fall time vod
    if {$time > $frame_start + 1.5 * $tclk && $time < $frame_end} {
        lappend step_values [list $time $vod]
    }
}
if {[llength $step_values] != 2} {
    error "steps.tcl: [llength $step_values] ends of PH2 in the +1 g frame, expected 2"
}
lappend step_values [list $frame_end $vod_final]

# ----------------------------------------------------------------------------
# Ideal output from the drawn C_F at tt
# ----------------------------------------------------------------------------
set cf_ff [linosa::gain::cf_mean_ff $netlist typ 27.0]
set ideal [expr {2.0 * $vdd * $dc_ff / $cf_ff}]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------
set channel [open $data_path w]
puts $channel "# step t_us vod_v error_pct"
set step 0
foreach pair $step_values {
    lassign $pair time vod
    set error [expr {100.0 * ($vod - $ideal) / $ideal}]
    puts $channel [format "%d %.6f %.6f %.5f" $step [expr {$time * 1e6}] $vod $error]
    puts [format "step %d: vod = %.5f V, error = %+.4f %%" $step $vod $error]
    incr step
}
close $channel

set channel [open $variables_path w]
puts $channel [format "cf_ff = %.3f" $cf_ff]
puts $channel [format "ideal_v = %.6f" $ideal]
puts $channel [format "frame_start_us = %.6f" [expr {$frame_start * 1e6}]]
puts $channel [format "frame_end_us = %.6f" [expr {$frame_end * 1e6}]]
puts $channel [format "frame_count = %d" [llength $frames]]
set index 0
foreach frame $frames {
    lassign $frame tvalid vod dc
    puts $channel [format "valid_us_%d = %.6f" $index [expr {$tvalid * 1e6}]]
    puts $channel [format "vod_v_%d = %.6f" $index $vod]
    puts $channel [format "g_%d = %d" $index [expr {round($dc / $dc_ff)}]]
    incr index
}
close $channel
puts [format "C_F = %.3f fF, ideal vod = %.5f V" $cf_ff $ideal]
