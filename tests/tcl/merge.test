# ----------------------------------------------------------------------------
# merge.test : merging of the fingers of an extracted netlist
# ----------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases]
source [file join $root tcl merge_parallel.tcl]

proc merged_lines {text} {
    lassign [merge::netlist $text] merged count dropped
    return [list [lsearch -all -inline -regexp [split $merged \n] {^[XC]}] $count $dropped]
}

proc case_text {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
# X1 is X0 with source and drain swapped, so it joins X0 with its junctions
# swapped back; X2 has another length and stays apart; X3 and X8 are dummies
# on VSS. X4 has its drain, gate and source on a signal net and stays. The
# merged devices follow the other lines of their subcircuit.
test merge-1.1 {fingers join with summed width and junctions, in both orders} -body {
    lindex [merged_lines [case_text merge_fingers.spice]] 0
} -result [list \
    {Cw0 A B 1.5e-15} \
    {X0 A G B VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.38p ad=0.68p ps=2.76u pd=5.36u} \
    {X2 A G B VSS sg13_lv_nmos w=2u l=0.26u ng=1 as=0.19p ad=0.34p ps=1.38u pd=2.68u} \
    {X4 A A A VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u} \
    {X5 A B cap_cmim w=5.36u l=5.36u m=2} \
    {X7 B A cap_cmim w=5.36u l=5.36u m=1}]

test merge-1.2 {counts of merged devices and dummies} -body {
    lrange [merged_lines [case_text merge_fingers.spice]] 1 2
} -result {2 2}

test merge-1.3 {a netlist without parallel devices is kept as it is} -body {
    lindex [merged_lines ".subckt c A B G VSS\nX0 A G B VSS sg13_lv_nmos w=1u l=0.13u\n.ends"] 0
} -result {{X0 A G B VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0p ad=0p ps=0u pd=0u}}

# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------
test merge-2.1 {a transistor without a width fails} -body {
    merge::netlist ".subckt c A B G VSS\nX0 A G B VSS sg13_lv_nmos l=0.13u\n.ends"
} -returnCodes error -match glob -result {no w in: *}

test merge-2.2 {a garbled number fails} -body {
    merge::netlist ".subckt c A B G VSS\nX0 A G B VSS sg13_lv_nmos w=1q l=0.13u\n.ends"
} -returnCodes error -match glob -result {*"1q" has an unknown scale suffix*}

test merge-2.3 {a word after the parameters fails} -body {
    merge::netlist ".subckt c A B G VSS\nX0 A G B VSS sg13_lv_nmos w=1u l=0.13u extra\n.ends"
} -returnCodes error -match glob -result {a plain word "extra" follows the parameters*}

test merge-2.4 {devices outside a subcircuit fail} -body {
    merge::netlist "X0 A G B VSS sg13_lv_nmos w=1u l=0.13u"
} -returnCodes error -result {devices after the last .ends}

test merge-2.5 {a missing netlist fails from the command line} -body {
    exec tclsh [file join $::root tcl merge_parallel.tcl] [file join $::cases no_such.spice] out.spice
} -returnCodes error -match glob -result {*no netlist*}

cleanupTests
