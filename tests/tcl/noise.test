# ----------------------------------------------------------------------------
# noise.test : OTA noise spectra and correlated double sampling
# ----------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root tcl]
package require linosa
set cases [file join $root tests cases]
set cosa_path [file join $cases noise_cosa.raw]
set phi2_path [file join $cases noise_phi2.raw]

# Numbers that agree to 1e-9 relative
proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} { return 0 }
    foreach want $expected got $actual {
        if {![string is double -strict $got]} { return 0 }
        if {abs($got - $want) > 1e-9 * max(abs($want), 1e-12)} { return 0 }
    }
    return 1
}
customMatch near near

# Copy of a case file with each old text replaced by its new text
proc variant {path name args} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [makeFile [string map $args $text] $name]
}

# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------
# Flat spectra from 1 kHz to 1 MHz, vdd = 0.5 V and C_F = 0.002 fF, so the
# C_OSA sample counts 1 aF per aC and the PH2 output 2 aF per mV. Device xm1
# makes channel noise 4e-3 in the C_OSA sample and 6e-3 in the PH2 output
# (totals 5e-3 and 7e-3 with their leakage), xm2 only leakage, xm3 nothing.
# Its PH2 spectrum is 144e-6, its C_OSA spectrum 16e-6 is scaled by 9 to the
# same, so the direct and cross terms are both 288e-6. The rest of the C_OSA
# sample is 36e-6 - 16e-6, the rest of the PH2 output 4*100e-6 - 144e-6.
set span 999e3
set pi [expr {acos(-1.0)}]
set cosine [expr {(sin(2 * $pi * 1e6 * 875e-9) - sin(2 * $pi * 1e3 * 875e-9)) / (2 * $pi * 875e-9)}]
set expected [dict create \
    cosa_sample_af [expr {sqrt(20e-6 * $span)}] \
    phi2_charge_af [expr {sqrt(256e-6 * 2 * ($span - $cosine))}] \
    ota_cosa_af    [expr {sqrt(144e-6 * $span)}] \
    ota_phi2_af    [expr {sqrt(144e-6 * $span)}] \
    ota_cds_af     [expr {sqrt(288e-6 * ($span - $cosine))}]]

test spectra-1.1 {the OTA devices are found by their vector names} -body {
    dict get [linosa::noise::read_spectra $cosa_path] devices
} -result {onoise_n.xota.xm1.nsg13_lv_nmos onoise_n.xota.xm2.nsg13_lv_pmos onoise_n.xota.xm3.nsg13_lv_nmos}

test spectra-1.2 {only the vectors that the terms need are kept} -body {
    set spectra [linosa::noise::read_spectra $cosa_path]
    concat [llength [dict keys [dict get $spectra vectors]]] \
        [dict get $spectra frequency] [dict get $spectra vectors onoise_spectrum]
} -match near -result {17 1e3 1e4 1e5 1e6 6e-3 6e-3 6e-3 6e-3}

test spectra-1.3 {channel noise leaves out the four leakage generators} -body {
    set spectra [linosa::noise::read_spectra $phi2_path]
    concat [linosa::noise::channel $spectra onoise_n.xota.xm1.nsg13_lv_nmos 2.0] \
        [linosa::noise::channel $spectra onoise_n.xota.xm2.nsg13_lv_pmos 2.0]
} -match near -result {144e-6 144e-6 144e-6 144e-6 0 0 0 0}

test terms-1.1 {every term of the flat case} -body {
    set terms [linosa::noise::terms [linosa::noise::read_spectra $cosa_path] \
                   [linosa::noise::read_spectra $phi2_path] 0.5 0.002]
    set result {}
    foreach name [dict keys $expected] {
        lappend result [dict get $terms $name]
    }
    set result
} -match near -result [dict values $expected]

test terms-1.2 {a cross term added, doubled or halved would differ by more than 1%} -body {
    set terms [linosa::noise::terms [linosa::noise::read_spectra $cosa_path] \
                   [linosa::noise::read_spectra $phi2_path] 0.5 0.002]
    set cds [dict get $terms ota_cds_af]
    lmap factor {-1 2 0.5} {
        expr {abs($cds / sqrt(288e-6 * ($span - $factor * $cosine)) - 1) > 0.01}
    }
} -result {1 1 1}

test terms-1.3 {the root sum of squares of the independent terms} -body {
    linosa::noise::total_af 3.0 4.0 12.0
} -match near -result 13.0

