# ----------------------------------------------------------------------------
# measure.tcl : slack and violations of the routed sequencer
# ----------------------------------------------------------------------------
proc fail {message} {
  puts "measure.tcl: $message"
  exit 1
}

proc setting {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    fail "$name is not set"
  }
  return $::env($name)
}

proc need_file {path} {
  if {![file isfile $path]} {
    fail "missing $path"
  }
  return $path
}

# Runs a report into a string and returns the first match of its pattern.
proc report_value {pattern command} {
  sta::with_output_to_variable text [list uplevel #0 $command]
  if {![regexp -line -- $pattern $text -> value]} {
    fail "no match of '$pattern' in the output of '$command':\n$text"
  }
  return $value
}

set figure   [setting MEASURE_FIGURE]
set results  [setting MEASURE_RESULTS]
set reports  [setting MEASURE_REPORTS]
set database [need_file $results/5_route.odb]

# ----------------------------------------------------------------------------
# Timing at one corner
# ----------------------------------------------------------------------------
# Only the corner's own Liberty is read, so no other corner's delays can
# enter the clock latencies.
proc load_corner {results} {
  set liberty [need_file [setting MEASURE_LIBERTY]]
  set sdc     [need_file [setting MEASURE_SDC]]
  set rules   [need_file [setting MEASURE_RCX]]

  read_liberty $liberty
  read_db $results/5_route.odb
  set ::clock_tree_built 1
  read_sdc $sdc
  if {![get_property [get_clocks clk] is_propagated]} {
    fail "clock clk is not propagated"
  }

  define_process_corner -ext_model_index 0 X
  extract_parasitics -ext_model_file $rules
  set spef $results/sequencer_$::env(MEASURE_FIGURE).spef
  write_spef $spef
  read_spef $spef

  set unannotated [report_value {Found ([0-9]+) unannotated drivers} report_parasitic_annotation]
  if {$unannotated != 0} {
    fail "$unannotated drivers carry no extracted parasitics"
  }
}

set number {(-?[0-9]+\.[0-9]+)}

switch -- $figure {
  setup {
    load_corner $results
    set slack [report_value "^worst slack max $number\$" {report_worst_slack -max -digits 4}]
    puts [format "setup_slack_ns = %.4f" $slack]
  }
  hold {
    load_corner $results
    set slack [report_value "^worst slack min $number\$" {report_worst_slack -min -digits 4}]
    puts [format "hold_slack_ns = %.4f" $slack]
  }
  violations {
    # ------------------------------------------------------------------------
    # Routing and antenna violations
    # ------------------------------------------------------------------------
    # The router writes an empty report when it ends clean, so its log's
    # last count must agree with the report.
    read_db $database
    set handle [open [need_file $reports/5_route_drc.rpt]]
    set drc [regexp -all -line {^\s*violation type:} [read $handle]]
    close $handle

    set handle [open [need_file [setting MEASURE_LOGS]/5_2_route.log]]
    set counts [regexp -all -inline -line {Number of violations = ([0-9]+)\.$} [read $handle]]
    close $handle
    if {[llength $counts] == 0} {
      fail "the detailed routing log gives no violation count"
    }
    if {[lindex $counts end] != $drc} {
      fail "the router's last count is [lindex $counts end], its report holds $drc"
    }

    set antenna [check_antennas -report_file $results/antenna.log]
    if {![string is integer -strict $antenna]} {
      fail "check_antennas returned '$antenna'"
    }
    puts "violations = [expr {$drc + $antenna}]"

    # ------------------------------------------------------------------------
    # Size
    # ------------------------------------------------------------------------
    set cells 0
    set area 0.0
    set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
    foreach instance [[ord::get_db_block] getInsts] {
      set master [$instance getMaster]
      if {[$master getType] ne "CORE"} continue
      incr cells
      set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
    }
    if {$cells == 0} {
      fail "the routed design holds no logic cells"
    }
    puts "cells = $cells"
    puts [format "cell_area_um2 = %.1f" $area]
  }
  default {
    fail "unknown figure '$figure'"
  }
}
