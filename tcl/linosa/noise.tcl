# ----------------------------------------------------------------------------
# noise.tcl : OTA noise spectra and correlated double sampling
# ----------------------------------------------------------------------------
namespace eval linosa::noise {
    # S_C opens at the end of cycle 48, the output is sampled at the end of
    # cycle 62
    variable window_s    875e-9
    variable level_hz    1e4
    variable leakage     {ibd ibs igd igs}
    variable plot_name   "Noise Spectral Density Curves"
    variable device_pattern {^onoise_n\.xota\..+\.nsg13_lv_[np]mos$}
}

# ----------------------------------------------------------------------------
# ngspice ASCII raw files
# ----------------------------------------------------------------------------
# Reads the noise spectrum plot that ngspice's write command leaves with
# filetype=ascii. Keeps the frequency, onoise_spectrum and, for every MOS
# device of xota, its total and leakage generators. Every other vector is
# skipped. Returns a dict of header (lines up to "Variables:"), devices (the
# device totals in file order), frequency and vectors (name -> values as
# written).
proc linosa::noise::read_spectra {path} {
    set what "noise spectra $path"
    if {![file isfile $path]} {
        error "$what: no such file"
    }
    set channel [open $path r]
    try {
        fconfigure $channel -translation lf -encoding iso8859-1 -buffersize 1048576
        return [read_channel $channel $what]
    } finally {
        close $channel
    }
}

proc linosa::noise::read_channel {channel what} {
    variable plot_name
    variable leakage

    # header and variables, up to the Values line
    set header {}
    set listing {}
    set section header
    while {[gets $channel line] >= 0} {
        if {$line eq "Variables:"} {
            set section variables
        } elseif {$line eq "Values:"} {
            set section values
            break
        } elseif {$section eq "header"} {
            lappend header $line
        } else {
            lappend listing $line
        }
    }
    if {$section eq "header"} {
        error "$what: no Variables section"
    }
    if {$section ne "values"} {
        error "$what: no Values section"
    }
    set fields {}
    foreach line $header {
        if {[regexp {^([^:]+):\s*(.*)$} $line -> key value]} {
            dict set fields $key [string trim $value]
        }
    }
    foreach key {Plotname Flags {No. Variables} {No. Points}} {
        if {![dict exists $fields $key]} {
            error "$what: no \"$key:\" line"
        }
    }
    if {[dict get $fields Plotname] ne $plot_name} {
        error "$what: plot \"[dict get $fields Plotname]\", expected \"$plot_name\""
    }
    if {[dict get $fields Flags] ne "real"} {
        error "$what: flags \"[dict get $fields Flags]\", expected real"
    }
    set count [dict get $fields {No. Variables}]
    set points [dict get $fields {No. Points}]
    foreach number [list $count $points] key {variables points} {
        if {![string is integer -strict $number] || $number < 2} {
            error "$what: number of $key \"$number\" is not an integer of at least 2"
        }
    }

    set names {}
    set index 0
    foreach line $listing {
        if {[string trim $line] eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 3 || [lindex $words 0] ne $index} {
            error "$what: variable line \"[string trim $line]\" is not variable $index"
        }
        lappend names [lindex $words 1]
        incr index
    }
    if {[llength $names] != $count} {
        error "$what: [llength $names] variables listed, header gives $count"
    }
    if {[lindex $names 0] ne "frequency"} {
        error "$what: first variable [lindex $names 0], expected frequency"
    }
    set devices [devices $names $what]

    # columns kept, each by its first index
    set wanted [list frequency onoise_spectrum]
    foreach device $devices {
        lappend wanted $device
        foreach generator $leakage {
            lappend wanted ${device}_$generator
        }
    }
    set columns {}
    foreach name $wanted {
        set column [lsearch -exact $names $name]
        if {$column < 0} {
            error "$what: no vector $name"
        }
        lappend columns $column
    }

    # values, one block of lines per point, read in pieces of 4 MB so that
    # a file of 150 MB is never held whole
    set buffer ""
    set offset 0
    set kept [lrepeat [llength $wanted] {}]
    for {set point 0} {$point < $points} {incr point} {
        while 1 {
            while {[string index $buffer $offset] eq "\n"} {
                incr offset
            }
            set end [string first "\n\n" $buffer $offset]
            if {$end >= 0 || [eof $channel]} break
            set buffer [string range $buffer $offset end][::read $channel 4194304]
            set offset 0
        }
        if {$end < 0} {
            set end [string length $buffer]
        }
        if {$offset >= $end} {
            error "$what: $point points of $points"
        }
        set block [split [string trimright [string range $buffer $offset $end-1] \n] \n]
        set offset $end
        if {[llength $block] != $count} {
            error "$what: point $point holds [llength $block] values, expected $count"
        }
        set first [regexp -all -inline {\S+} [lindex $block 0]]
        if {[llength $first] != 2 || [lindex $first 0] ne $point} {
            error "$what: point $point does not start with its index"
        }
        lset block 0 [lindex $first 1]
        set slot 0
        foreach column $columns {
            set value [string trim [lindex $block $column]]
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "$what: point $point, [lindex $names $column] \"$value\" is not a number"
            }
            lset kept $slot end+1 $value
            incr slot
        }
    }
    if {[string trim [string range $buffer $offset end][::read $channel]] ne ""} {
        error "$what: more than $points points"
    }

    set vectors {}
    foreach name $wanted values $kept {
        dict set vectors $name $values
    }
    set frequency [dict get $vectors frequency]
    for {set point 1} {$point < $points} {incr point} {
        if {[lindex $frequency $point] <= [lindex $frequency $point-1]} {
            error "$what: frequency does not rise at point $point"
        }
    }
    return [dict create header $header devices $devices frequency $frequency vectors $vectors]
}