test terms-1.4 {vdd and C_F set both scales} -body {
    set terms [linosa::noise::terms [linosa::noise::read_spectra $cosa_path] \
                   [linosa::noise::read_spectra $phi2_path] 1.0 0.002]
    list [dict get $terms cosa_sample_af] [dict get $terms ota_phi2_af]
} -match near -result [list [expr {sqrt(20e-6 * $span) / 2}] [expr {sqrt(36e-6 * $span)}]]

# ----------------------------------------------------------------------------
# Files cut to the vectors read
# ----------------------------------------------------------------------------
test write-1.1 {a written file reads back with the same vectors} -setup {
    set path [makeFile {} cut.raw]
} -body {
    set spectra [linosa::noise::read_spectra $phi2_path]
    linosa::noise::write_spectra $path $spectra
    set again [linosa::noise::read_spectra $path]
    list [expr {[dict get $again vectors] eq [dict get $spectra vectors]}] \
        [dict get $again devices] [file exists $path.part]
} -cleanup {
    removeFile cut.raw
} -result {1 {onoise_n.xota.xm1.nsg13_lv_nmos onoise_n.xota.xm2.nsg13_lv_pmos onoise_n.xota.xm3.nsg13_lv_nmos} 0}

# ----------------------------------------------------------------------------
# Files that fail
# ----------------------------------------------------------------------------
test fail-1.1 {a missing file fails} -body {
    linosa::noise::read_spectra [file join $cases no_such.raw]
} -returnCodes error -match glob -result {*no_such.raw: no such file}

test fail-1.2 {a garbled value fails} -setup {
    set path [variant $phi2_path garbled.raw "\t7.000000000000000e-03\n\t1.000000000000000e-03\n\t1.000000000000000e-03\n\t2.000000000000000e-03" \
                  "\t7.0000.00e-03\n\t1.000000000000000e-03\n\t1.000000000000000e-03\n\t2.000000000000000e-03"]
} -body {
    linosa::noise::read_spectra $path
} -cleanup {
    removeFile garbled.raw
} -returnCodes error -match glob -result {*point 0, onoise_n.xota.xm1.nsg13_lv_nmos "7.0000.00e-03" is not a number}

test fail-1.3 {a file cut short fails} -setup {
    set channel [open $cosa_path r]
    set text [read $channel]
    close $channel
    set path [makeFile [string range $text 0 [string first " 3\t" $text]-1] short.raw]
} -body {
    linosa::noise::read_spectra $path
} -cleanup {
    removeFile short.raw
} -returnCodes error -match glob -result {*3 points of 4}

test fail-1.4 {a point with a value missing fails} -setup {
    set path [variant $cosa_path missing_value.raw " 2\t1.000000000000000e+05\n\t7.000000000000000e-01\n" \
                  " 2\t1.000000000000000e+05\n"]
} -body {
    linosa::noise::read_spectra $path
} -cleanup {
    removeFile missing_value.raw
} -returnCodes error -match glob -result {*point 2 holds 22 values, expected 23}

test fail-1.5 {a missing leakage vector fails} -setup {
    set path [variant $cosa_path missing_vector.raw xm1.nsg13_lv_nmos_igs xm1.nsg13_lv_nmos_igx]
} -body {
    linosa::noise::read_spectra $path
} -cleanup {
    removeFile missing_vector.raw
} -returnCodes error -match glob -result {*no vector onoise_n.xota.xm1.nsg13_lv_nmos_igs}

test fail-1.6 {a missing onoise_spectrum fails} -setup {
    set path [variant $cosa_path no_output.raw "\tonoise_spectrum\t" "\tonoise_sum\t"]
} -body {
    linosa::noise::read_spectra $path
} -cleanup {
    removeFile no_output.raw
} -returnCodes error -match glob -result {*no vector onoise_spectrum}

test fail-1.7 {a missing Values section fails} -setup {
    set path [variant $cosa_path no_values.raw "\nValues:\n" "\n"]
} -body {
    linosa::noise::read_spectra $path
} -cleanup {
    removeFile no_values.raw
} -returnCodes error -match glob -result {*no Values section}

test fail-1.8 {a plot other than the noise spectrum fails} -setup {
    set path [variant $cosa_path totals.raw "Plotname: Noise Spectral Density Curves" "Plotname: Integrated Noise"]
} -body {
    linosa::noise::read_spectra $path
} -cleanup {
    removeFile totals.raw
} -returnCodes error -match glob -result {*plot "Integrated Noise", expected "Noise Spectral Density Curves"}

