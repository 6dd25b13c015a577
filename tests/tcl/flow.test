# ----------------------------------------------------------------------------
# flow.test : slack and violation figures of the routed sequencer
# ----------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

set root     [file normalize [file join [file dirname [info script]] .. ..]]
set cases    [file join $root tests cases]
set measure  [file join $root flow measure.tcl]
set flow     [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
set platform [file join $flow platforms ihp-sg13g2]
set work     [file join [temporaryDirectory] flow_measure]

# ----------------------------------------------------------------------------
# Fixture
# ----------------------------------------------------------------------------
# Two registers placed and routed by OpenROAD, built once for every case.
file delete -force $work
file mkdir $work
set ::env(FLOW_HOME) $flow
set ::env(PAIR_DIR)  $work
exec openroad -no_init -no_splash -exit [file join $cases flow_pair.tcl] >[file join $work pair.log] 2>@1

# A results, reports and logs folder as the flow leaves them
proc flow_folder {name drc_report route_log} {
    set folder [file join $::work $name]
    file mkdir $folder/results $folder/reports $folder/logs
    file copy -force [file join $::work pair.odb] $folder/results/5_route.odb
    if {$drc_report ne ""} { file copy -force $drc_report $folder/reports/5_route_drc.rpt }
    if {$route_log ne ""}  { file copy -force $route_log $folder/logs/5_2_route.log }
    return $folder
}

# Runs measure.tcl and returns its exit status and its figure lines, or its
# last line when it fails
proc measure {figure folder {liberty ""} {sdc ""}} {
    if {$sdc eq ""} { set sdc [file join $::cases flow_pair.sdc] }
    set settings [dict create \
        MEASURE_FIGURE  $figure \
        MEASURE_RESULTS $folder/results \
        MEASURE_REPORTS $folder/reports \
        MEASURE_LOGS    $folder/logs \
        MEASURE_LIBERTY $liberty \
        MEASURE_SDC     $sdc \
        MEASURE_RCX     [file join $::platform rcx_patterns.rules]]
    dict for {name value} $settings { set ::env($name) $value }
    set status [catch {exec openroad -no_init -no_splash -exit $::measure 2>@1} output]
    dict for {name value} $settings { unset ::env($name) }

    # exec adds its own line when the exit status is not zero
    set lines [lsearch -all -inline -exact -not [split [string trim $output] \n] \
                   "child process exited abnormally"]
    if {$status} {
        return [list 1 [lindex $lines end]]
    }
    return [list 0 [lsearch -all -inline -regexp $lines {^[a-z_0-9]+ = }]]
}

# Status and the value of one figure line
proc figure {result name} {
    lassign $result status lines
    foreach line $lines {
        if {[regexp "^$name = (\\S+)\$" $line -> value]} { return [list $status $value] }
    }
    return [list $status none]
}

proc within {low high result} {
    lassign $result status value
    expr {$status == 0 && [string is double -strict $value] && $value >= $low && $value <= $high}
}

set slow   [file join $platform lib sg13g2_stdcell_slow_1p08V_125C.lib]
set fast   [file join $platform lib sg13g2_stdcell_fast_1p32V_m40C.lib]
set clean  [flow_folder clean [file join $work pair_drc.rpt] [file join $cases flow_route_two.log]]
set routed [flow_folder routed [file join $work pair_drc.rpt] ""]

# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------
test slack-1.1 {setup slack is the slow corner's worst, at q} -body {
    within -9.5 -9.15 [figure [measure setup $routed $slow] setup_slack_ns]
} -result 1

test slack-1.2 {hold slack is the fast corner's worst, at d} -body {
    within -4.3 -3.7 [figure [measure hold $routed $fast] hold_slack_ns]
} -result 1

test slack-1.3 {the slow corner gives less setup slack than the fast one} -body {
    set slow_slack [lindex [figure [measure setup $routed $slow] setup_slack_ns] 1]
    set fast_slack [lindex [figure [measure setup $routed $fast] setup_slack_ns] 1]
    expr {$slow_slack < $fast_slack}
} -result 1

test slack-1.4 {the fast corner gives less hold slack than the slow one} -body {
    set fast_slack [lindex [figure [measure hold $routed $fast] hold_slack_ns] 1]
    set slow_slack [lindex [figure [measure hold $routed $slow] hold_slack_ns] 1]
    expr {$fast_slack < $slow_slack}
} -result 1

test slack-2.1 {a missing Liberty fails} -body {
    measure setup $routed [file join $work none.lib]
} -match glob -result {1 {measure.tcl: missing */none.lib}}

test slack-2.2 {a missing routed database fails} -setup {
    set empty [file join $work empty]
    file mkdir $empty/results
} -body {
    measure hold $empty $fast
} -match glob -result {1 {measure.tcl: missing */5_route.odb}}

test slack-2.3 {garbled constraints fail} -body {
    lindex [measure setup $routed $slow [file join $cases flow_drc_two.rpt]] 0
} -result 1

test slack-2.4 {an unknown figure fails} -body {
    measure skew $routed $slow
} -result {1 {measure.tcl: unknown figure 'skew'}}

# ----------------------------------------------------------------------------
# Violations
# ----------------------------------------------------------------------------
test violations-1.1 {routing violations of the report are counted} -setup {
    set two [flow_folder two [file join $cases flow_drc_two.rpt] [file join $cases flow_route_two.log]]
} -body {
    figure [measure violations $two] violations
} -result {0 2}

test violations-1.2 {cells and area are two registers of 12.96 um by 3.78 um} -body {
    lassign [measure violations $two] status lines
    list $status [lsearch -inline $lines {cells = *}] [lsearch -inline $lines {cell_area_um2 = *}]
} -result {0 {cells = 2} {cell_area_um2 = 98.0}}

test violations-2.1 {a report that disagrees with the router's log fails} -body {
    measure violations $clean
} -result {1 {measure.tcl: the router's last count is 2, its report holds 0}}

test violations-2.2 {a missing report fails} -setup {
    set no_report [flow_folder no_report "" [file join $cases flow_route_two.log]]
} -body {
    measure violations $no_report
} -match glob -result {1 {measure.tcl: missing */5_route_drc.rpt}}

test violations-2.3 {a log without a violation count fails} -setup {
    set no_count [flow_folder no_count [file join $work pair_drc.rpt] [file join $cases flow_pair.v]]
} -body {
    measure violations $no_count
} -result {1 {measure.tcl: the detailed routing log gives no violation count}}

cleanupTests