# Device totals among the vector names of a noise plot: every sg13_lv nmos and
# pmos inside xota, whatever its instance is called. Any other noise source
# inside xota fails, because the estimate would leave it out of the OTA.
proc linosa::noise::devices {names what} {
    variable device_pattern
    set devices [lsearch -all -inline -regexp $names $device_pattern]
    if {[llength $devices] == 0} {
        error "$what: no sg13_lv nmos or pmos inside xota"
    }
    if {[llength [lsort -unique $devices]] != [llength $devices]} {
        error "$what: an OTA device total is listed twice"
    }
    foreach name [lsearch -all -inline -regexp $names {^onoise_[^.]*\.xota\.}] {
        set known 0
        foreach device $devices {
            if {$name eq $device || [string match ${device}_* $name]} {
                set known 1
                break
            }
        }
        if {!$known} {
            error "$what: noise source $name inside xota is not an sg13_lv nmos or pmos"
        }
    }
    return $devices
}

# Writes the kept vectors of read_spectra as an ASCII raw file, values as
# they were read.
proc linosa::noise::write_spectra {path spectra} {
    set vectors [dict get $spectra vectors]
    set names [dict keys $vectors]
    set points [llength [dict get $spectra frequency]]

    set lines {}
    foreach line [dict get $spectra header] {
        if {[string match "No. Variables:*" $line]} {
            set line "No. Variables: [llength $names]"
        }
        lappend lines $line
    }
    lappend lines Variables:
    set index 0
    foreach name $names {
        set type [expr {$name eq "frequency" ? "frequency grid=3" : "voltage-density"}]
        lappend lines "\t$index\t$name\t$type"
        incr index
    }
    lappend lines Values:
    set columns [dict values $vectors]
    for {set point 0} {$point < $points} {incr point} {
        set first 1
        foreach column $columns {
            if {$first} {
                lappend lines " $point\t[lindex $column $point]"
                set first 0
            } else {
                lappend lines "\t[lindex $column $point]"
            }
        }
        lappend lines ""
    }

    set partial $path.part
    set channel [open $partial w]
    try {
        fconfigure $channel -translation lf -encoding iso8859-1
        puts -nonewline $channel [join $lines \n]\n
    } finally {
        close $channel
    }
    file rename -force $partial $path
}

# ----------------------------------------------------------------------------
# Spectra in aF^2/Hz
# ----------------------------------------------------------------------------
# Channel noise of one device: its total less the leakage generators (ibd,
# ibs, igd, igs), times scale^2. Rounding can leave a device that makes only
# leakage noise slightly below zero, which is taken as zero.
proc linosa::noise::channel {spectra device scale} {
    variable leakage
    set vectors [dict get $spectra vectors]
    set total [dict get $vectors $device]
    set leaked [lrepeat [llength $total] 0.0]
    foreach generator $leakage {
        set leaked [lmap sum $leaked value [dict get $vectors ${device}_$generator] {
            expr {$sum + $value * $value}
        }]
    }
    lmap value $total sum $leaked {
        set power [expr {$value * $value - $sum}]
        if {$power < -1e-9 * $value * $value} {
            error "noise spectra: the leakage of $device exceeds its total"
        }
        expr {max($power, 0.0) * $scale * $scale}
    }
}

# Output spectrum, times scale^2.
proc linosa::noise::output {spectra scale} {
    lmap value [dict get $spectra vectors onoise_spectrum] {
        expr {$value * $value * $scale * $scale}
    }
}

# Sum of two spectra, the second times weight.
proc linosa::noise::add {first second {weight 1.0}} {
    lmap a $first b $second {expr {$a + $weight * $b}}
}

# Trapezoid value of a spectrum in each bin.
proc linosa::noise::bins {spectrum} {
    lmap low [lrange $spectrum 0 end-1] high [lrange $spectrum 1 end] {
        expr {($low + $high) / 2.0}
    }
}

# Sum over the bins of the bin values times a weight of each bin, square
# rooted.
proc linosa::noise::root {values weights} {
    set sum 0.0
    foreach value $values weight $weights {
        set sum [expr {$sum + $value * $weight}]
    }
    if {$sum < 0} {
        error "noise spectra: integrated power $sum below zero"
    }
    return [expr {sqrt($sum)}]
}