test fail-1.9 {a file without OTA devices fails} -setup {
    set path [variant $cosa_path no_ota.raw .xota. .xamp.]
} -body {
    linosa::noise::read_spectra $path
} -cleanup {
    removeFile no_ota.raw
} -returnCodes error -match glob -result {*no sg13_lv nmos or pmos inside xota}

test fail-1.10 {another noise source inside the OTA fails} -setup {
    set path [variant $cosa_path resistor.raw onoise_r.xbias.r1 onoise_r.xota.r1]
} -body {
    linosa::noise::read_spectra $path
} -cleanup {
    removeFile resistor.raw
} -returnCodes error -match glob -result {*noise source onoise_r.xota.r1 inside xota is not an sg13_lv nmos or pmos}

test fail-1.11 {spectra on different grids fail} -setup {
    set path [variant $phi2_path shifted.raw " 3\t1.000000000000000e+06" " 3\t2.000000000000000e+06"]
} -body {
    linosa::noise::terms [linosa::noise::read_spectra $cosa_path] [linosa::noise::read_spectra $path] 0.5 0.002
} -cleanup {
    removeFile shifted.raw
} -returnCodes error -match glob -result {*different frequencies (1.000000000000000e+06 and 2.000000000000000e+06 Hz)}

test fail-1.12 {a grid without 10 kHz fails} -setup {
    set cosa [variant $cosa_path grid_cosa.raw " 1\t1.000000000000000e+04" " 1\t2.000000000000000e+04"]
    set phi2 [variant $phi2_path grid_phi2.raw " 1\t1.000000000000000e+04" " 1\t2.000000000000000e+04"]
} -body {
    linosa::noise::terms [linosa::noise::read_spectra $cosa] [linosa::noise::read_spectra $phi2] 0.5 0.002
} -cleanup {
    removeFile grid_cosa.raw
    removeFile grid_phi2.raw
} -returnCodes error -match glob -result {*no point at 10.0 kHz}

test fail-1.13 {leakage above the device total fails} -setup {
    set path [variant $phi2_path leaky.raw "\t7.000000000000000e-03\n" "\t3.000000000000000e-03\n"]
} -body {
    set spectra [linosa::noise::read_spectra $path]
    linosa::noise::channel $spectra onoise_n.xota.xm1.nsg13_lv_nmos 1.0
} -cleanup {
    removeFile leaky.raw
} -returnCodes error -match glob -result {*leakage of onoise_n.xota.xm1.nsg13_lv_nmos exceeds its total}

# ----------------------------------------------------------------------------
# Figures printed by the deck
# ----------------------------------------------------------------------------
test log-1.1 {a figure printed once is read} -setup {
    set path [makeFile "Circuit: * noise\ncf_ff = 2.637690e+02\nx_reset_af = 1.039400e+02\n" run.log]
} -body {
    list [linosa::noise::log_figure $path cf_ff] [linosa::noise::log_figure $path x_reset_af]
} -cleanup {
    removeFile run.log
} -match near -result {263.769 103.94}

test log-1.2 {a figure not printed fails} -setup {
    set path [makeFile "cf_ff = 2.637690e+02\n" run.log]
} -body {
    linosa::noise::log_figure $path x_reset_af
} -cleanup {
    removeFile run.log
} -returnCodes error -match glob -result {*x_reset_af printed 0 times, expected once}

test log-1.3 {a figure printed twice fails} -setup {
    set path [makeFile "cf_ff = 2.6e+02\ncf_ff = 2.7e+02\n" run.log]
} -body {
    linosa::noise::log_figure $path cf_ff
} -cleanup {
    removeFile run.log
} -returnCodes error -match glob -result {*cf_ff printed 2 times, expected once}

test log-1.4 {a figure that is not a number fails} -setup {
    set path [makeFile "cf_ff = nan\n" run.log]
} -body {
    linosa::noise::log_figure $path cf_ff
} -cleanup {
    removeFile run.log
} -returnCodes error -match glob -result {*cf_ff "nan" is not a number}

test log-1.5 {a missing log fails} -body {
    linosa::noise::log_figure [file join $cases no_such.log] cf_ff
} -returnCodes error -match glob -result {*no such file}

cleanupTests
