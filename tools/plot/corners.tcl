# ----------------------------------------------------------------------------
# corners.tcl : gain error and noise terms of the corner runs
# ----------------------------------------------------------------------------
# Arguments: the folder that holds gain_CORNER and noise_CORNER runs of
# `signoff sim --out`, and the output folder for the plot data.
set corners     {tt ss ff}
set noise_terms {x_reset_af cosa_sample_af phi2_charge_af ota_cds_af noise_af}
set drawn       {ota cmfb osa}

proc fail {message} {
    puts stderr "corners.tcl: $message"
    exit 1
}

proc read_lines {path} {
    if {![file isfile $path]} {
        fail "$path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split $text \n]
}

# Cells that a run simulated from their schematics, from the last line of
# the run's console log. A drawn cell in that list would make the plot's
# "extracted core" untrue.
proc check_extracted {log} {
    global drawn
    set found {}
    foreach line [read_lines $log] {
        if {[regexp {^Not a sign-off\. Schematic of (.*); runs in } $line -> cells]} {
            set found [regexp -all -inline {[A-Za-z0-9_]+} $cells]
        }
    }
    if {$found eq {}} {
        fail "$log names no schematic cells, so the netlist of the run is unknown"
    }
    foreach cell $drawn {
        if {$cell in $found} {
            fail "$log: $cell ran from its schematic, not from its layout"
        }
    }
}

# Figures printed as "name = value" in a log
proc log_figures {path} {
    set figures {}
    foreach line [read_lines $path] {
        if {[regexp {^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

lassign $argv runs out
if {$runs eq "" || $out eq ""} {
    fail "usage: tclsh corners.tcl runs_folder output_folder"
}

# ----------------------------------------------------------------------------
# Gain error of the gain_error row
# ----------------------------------------------------------------------------
set gain_rows {}
set index 0
foreach corner $corners {
    check_extracted [file join $runs gain_$corner.log]
    set csv [file join $runs gain_$corner spec values.csv]
    set lines [read_lines $csv]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$csv: unexpected header \"[lindex $lines 0]\""
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[lindex $fields 0] eq "gain_error" && [lindex $fields 1] eq $corner} {
            lappend values [lindex $fields 2]
        }
    }
    if {[llength $values] != 1 || ![string is double -strict [lindex $values 0]]} {
        fail "$csv: [llength $values] values of row gain_error at $corner, expected one number"
    }
    lappend gain_rows [format "%d %s %.6f" $index $corner [lindex $values 0]]
    puts [format "gain_error at %s: %+.4f %%" $corner [lindex $values 0]]
    incr index
}

set channel [open [file join $out gain_corners.dat] w]
puts $channel "# index corner gain_error_pct"
puts $channel [join $gain_rows \n]
close $channel

# ----------------------------------------------------------------------------
# Noise terms at 85 C
# ----------------------------------------------------------------------------
# The deck prints x_reset_af in run.log and noise_post.tcl the other terms
# in post.log, in the one run folder of each corner.
set noise_rows {}
foreach corner $corners {
    check_extracted [file join $runs noise_$corner.log]
    set folders [glob -nocomplain -types d [file join $runs noise_$corner spec noise *]]
    if {[llength $folders] != 1} {
        fail "[file join $runs noise_$corner spec noise] holds [llength $folders] run folders, expected one"
    }
    set folder [lindex $folders 0]
    set figures [dict merge [log_figures [file join $folder run.log]] \
                            [log_figures [file join $folder post.log]]]
    set row [list $corner]
    foreach term $noise_terms {
        if {![dict exists $figures $term]} {
            fail "$folder: no figure $term in run.log or post.log"
        }
        lappend row [format "%.3f" [dict get $figures $term]]
    }
    lappend noise_rows [join $row " "]
    puts "noise terms at $corner, 85 C (aF): [lrange $row 1 end]"
}

set channel [open [file join $out noise_terms.dat] w]
puts $channel "# corner [join [lmap term $noise_terms {string map {_af {}} $term}] { }] (aF)"
puts $channel [join $noise_rows \n]
close $channel