# ----------------------------------------------------------------------------
# Terms of one output sample
# ----------------------------------------------------------------------------
# Figures in aF of dC from the C_OSA sample spectra (noise at q_cosa, in aC)
# and the PH2 output spectra (differential output in V), with the supply
# vdd in V and C_F in fF. Returns a dict of cosa_sample_af, phi2_charge_af,
# ota_cosa_af, ota_phi2_af and ota_cds_af.
#
# Each OTA device's two spectra are combined as
#   S_cosa + S_phi2 - 2*sqrt(S_cosa*S_phi2)*cos(2*pi*f*T)
# with S_cosa scaled to S_phi2 at 10 kHz, and the cosine integrated over each
# bin in closed form. The rest of the PH2 output is weighted with
# 4*sin(pi*f*T)^2, the charge gathered over T.
proc linosa::noise::terms {cosa phi2 vdd cf_ff} {
    variable window_s
    variable level_hz
    foreach value [list $vdd $cf_ff] name {vdd cf_ff} {
        if {![string is double -strict $value] || $value <= 0} {
            error "noise terms: $name \"$value\" is not a positive number"
        }
    }

    # common grid and devices
    set frequency [dict get $cosa frequency]
    set other [dict get $phi2 frequency]
    if {[llength $frequency] != [llength $other]} {
        error "noise terms: the two spectra have [llength $frequency] and [llength $other] points"
    }
    foreach a $frequency b $other {
        if {abs($a - $b) > 1e-9 * abs($a)} {
            error "noise terms: the two spectra have different frequencies ($a and $b Hz)"
        }
    }
    if {[dict get $cosa devices] ne [dict get $phi2 devices]} {
        error "noise terms: the two spectra hold different OTA devices"
    }
    set level -1
    set index 0
    foreach f $frequency {
        if {abs($f / $level_hz - 1.0) < 1e-3} {
            set level $index
            break
        }
        incr index
    }
    if {$level < 0} {
        error "noise terms: no point at [expr {$level_hz / 1e3}] kHz"
    }

    # bin widths and cosine integrals
    set pi [expr {acos(-1.0)}]
    set width {}
    set swing {}
    foreach low [lrange $frequency 0 end-1] high [lrange $frequency 1 end] {
        lappend width [expr {$high - $low}]
        lappend swing [expr {(sin(2 * $pi * $high * $window_s) - sin(2 * $pi * $low * $window_s))
                             / (2 * $pi * $window_s)}]
    }
    set gathered [lmap w $width s $swing {expr {2 * $w - 2 * $s}}]

    # OTA devices in both samples
    set cosa_scale [expr {1.0 / (2.0 * $vdd)}]
    set phi2_scale [expr {$cf_ff * 1e3 / (2.0 * $vdd)}]
    set zero [lrepeat [llength $frequency] 0.0]
    set ota_phi2 $zero
    set ota_cosa $zero
    set ota_cosa_raw $zero
    set cds [lrepeat [llength $width] 0.0]
    # The tail and the dummies make almost no differential noise, so the
    # ratio gets a floor.
    foreach device [dict get $cosa devices] {
        set sample [channel $cosa $device $cosa_scale]
        set output [channel $phi2 $device $phi2_scale]
        set ratio [expr {[lindex $output $level] / ([lindex $sample $level] + 1e-30)}]
        set direct [lmap s $sample o $output {expr {$o + $ratio * $s}}]
        set cross [lmap s $sample o $output {expr {2.0 * sqrt($ratio * $o * $s)}}]
        set cds [lmap total $cds d [bins $direct] c [bins $cross] w $width s $swing {
            expr {$total + $d * $w - $c * $s}
        }]
        set ota_phi2 [add $ota_phi2 $output]
        set ota_cosa [add $ota_cosa $sample $ratio]
        set ota_cosa_raw [add $ota_cosa_raw $sample]
    }

    # the rest of each sample
    set cosa_rest [add [output $cosa $cosa_scale] $ota_cosa_raw -1.0]
    set phi2_rest [add [output $phi2 $phi2_scale] $ota_phi2 -1.0]

    return [dict create \
        cosa_sample_af [root [bins $cosa_rest] $width] \
        phi2_charge_af [root [bins $phi2_rest] $gathered] \
        ota_cosa_af    [root [bins $ota_cosa] $width] \
        ota_phi2_af    [root [bins $ota_phi2] $width] \
        ota_cds_af     [root $cds [lrepeat [llength $cds] 1.0]]]
}

# Root sum of squares of the independent terms.
proc linosa::noise::total_af {args} {
    set sum 0.0
    foreach term $args {
        set sum [expr {$sum + $term * $term}]
    }
    return [expr {sqrt($sum)}]
}

# ----------------------------------------------------------------------------
# Figures printed by the deck
# ----------------------------------------------------------------------------
# Value of a figure that a deck printed once as "name = value" in its log.
proc linosa::noise::log_figure {path name} {
    set found {}
    foreach line [split [linosa::read_text $path "log $path"] \n] {
        if {[regexp "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)\\s*$" $line -> value]} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "log $path: $name printed [llength $found] times, expected once"
    }
    set value [lindex $found 0]
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        error "log $path: $name \"$value\" is not a number"
    }
    return $value
}
