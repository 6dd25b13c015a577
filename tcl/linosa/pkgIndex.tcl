# ----------------------------------------------------------------------------
# pkgIndex.tcl : index of the linosa measurement package
# ----------------------------------------------------------------------------
package ifneeded linosa 1.0 [list apply {{dir} {
    foreach part {frames gain model noise testmode trim} {
        source -encoding utf-8 [file join $dir $part.tcl]
    }
    package provide linosa 1.0
}} $dir]
