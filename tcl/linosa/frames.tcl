# ----------------------------------------------------------------------------
# frames.tcl : frame record reading and frame selection
# ----------------------------------------------------------------------------
namespace eval linosa::frames {
    variable columns {frame t_ns vod voc test trim dc_ff}
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
# Text of a file. A missing file fails with "<what>: no such file".
proc linosa::read_text {path what} {
    if {![file isfile $path]} {
        error "$what: no such file"
    }
    set channel [open $path r]
    try {
        return [::read $channel]
    } finally {
        close $channel
    }
}

# Reads a frame record. Returns its frames in order, each a dict of the
# record columns plus polarity (0 or 1 in test frames, -1 otherwise).
proc linosa::frames::read {path} {
    variable columns
    set lines [split [linosa::read_text $path "frame record $path"] \n]
    set header [string trim [lindex $lines 0]]
    if {[string index $header 0] ne "#"} {
        error "frame record $path: missing header line \"# $columns\""
    }
    set names [regexp -all -inline {\S+} [string range $header 1 end]]
    if {$names ne $columns} {
        error "frame record $path: header names $names, expected $columns"
    }

    set rows {}
    set numbers {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        lappend rows [regexp -all -inline {\S+} $line]
        lappend numbers $number
    }
    return [from_rows $rows $path $numbers]
}

# Builds frames from rows of the seven record fields and checks every field.
# Benches and tests that hold the numbers in memory use it directly.
proc linosa::frames::from_rows {rows {source rows} {line_numbers {}}} {
    variable columns
    variable number_pattern
    if {[llength $rows] == 0} {
        error "frame record $source: no frames"
    }

    set label line
    if {[llength $line_numbers] == 0} {
        set label row
        for {set index 1} {$index <= [llength $rows]} {incr index} {
            lappend line_numbers $index
        }
    }

    set frames {}
    set previous {}
    foreach row $rows number $line_numbers {
        set where "$source, $label $number"
        if {[llength $row] != [llength $columns]} {
            error "frame record $where: [llength $row] fields, expected [llength $columns]"
        }
        set frame {}
        foreach name $columns value $row {
            if {![regexp $number_pattern $value]} {
                error "frame record $where: $name \"$value\" is not a number"
            }
            dict set frame $name [expr {double($value)}]
        }
        foreach name {frame test trim} {
            set value [dict get $frame $name]
            if {$value != round($value)} {
                error "frame record $where: $name [dict get $frame $name] is not an integer"
            }
            dict set frame $name [expr {int(round($value))}]
        }
        if {[dict get $frame test] ni {0 1}} {
            error "frame record $where: test [dict get $frame test] is neither 0 nor 1"
        }
        if {abs([dict get $frame trim]) > 15} {
            error "frame record $where: trim [dict get $frame trim] is outside -15 to 15"
        }
        if {$previous ne "" && [dict get $frame frame] <= [dict get $previous frame]} {
            error "frame record $where: frame [dict get $frame frame] does not follow frame [dict get $previous frame]"
        }

        # The polarity counts from the first test frame of a run of test
        # frames, which the sequencer starts at polarity 0.
        if {[dict get $frame test] == 1} {
            if {$previous eq "" || [dict get $previous test] == 0} {
                set first_test [dict get $frame frame]
            }
            dict set frame polarity [expr {([dict get $frame frame] - $first_test) % 2}]
        } else {
            dict set frame polarity -1
        }

        lappend frames $frame
        set previous $frame
    }
    return $frames
}

# ----------------------------------------------------------------------------
# Selection
# ----------------------------------------------------------------------------
# Drops frames before the output common mode settles (voc within tolerance_v
# of the next frame) and the first frame after every change of test or trim.
# Takes the whole record. Returns a list of the kept frames and the number of
# frames dropped before settling.
proc linosa::frames::usable {frames {tolerance_v 1e-3}} {
    if {![string is double -strict $tolerance_v] || $tolerance_v <= 0} {
        error "usable frames: tolerance \"$tolerance_v\" is not a positive number"
    }
    set count [llength $frames]
    if {$count < 2} {
        error "usable frames: $count frames, at least 2 are needed to judge settling"
    }

    set settled -1
    for {set index 0} {$index < $count - 1} {incr index} {
        set voc [dict get [lindex $frames $index] voc]
        set next [dict get [lindex $frames $index+1] voc]
        if {abs($next - $voc) <= $tolerance_v} {
            set settled $index
            break
        }
    }
    if {$settled < 0} {
        error "usable frames: the output common mode did not settle to $tolerance_v V in $count frames"
    }

    set kept {}
    for {set index $settled} {$index < $count} {incr index} {
        set frame [lindex $frames $index]
        if {$index > 0} {
            set previous [lindex $frames $index-1]
            if {[dict get $frame test] != [dict get $previous test]
                    || [dict get $frame trim] != [dict get $previous trim]} {
                continue
            }
        }
        lappend kept $frame
    }
    return [list $kept $settled]
}

# Returns the frames whose fields equal every given key and value.
proc linosa::frames::select {frames args} {
    if {[llength $args] % 2} {
        error "select frames: keys and values must come in pairs"
    }
    set chosen {}
    foreach frame $frames {
        set match 1
        foreach {key value} $args {
            if {![dict exists $frame $key]} {
                error "select frames: no field $key"
            }
            if {[dict get $frame $key] != $value} {
                set match 0
                break
            }
        }
        if {$match} {
            lappend chosen $frame
        }
    }
    return $chosen
}

# Returns the frames outside test mode, or fails naming what needed them.
proc linosa::frames::normal {frames what} {
    set normal [select $frames test 0]
    if {[llength $normal] == 0} {
        error "$what: no frames outside test mode"
    }
    return $normal
}

# Returns one field of every frame as a list.
proc linosa::frames::column {frames key} {
    set values {}
    foreach frame $frames {
        lappend values [dict get $frame $key]
    }
    return $values
}

# Mean of a non-empty list of numbers.
proc linosa::frames::mean {values} {
    if {[llength $values] == 0} {
        error "mean: no values"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Returns the only value of a field in the frames, or fails if it varies.
proc linosa::frames::common {frames key what} {
    set values [lsort -unique -real [column $frames $key]]
    if {[llength $values] != 1} {
        error "$what: frames hold more than one $key ([join $values {, }])"
    }
    return [lindex $values 0]
}

# Fails unless value is a finite number above zero.
proc linosa::frames::require_positive {value name what} {
    variable number_pattern
    if {![regexp $number_pattern $value] || $value <= 0} {
        error "$what: $name \"$value\" is not a positive number"
    }
}
