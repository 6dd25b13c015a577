# ----------------------------------------------------------------------------
# gain.tcl : feedback capacitor and gain error of the channel
# ----------------------------------------------------------------------------
namespace eval linosa::gain {
    # cmim_core model of the kit
    variable area_f_per_um2    1.5e-15
    variable fringe_f_per_um   40e-18
    variable tc1               3.6e-6
    variable tc2               2e-9
    variable tnom              27.0
    variable corner_scale      {typ 1.0 bcs 0.9 wcs 1.1}
}

# ----------------------------------------------------------------------------
# SPICE netlist helpers
# ----------------------------------------------------------------------------
# Value of a plain SPICE number with an optional scale suffix (5.36u, 5.36e-6).
proc linosa::gain::spice_number {text} {
    set pattern {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$}
    if {![regexp $pattern $text -> mantissa suffix]} {
        error "\"$text\" is not a plain SPICE number"
    }
    set suffix [string tolower $suffix]
    set scale 1.0
    if {[string match meg* $suffix]} {
        set scale 1e6
    } elseif {$suffix ne ""} {
        set scales {t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
        set letter [string index $suffix 0]
        if {![dict exists $scales $letter]} {
            error "\"$text\" has an unknown scale suffix"
        }
        set scale [dict get $scales $letter]
    }
    return [expr {double($mantissa) * $scale}]
}

# Lines of one subcircuit, with continuation lines joined and comments gone.
proc linosa::gain::subckt_lines {path name} {
    set text [linosa::read_text $path "netlist $path"]

    set joined {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        regsub {\s[;$].*$} $line {} line
        if {[string index $line 0] eq "+" && [llength $joined] > 0} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }

    set body {}
    set inside 0
    foreach line $joined {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {!$inside && $keyword eq ".subckt"
                && [string equal -nocase [lindex $words 1] $name]} {
            set inside 1
        } elseif {$inside && $keyword eq ".ends"} {
            return $body
        } elseif {$inside} {
            lappend body $line
        }
    }
    error "netlist $path: no complete subcircuit $name"
}

# ----------------------------------------------------------------------------
# MIM capacitors
# ----------------------------------------------------------------------------
# Capacitance in fF between two nets of a subcircuit in a netlist, at a
# capacitor corner (typ, bcs or wcs) and a temperature in C: the cap_cmim
# units between them plus every plain capacitor between the same two nets.
# The units are found by their nets, so the schematic and the extracted
# layout read alike. Returns the capacitance and the number of units; what
# names the capacitor in errors.
proc linosa::gain::cmim_ff {netlist subckt net_a net_b cap_corner temp_c {what capacitor}} {
    variable area_f_per_um2
    variable fringe_f_per_um
    variable tc1
    variable tc2
    variable tnom
    variable corner_scale

    if {![dict exists $corner_scale $cap_corner]} {
        error "$what: unknown capacitor corner \"$cap_corner\", expected one of [dict keys $corner_scale]"
    }
    if {![string is double -strict $temp_c] || abs($temp_c) > 1000} {
        error "$what: temperature \"$temp_c\" is not a number in C"
    }
    set pair [lsort [string toupper [list $net_a $net_b]]]

    set units {}
    set wiring 0.0
    foreach line [subckt_lines $netlist $subckt] {
        set line [regsub -all {\s*=\s*} $line =]
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        set nodes [lsort [string toupper [lrange $words 1 2]]]
        if {$nodes ne $pair} continue

        set parameters {}
        set plain {}
        foreach word [lrange $words 3 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                dict set parameters [string tolower $key] $value
            } else {
                lappend plain $word
            }
        }

        switch -glob -nocase -- $name {
            C* {
                if {[llength $plain] != 1 || [catch {spice_number [lindex $plain 0]} value]} {
                    error "$what: capacitor $name has no plain value"
                }
                set wiring [expr {$wiring + $value}]
                continue
            }
            X* {}
            default {
                error "$what: $name between [join $pair { and }] is neither a capacitor nor a cap_cmim unit"
            }
        }
        if {![string equal -nocase [lindex $plain end] cap_cmim]} {
            error "$what: $name between [join $pair { and }] is not a cap_cmim unit"
        }
        foreach key {w l} {
            if {![dict exists $parameters $key]} {
                error "$what: $name has no $key"
            }
            if {[catch {spice_number [dict get $parameters $key]} value]} {
                error "$what: $name $key $value"
            }
            if {$value <= 0} {
                error "$what: $name $key is not positive"
            }
            set size($key) [expr {$value * 1e6}]
        }
        set multiplier 1
        if {[dict exists $parameters m]} {
            set multiplier [spice_number [dict get $parameters m]]
        }
        lappend units [list $size(w) $size(l) $multiplier]
    }

    set count 0
    set area [expr {$area_f_per_um2 * [dict get $corner_scale $cap_corner]}]
    set delta [expr {$temp_c - $tnom}]
    set temperature [expr {1.0 + $tc1 * $delta + $tc2 * $delta * $delta}]
    set total 0.0
    foreach unit $units {
        lassign $unit width length multiplier
        incr count [expr {int($multiplier)}]
        set total [expr {$total + $multiplier
                         * ($area * $width * $length + $fringe_f_per_um * 2.0 * ($width + $length))}]
    }
    return [list [expr {($total * $temperature + $wiring) * 1e15}] $count]
}

