# ----------------------------------------------------------------------------
# model_bench.tcl : model parameters from block runs, model against channel
# ----------------------------------------------------------------------------
lappend auto_path [file dirname [file normalize [info script]]]
package require linosa

# The whole-channel deck is built by the trim bench's schedule code.
source [file join [file dirname [file normalize [info script]]] trim_bench.tcl]

namespace eval modelbench {
    variable root      [file dirname [file dirname [file normalize [info script]]]]
    variable runner    build/model/frames.vvp
    variable sensor_ff 55.0
    variable points    21

    # Block decks and the figures each must print
    variable blocks {
        ota      {deck benches/ota.sp      figures {a0_db a_fs_db fs_v swing_max_v}}
        pm       {deck benches/pm.sp       figures {fc_phi1_mhz fc_phi2_mhz t0_cmin_db}}
        pedestal {deck benches/pedestal.sp figures {sc_step_diff_mv}}
    }

    variable environment {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CAP
                          SIGNOFF_TEMP SIGNOFF_VDD PDK_ROOT}
}

# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------
# Deck of one block bench with the run's models and cells, at the corner's
# supply.
proc modelbench::block_deck {title path header netlist vdd} {
    variable root
    set lines [list "* $title" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        [trimbench::inline [file join $root $path]] \
        "" \
        "* The deck sets its own vdd, so the corner's is restated last."]
    return [join [concat $lines [trimbench::closing [list vdd $vdd]]] \n]\n
}

# Runs one block deck in the current folder. Returns a dict of its figures.
proc modelbench::block {name header netlist vdd} {
    variable blocks
    set spec [dict get $blocks $name]
    trimbench::write_file $name.sp \
        [block_deck "$name block run for the model" [dict get $spec deck] $header $netlist $vdd]
    if {[catch {exec ngspice -b $name.sp >& $name.log} message options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error "ngspice on $name.sp did not run: $message"
        }
        error "ngspice on $name.sp failed, see [file join [pwd] $name.log]"
    }
    set trouble [trimbench::log_trouble $name.log]
    if {$trouble ne ""} {
        error "ngspice on $name.sp: \"$trouble\", see [file join [pwd] $name.log]"
    }
    set figures {}
    foreach figure [dict get $spec figures] {
        dict set figures $figure [linosa::noise::log_figure $name.log $figure]
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Schedules
# ----------------------------------------------------------------------------
# +55 fF and -55 fF in successive frames, as in the gain bench
proc modelbench::gain_schedule {} {
    variable sensor_ff
    set segments {}
    foreach sign {1 -1 1 -1} {
        lappend segments [list frames 1 dc_ff [expr {$sign * $sensor_ff}] code 0]
    }
    return $segments
}

# Sweep from -1 g to +1 g
proc modelbench::sweep_frames {} {
    variable sensor_ff
    variable points
    set frames {}
    for {set index 0} {$index < $points} {incr index} {
        set dc [expr {$sensor_ff * (2.0 * $index / ($points - 1) - 1.0)}]
        lappend frames [dict create dc_ff $dc]
    }
    return $frames
}

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
proc modelbench::run {} {
    variable root
    variable runner
    variable environment
    variable sensor_ff

    trimbench::require_environment $environment
    set folder  [file normalize $::env(SIGNOFF_DIR)]
    set header  [file normalize $::env(SIGNOFF_HEADER)]
    set netlist [file normalize $::env(SIGNOFF_NETLIST)]
    set library [file join $::env(PDK_ROOT) $trimbench::stdcells]
    set vvp     [file join $root $runner]
    set vdd     $::env(SIGNOFF_VDD)
    set cap     $::env(SIGNOFF_CAP)
    set temp    $::env(SIGNOFF_TEMP)
    foreach path [list $header $netlist $library $vvp] {
        if {![file isfile $path]} {
            error "$path does not exist"
        }
    }
    cd $folder

    # Parameters from the block runs and the netlist
    set figures {}
    foreach name {ota pm pedestal} {
        set figures [dict merge $figures [block $name $header $netlist $vdd]]
    }
    set parameters [linosa::model::parameters $figures [linosa::model::capacitors $netlist $cap $temp] $vdd]
    set cf [dict get $parameters cf_ff]

    # Model at +55 fF and -55 fF
    set schedule [gain_schedule]
    set frames {}
    foreach frame [trimbench::expand $schedule] {
        lappend frames [dict create dc_ff [dict get $frame dc_ff]]
    }
    set record [linosa::model::run $vvp $folder model_gain $parameters $frames]
    lassign [linosa::frames::usable $record] kept discarded
    set model_error [linosa::gain::error_pct $kept $cf $vdd]

    # Model from -1 g to +1 g
    set record [linosa::model::run $vvp $folder model_sweep $parameters [sweep_frames]]
    set ideal [expr {2.0 * $vdd / $cf}]
    set points {}
    set channel [open sweep.txt w]
    puts $channel "# accel_g dc_ff vod_v ideal_v"
    foreach frame $record {
        set dc [dict get $frame dc_ff]
        set vod [dict get $frame vod]
        lappend points [list $dc $vod]
        puts $channel [format "%.6g %.6g %.9g %.9g" [expr {$dc / $sensor_ff}] $dc $vod [expr {$ideal * $dc}]]
    }
    close $channel
    set inl [linosa::model::inl_pct $points [expr {2.0 * $ideal * $sensor_ff}]]

    # Whole channel at +55 fF and -55 fF in one transient
    trimbench::link_sequencer
    trimbench::write_file channel.sp [trimbench::deck "whole channel at +55 fF and -55 fF" \
        $schedule $header $netlist $library [list vdd $vdd]]
    set cpu [trimbench::simulate channel]
    set record [trimbench::record channel.frames $schedule]
    lassign [linosa::frames::usable $record] kept channel_discarded
    set channel_error [linosa::gain::error_pct $kept $cf $vdd]

    foreach name {a0_db a_fs_db tau2_ns tau1_ns sc_step_mv cmin_db cf_ff cosa_ff ch_ff ccm_ff} {
        trimbench::figure $name [dict get $parameters $name]
    }
    trimbench::figure frames_discarded $discarded
    trimbench::figure frames_discarded $channel_discarded
    trimbench::figure model_gain_error_pct $model_error
    trimbench::figure channel_gain_error_pct $channel_error
    trimbench::figure gain_diff_pct [linosa::model::diff_pct $model_error $channel_error]
    trimbench::figure inl_pct $inl
    trimbench::figure cpu_channel_s $cpu
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {modelbench::run} message]} {
        puts stderr "model_bench.tcl: $message"
        exit 1
    }
}
