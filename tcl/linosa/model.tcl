# ----------------------------------------------------------------------------
# model.tcl : runs of the real-number model and its figures
# ----------------------------------------------------------------------------
namespace eval linosa::model {
    variable names {vdd a0_db a_fs_db fs_vod_v swing_v tau2_ns tau1_ns sc_step_mv
                    cmin_db cf_ff cosa_ff ch_ff cb_ff cl_ff c0_ff cpar_ff ccm_ff
                    ctrim_ff ct_ff cxo_ff}

    # Capacitors read from a netlist: model name, cell and the two nets
    variable drawn {
        cosa_ff  osa      BP XP
        ch_ff    osa      HP ON
        ccm_ff   caparray XP CMP
        ct_ff    caparray XP TSP
        ctrim_ff caparray XP TRP0
    }

    # The bench sensor and parasitic capacitance of the channel benches, and
    # estimates of what no netlist gives: the input pair's gate at B (56 fF
    # from an operating point of the transfer phase at tt) and its wiring,
    # the next stage with the CMFB and wiring at O, and C_IC (0.5 pF) with
    # the sensing units (0.3 pF) of cmfb, switches and wiring at X. The last
    # three move only the feedback factors and the first jump of PH2.
    variable fixed {
        c0_ff   900.0
        cpar_ff 2500.0
        cb_ff   70.0
        cl_ff   700.0
        cxo_ff  900.0
    }
}

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------
# Capacitors of the model in fF from a netlist at a capacitor corner and a
# temperature, with the fixed values above.
proc linosa::model::capacitors {netlist cap temp} {
    variable drawn
    variable fixed
    set result [dict create cf_ff [linosa::gain::cf_mean_ff $netlist $cap $temp]]
    foreach {name cell net_a net_b} $drawn {
        lassign [linosa::gain::cmim_ff $netlist $cell $net_a $net_b $cap $temp $name] value count
        if {$count == 0} {
            error "$name: no cap_cmim unit between $net_a and $net_b in $cell"
        }
        dict set result $name $value
    }
    return [dict merge $fixed $result]
}

# Feedback factor of the transfer phase: C_F over the whole capacitance at
# X, with C_OSA in series with the OTA input, behind the C_OSA divider.
proc linosa::model::beta {capacitors} {
    foreach name {cf_ff cosa_ff cb_ff c0_ff cpar_ff ccm_ff ctrim_ff ct_ff cxo_ff} {
        if {![dict exists $capacitors $name]} {
            error "feedback factor: capacitor $name is missing"
        }
        set value [dict get $capacitors $name]
        if {![string is double -strict $value] || [catch {expr {$value + 0.0}}] || $value < 0} {
            error "feedback factor: $name \"$value\" is not a capacitance in fF"
        }
        set $name $value
    }
    linosa::frames::require_positive $cf_ff cf_ff "feedback factor"
    linosa::frames::require_positive $cosa_ff cosa_ff "feedback factor"
    set cx [expr {double($c0_ff) + $cpar_ff + $ccm_ff + 15.0 * $ctrim_ff + $ct_ff + $cxo_ff}]
    set series [expr {double($cosa_ff) * $cb_ff / ($cosa_ff + $cb_ff)}]
    return [expr {double($cosa_ff) / ($cosa_ff + $cb_ff) * $cf_ff / ($cx + $series + $cf_ff)}]
}

# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
# Model parameters from the block figures (a dict of the printed names) and
# the capacitors (a dict of the model's names in fF).
proc linosa::model::parameters {figures capacitors vdd} {
    foreach name {a0_db a_fs_db fs_v swing_max_v fc_phi1_mhz fc_phi2_mhz t0_cmin_db sc_step_diff_mv} {
        if {![dict exists $figures $name]} {
            error "model parameters: block figure $name is missing"
        }
        set value [dict get $figures $name]
        if {![string is double -strict $value]} {
            error "model parameters: block figure $name \"$value\" is not a number"
        }
        set $name $value
    }
    foreach name {fs_v swing_max_v fc_phi1_mhz fc_phi2_mhz} {
        linosa::frames::require_positive [set $name] $name "model parameters"
    }
    set pi [expr {acos(-1.0)}]
    set result [dict create \
        vdd        $vdd \
        a0_db      $a0_db \
        a_fs_db    $a_fs_db \
        fs_vod_v   [expr {2.0 * $fs_v}] \
        swing_v    [expr {2.0 * $swing_max_v}] \
        tau2_ns    [expr {1e3 / (2.0 * $pi * $fc_phi2_mhz)}] \
        tau1_ns    [expr {1e3 / (2.0 * $pi * $fc_phi1_mhz)}] \
        sc_step_mv $sc_step_diff_mv \
        cmin_db    $t0_cmin_db]
    return [dict merge $result $capacitors]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# Schedule file text: one line of dC (fF), TEST, SINGLE_STEP and the signed
# trim code per frame, from a list of dicts of dc_ff and optional test,
# single and code.
proc linosa::model::schedule_text {frames} {
    if {[llength $frames] == 0} {
        error "model schedule: no frames"
    }
    set lines {}
    foreach frame $frames {
        set frame [dict merge {test 0 single 0 code 0} $frame]
        if {![dict exists $frame dc_ff] || ![string is double -strict [dict get $frame dc_ff]]} {
            error "model schedule: frame \"$frame\" has no dC in fF"
        }
        lappend lines [format "%.9g %d %d %d" [dict get $frame dc_ff] \
            [dict get $frame test] [dict get $frame single] [dict get $frame code]]
    }
    return [join $lines \n]\n
}

# Runs the compiled frame runner (vvp) in folder with a parameter dict and
# a frame list, as name.schedule, name.frames and name.log. Every parameter
# must come back in the model's own listing. Returns the frame record.
proc linosa::model::run {vvp folder name parameters frames} {
    variable names
    if {![file isfile $vvp]} {
        error "model run: $vvp does not exist (make build/model/frames.vvp)"
    }
    foreach key [dict keys $parameters] {
        if {$key ni $names} {
            error "model run: unknown parameter \"$key\""
        }
        if {![string is double -strict [dict get $parameters $key]]} {
            error "model run: parameter $key \"[dict get $parameters $key]\" is not a number"
        }
    }
    set schedule [file join $folder $name.schedule]
    set record   [file join $folder $name.frames]
    set log      [file join $folder $name.log]
    set channel [open $schedule w]
    puts -nonewline $channel [schedule_text $frames]
    close $channel
    file delete $record

    set arguments [list +schedule=$schedule +record=$record]
    dict for {key value} $parameters {
        lappend arguments [format "+%s=%.12g" $key $value]
    }
    if {[catch {exec vvp -n $vvp {*}$arguments >& $log} message]} {
        error "model run $name failed: $message, see $log"
    }
    set text [linosa::read_text $log "model log $log"]
    if {[regexp -line {^(ERROR|FATAL|.*\$fatal).*$} $text line]} {
        error "model run $name: \"$line\", see $log"
    }
    dict for {key value} $parameters {
        if {![regexp -line "^model $key = (\\S+)\$" $text -> echoed]} {
            error "model run $name: the model did not list $key"
        }
        if {abs($echoed - $value) > 1e-5 * max(abs($value), 1e-9)} {
            error "model run $name: $key is $echoed in the model, $value given"
        }
    }

    set result [linosa::frames::read $record]
    if {[llength $result] != [llength $frames]} {
        error "model run $name: [llength $result] frames recorded, [llength $frames] scheduled"
    }
    return $result
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
# Gain of the model against the transistors in percent, from the two gain
# errors in percent against the same ideal gain.
proc linosa::model::diff_pct {model_error_pct channel_error_pct} {
    foreach value [list $model_error_pct $channel_error_pct] {
        if {![string is double -strict $value] || [catch {expr {$value + 0.0}}] || $value <= -100} {
            error "gain difference: \"$value\" is not a gain error in percent"
        }
    }
    return [expr {100.0 * ((1.0 + $model_error_pct / 100.0) / (1.0 + $channel_error_pct / 100.0) - 1.0)}]
}

# Largest distance of the points (pairs of x and y) from their least-squares
# line, in percent of span.
proc linosa::model::inl_pct {points span} {
    linosa::frames::require_positive $span span nonlinearity
    set count [llength $points]
    if {$count < 3} {
        error "nonlinearity: $count points, at least 3 needed"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach point $points {
        if {[llength $point] != 2} {
            error "nonlinearity: point \"$point\" is not a pair"
        }
        lassign $point x y
        if {![string is double -strict $x] || ![string is double -strict $y]} {
            error "nonlinearity: point \"$point\" is not a pair of numbers"
        }
        set sx  [expr {$sx + $x}]
        set sy  [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set spread [expr {$count * $sxx - $sx * $sx}]
    if {$spread <= 0} {
        error "nonlinearity: every point has the same x"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $spread}]
    set offset [expr {($sy - $slope * $sx) / $count}]
    set worst 0.0
    foreach point $points {
        lassign $point x y
        set worst [expr {max($worst, abs($y - $offset - $slope * $x))}]
    }
    return [expr {100.0 * $worst / $span}]
}
