# ----------------------------------------------------------------------------
# merge_parallel.tcl : extracted netlist with parallel fingers merged
# ----------------------------------------------------------------------------
# Usage: tclsh tcl/merge_parallel.tcl IN.spice OUT.spice
#
# Magic extracts every finger of a drawn transistor and every unit of a
# capacitor array as a device of its own, and the dummies as devices tied to
# a rail. Simulated that way the drawn core has two and a half times the
# transistors of the schematic (349 against 135), each one a model evaluation in
# every time step of a channel transient. The fingers
# of one transistor (same model, length, gate, bulk and pair of source and
# drain nets) become one device with the summed width, junction areas and
# perimeters and a finger count; parallel capacitor units of one size become
# one unit with m. Dummies whose drain, gate and source sit on one supply
# rail, and capacitors with both plates on one net, carry no signal and are
# left out. Every other line, the wiring capacitors included, is kept.
lappend auto_path [file dirname [file normalize [info script]]]
package require linosa

namespace eval merge {
    variable rails {VDD VSS}
}

# Lines of a netlist with continuation lines joined.
proc merge::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Value of a SPICE number with an optional scale suffix.
proc merge::number {text} {
    return [linosa::gain::spice_number $text]
}

# Splits an instance line into its name, nodes, model and parameters.
proc merge::parse {line count} {
    set line [regsub -all {\s*=\s*} [string trim $line] =]
    set words [regexp -all -inline {\S+} $line]
    set plain {}
    set parameters {}
    foreach word [lrange $words 1 end] {
        if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
            dict set parameters [string tolower $key] $value
        } elseif {[dict size $parameters] == 0} {
            lappend plain $word
        } else {
            error "a plain word \"$word\" follows the parameters in: $line"
        }
    }
    if {[llength $plain] != $count + 1} {
        error "expected $count nodes and a model in: $line"
    }
    return [list [lindex $words 0] [lrange $plain 0 end-1] [lindex $plain end] $parameters]
}

# Required numeric parameter of a device.
proc merge::parameter {parameters key line} {
    if {![dict exists $parameters $key]} {
        error "no $key in: $line"
    }
    return [number [dict get $parameters $key]]
}

proc merge::format_number {value unit} {
    return [format %.6g%s [expr {$value / $unit}] [dict get {1e-6 u 1e-12 p} $unit]]
}

# Merged netlist text of a netlist text.
proc merge::netlist {text} {
    variable rails
    set out {}
    set transistors {}
    set order {}
    set capacitors {}
    set dropped 0
    set merged 0

    foreach line [logical_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set model [string tolower [lindex $words 5]]
        set cap_model [string tolower [lindex $words 3]]
        if {[string match {[xX]*} [lindex $words 0]] && [string match sg13_*mos $model]} {
            lassign [parse $line 4] name nodes model parameters
            lassign $nodes drain gate source bulk
            set width [parameter $parameters w $line]
            set length [parameter $parameters l $line]
            set fingers 1
            if {[dict exists $parameters ng]} {
                set fingers [expr {int([number [dict get $parameters ng]])}]
            }
            if {[dict exists $parameters m] && [number [dict get $parameters m]] != 1} {
                error "m other than 1 in: $line"
            }
            if {$drain eq $gate && $gate eq $source
                    && [string toupper $drain] in $rails && [string toupper $bulk] in $rails} {
                incr dropped
                continue
            }
            set junction {}
            foreach key {as ad ps pd} {
                dict set junction $key [expr {[dict exists $parameters $key]
                    ? [number [dict get $parameters $key]] : 0.0}]
            }
            # source and drain in a fixed order, junctions with them
            if {[string compare $drain $source] > 0} {
                lassign [list $source $drain] drain source
                set junction [dict create as [dict get $junction ad] ad [dict get $junction as] \
                                  ps [dict get $junction pd] pd [dict get $junction ps]]
            }
            set key [list $model [format %.6g $length] $gate $bulk $drain $source]
            if {[dict exists $transistors $key]} {
                set entry [dict get $transistors $key]
                dict set entry w [expr {[dict get $entry w] + $width}]
                dict set entry ng [expr {[dict get $entry ng] + $fingers}]
                foreach part {as ad ps pd} {
                    dict set entry $part [expr {[dict get $entry $part] + [dict get $junction $part]}]
                }
                dict set transistors $key $entry
                incr merged
            } else {
                dict set transistors $key [dict merge [dict create name $name w $width l $length ng $fingers] $junction]
                lappend order [list mos $key]
            }
        } elseif {[string match {[xX]*} [lindex $words 0]] && $cap_model eq "cap_cmim"} {
            lassign [parse $line 2] name nodes model parameters
            lassign $nodes top bottom
            if {$top eq $bottom} {
                incr dropped
                continue
            }
            set width [parameter $parameters w $line]
            set length [parameter $parameters l $line]
            set units 1
            if {[dict exists $parameters m]} {
                set units [expr {int([number [dict get $parameters m]])}]
            }
            set key [list $top $bottom [format %.6g $width] [format %.6g $length]]
            if {[dict exists $capacitors $key]} {
                dict set capacitors $key m [expr {[dict get $capacitors $key m] + $units}]
                incr merged
            } else {
                dict set capacitors $key [dict create name $name w $width l $length m $units]
                lappend order [list cap $key]
            }
        } elseif {[string match -nocase .ends* [string trim $line]]} {
            foreach item $order {
                lassign $item kind key
                if {$kind eq "mos"} {
                    set entry [dict get $transistors $key]
                    lassign $key model - gate bulk drain source
                    set text "[dict get $entry name] $drain $gate $source $bulk $model"
                    append text " w=[format_number [dict get $entry w] 1e-6] l=[format_number [dict get $entry l] 1e-6]"
                    append text " ng=[dict get $entry ng]"
                    foreach part {as ad} {
                        append text " $part=[format_number [dict get $entry $part] 1e-12]"
                    }
                    foreach part {ps pd} {
                        append text " $part=[format_number [dict get $entry $part] 1e-6]"
                    }
                    lappend out $text
                } else {
                    set entry [dict get $capacitors $key]
                    lassign $key top bottom
                    lappend out "[dict get $entry name] $top $bottom cap_cmim w=[format_number [dict get $entry w] 1e-6] l=[format_number [dict get $entry l] 1e-6] m=[dict get $entry m]"
                }
            }
            set transistors {}
            set capacitors {}
            set order {}
            lappend out $line
        } else {
            lappend out $line
        }
    }
    if {[llength $order] > 0} {
        error "devices after the last .ends"
    }
    return [list [join $out \n] $merged $dropped]
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
if {[info script] eq $::argv0} {
    if {[llength $::argv] != 2} {
        puts stderr "usage: tclsh tcl/merge_parallel.tcl IN.spice OUT.spice"
        exit 2
    }
    lassign $::argv in_path out_path
    if {![file isfile $in_path]} {
        puts stderr "merge_parallel: no netlist $in_path"
        exit 1
    }
    set channel [open $in_path r]
    set text [read $channel]
    close $channel
    if {[catch {merge::netlist $text} result]} {
        puts stderr "merge_parallel: $in_path: $result"
        exit 1
    }
    lassign $result merged_text merged dropped
    set channel [open $out_path w]
    puts $channel "* $out_path, written by tcl/merge_parallel.tcl from $in_path"
    puts $channel $merged_text
    close $channel
    puts "merge_parallel: $in_path: $merged devices merged into their fingers' device, $dropped dummies left out"
}