# ----------------------------------------------------------------------------
# Feedback capacitor
# ----------------------------------------------------------------------------
# C_F of one side (P or N) in fF: the six cap_cmim units between F and X of
# the osa subcircuit, with the wiring between the two nets, which is reset
# and charged with C_F in an extracted layout.
proc linosa::gain::cf_ff {netlist cap_corner temp_c {side P}} {
    if {$side ni {P N}} {
        error "C_F: unknown side \"$side\", expected P or N"
    }
    lassign [cmim_ff $netlist osa F$side X$side $cap_corner $temp_c C_F] total count
    if {$count != 6} {
        error "C_F: netlist $netlist holds $count cap_cmim units between F$side and X$side, expected 6"
    }
    return $total
}

# Mean C_F of the two sides in fF, which sets the differential gain.
proc linosa::gain::cf_mean_ff {netlist cap_corner temp_c} {
    set plus  [cf_ff $netlist $cap_corner $temp_c P]
    set minus [cf_ff $netlist $cap_corner $temp_c N]
    return [expr {($plus + $minus) / 2.0}]
}

# ----------------------------------------------------------------------------
# Gain error
# ----------------------------------------------------------------------------
# Gain error in percent of the usable normal frames at dC = c + d and c - d
# (c the static imbalance center_ff, d the largest |dc_ff - c|) against the
# ideal differential gain 2*VDD/C_F.
proc linosa::gain::error_pct {frames cf_ff vdd {center_ff 0}} {
    set what "gain error"
    linosa::frames::require_positive $cf_ff cf_ff $what
    linosa::frames::require_positive $vdd vdd $what
    if {![string is double -strict $center_ff]} {
        error "$what: center \"$center_ff\" is not a number"
    }

    set normal [linosa::frames::normal $frames $what]
    set largest 0.0
    foreach value [linosa::frames::column $normal dc_ff] {
        set largest [expr {max($largest, abs($value - $center_ff))}]
    }
    if {$largest == 0} {
        error "$what: every frame has dC = $center_ff fF"
    }

    set plus {}
    set minus {}
    foreach frame $normal {
        set offset [expr {[dict get $frame dc_ff] - $center_ff}]
        if {abs($offset - $largest) <= 1e-9 * $largest} {
            lappend plus $frame
        } elseif {abs($offset + $largest) <= 1e-9 * $largest} {
            lappend minus $frame
        }
    }
    if {[llength $plus] == 0 || [llength $minus] == 0} {
        set about [expr {$center_ff == 0 ? "" : " about $center_ff fF"}]
        error "$what: frames at both +$largest fF and -$largest fF$about are needed"
    }
    linosa::frames::common [concat $plus $minus] trim $what

    set vod_plus  [linosa::frames::mean [linosa::frames::column $plus vod]]
    set vod_minus [linosa::frames::mean [linosa::frames::column $minus vod]]
    set measured [expr {($vod_plus - $vod_minus) / (2.0 * $largest)}]
    set ideal [expr {2.0 * $vdd / $cf_ff}]
    return [expr {100.0 * ($measured / $ideal - 1.0)}]
}
