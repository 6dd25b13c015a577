# ----------------------------------------------------------------------------
# noise_post.tcl : noise terms of one output sample
# ----------------------------------------------------------------------------
lappend auto_path [file dirname [file normalize [info script]]]
package require linosa

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists ::env($name)]} {
        error "noise_post.tcl: $name is not set"
    }
}
set folder $::env(SIGNOFF_DIR)
set vdd    $::env(SIGNOFF_VDD)
set log    [file join $folder run.log]

# ----------------------------------------------------------------------------
# Deck figures and spectra
# ----------------------------------------------------------------------------
set cf_ff   [linosa::noise::log_figure $log cf_ff]
set x_reset [linosa::noise::log_figure $log x_reset_af]
set cosa    [linosa::noise::read_spectra [file join $folder noise_cosa.raw]]
set phi2    [linosa::noise::read_spectra [file join $folder noise_phi2.raw]]

# ----------------------------------------------------------------------------
# Terms and total
# ----------------------------------------------------------------------------
set terms [linosa::noise::terms $cosa $phi2 $vdd $cf_ff]
dict for {name value} $terms {
    figure $name $value
}
figure ota_devices [llength [dict get $cosa devices]]
figure noise_af [linosa::noise::total_af $x_reset [dict get $terms cosa_sample_af] \
                     [dict get $terms phi2_charge_af] [dict get $terms ota_cds_af]]

# ----------------------------------------------------------------------------
# Spectra cut to the vectors read
# ----------------------------------------------------------------------------
linosa::noise::write_spectra [file join $folder noise_cosa.raw] $cosa
linosa::noise::write_spectra [file join $folder noise_phi2.raw] $phi2
