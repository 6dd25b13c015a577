# ----------------------------------------------------------------------------
# test_report.tcl : production test figures from the test-mode records
# ----------------------------------------------------------------------------
lappend auto_path [file dirname [file normalize [info script]]]
package require linosa

namespace eval testreport {
    # Design values, LINOSA architecture, section 3
    variable ct_ff  44.0
    variable cf_ff  264.0
    variable steps  {1 3}
}

proc testreport::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Prints the figures of the records steps1.frames and steps3.frames found in
# a folder: for each the response in V and its error against the design,
# C_T/C_F from the three-step response, and where both exist epsilon, the
# loop gain A*beta and the OTA gain A = A*beta/beta in dB. beta comes from
# the die's capacitors (a dict as linosa::model::capacitors gives it),
# which the OTA gain needs.
proc testreport::report {folder vdd {capacitors {}}} {
    variable ct_ff
    variable cf_ff
    variable steps

    linosa::frames::require_positive $vdd vdd "test report"
    set responses {}
    foreach count $steps {
        set path [file join $folder steps$count.frames]
        if {![file exists $path]} continue
        lassign [linosa::frames::usable [linosa::frames::read $path]] kept
        dict set responses $count [linosa::testmode::response $kept $cf_ff $vdd $ct_ff]
    }
    if {[dict size $responses] == 0} {
        error "no frame record [join [lmap count $steps {string cat steps$count.frames}] { or }] in $folder"
    }

    dict for {count result} $responses {
        lassign $result response error
        figure steps${count}_response_v $response
        figure steps${count}_response_error_pct $error
    }
    if {[dict exists $responses 3]} {
        figure ct_over_cf [expr {[lindex [dict get $responses 3] 0] / (2.0 * $vdd)}]
    }
    if {[dict exists $responses 1] && [dict exists $responses 3]} {
        lassign [linosa::testmode::loop_gain [lindex [dict get $responses 1] 0] \
                     [lindex [dict get $responses 3] 0]] epsilon loop_gain
        figure epsilon $epsilon
        figure loop_gain $loop_gain
        if {[dict size $capacitors] == 0} {
            error "the OTA gain needs the die's capacitors for beta"
        }
        set beta [linosa::model::beta $capacitors]
        figure beta $beta
        figure ota_gain_db [expr {20.0 * log10($loop_gain / $beta)}]
    }
    return
}

# Runs as a report only when started as a script, so tests can source it.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] ni {1 2 5}} {
        puts stderr "usage: tclsh tcl/test_report.tcl folder ?vdd? ?netlist cap temp?"
        exit 2
    }
    lassign $::argv folder vdd netlist cap temp
    if {$vdd eq ""} {
        set vdd 1.2
    }
    if {[catch {
        set capacitors {}
        if {$netlist ne ""} {
            set capacitors [linosa::model::capacitors $netlist $cap $temp]
        }
        testreport::report $folder $vdd $capacitors
    } message]} {
        puts stderr "test_report.tcl: $message"
        exit 1
    }
}
