# ----------------------------------------------------------------------------
# all.tcl : runs every tcltest file of the measurement package
# ----------------------------------------------------------------------------
package require tcltest 2.5

tcltest::configure -testdir [file dirname [file normalize [info script]]] {*}$argv

# runAllTests returns 1 when a test fails or a test file cannot run.
exit [tcltest::runAllTests]
