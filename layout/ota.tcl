# ----------------------------------------------------------------------------
# ota.tcl : drawn folded-cascode OTA
# ----------------------------------------------------------------------------
load ota
units microns
drc off

# start from an empty cell, because load reads a view left by an earlier run
box -1000 -1000 1000 1000
select area
delete

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
proc snap {value} {
    format %.3f [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# via1, via2 and via3 stacked at one point, from metal1 up to metal4
proc stack {x y {top 4}} {
    cut via1 $x $y
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    cut via2 $x $y
    if {$top > 3} {
        rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        cut via3 $x $y
    }
}

# ports numbered in the order of the schematic's subcircuit
proc label_port {name layer x1 y1 x2 y2} {
    set order {VDD VSS INP INN OUTP OUTN CMC VBP VBPC VBN VBNC}
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [expr {[lsearch $order $name] + 1}]
}

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
# x = 0 is the axis of symmetry, N side (INP, FN, OUTN, SN) on the left
set edge      16.5
set rail_x    15.5
set strap_h   0.4
set trunk_w   0.4

# y of every metal3 strap, by net, filled in as the rows are drawn
set strap_y   {}

# ----------------------------------------------------------------------------
# Row of matched units
# ----------------------------------------------------------------------------
# pattern: one letter a unit, X for a dummy; roles: letter -> {drain source
# gate side}; straps: net -> y offset from the middle of the diffusion, a
# digit after the net giving it a second strap
proc row {name type w l nf ymid pattern roles straps supply} {
    global strap_h rail_x strap_y

    if {$type eq "pmos"} {set margin 0.31; set gap 0.0} else {set margin 0.0; set gap 0.6}
    set column_pitch [expr {$l + 0.38}]
    set half_width [expr {$nf * $column_pitch / 2.0 + 0.15 + $margin}]
    set half_height [expr {$w / 2.0 + 0.37}]
    set count [string length $pattern]
    set width [expr {$count * 2 * $half_width + ($count - 1) * $gap}]
    set x [expr {-$width / 2.0}]
    set diff_top [expr {$ymid + $w / 2.0}]
    set diff_bot [expr {$ymid - $w / 2.0}]
    set left [expr {$x - 0.3}]
    set right [expr {-$x + 0.3}]

    # straps
    dict for {net offset} $straps {
        set y [expr {$ymid + $offset}]
        set x1 $left; set x2 $right
        if {$net eq "VSS"} {set x1 [expr {-$rail_x - 0.3}]; set x2 [expr {$rail_x + 0.3}]}
        rect metal3 $x1 [expr {$y - $strap_h / 2}] $x2 [expr {$y + $strap_h / 2}]
        dict lappend strap_y $net $y
    }

    for {set i 0} {$i < $count} {incr i} {
        set letter [string index $pattern $i]
        set xc [expr {$x + $half_width}]
        box [snap $x] [snap [expr {$ymid - $half_height}]] \
            [snap $x] [snap [expr {$ymid - $half_height}]]
        magic::gencell sg13g2::sg13_lv_$type ${name}_$i w $w l $l nf $nf m 1 viagate 0

        # a lower-case letter is the unit mirrored, drain on the right
        set flip [string is lower $letter]
        if {$flip} {
            select cell ${name}_$i
            sideways
        }

        # columns from left
        set columns {}
        for {set k 0} {$k <= $nf} {incr k} {
            lappend columns [expr {$xc + ($k - $nf / 2.0) * $column_pitch}]
        }

        if {$letter eq "X"} {
            # dummy: gate, drain and source joined at the top, tied to the supply
            rect metal1 [expr {$x + $margin}] [expr {$diff_top - 0.3}] \
                [expr {$x + 2 * $half_width - $margin}] [expr {$diff_top + 0.325}]
            set y [expr {$ymid + [dict get $straps $supply]}]
            foreach column $columns {cut via2 $column $y}
            set side none
        } else {
            lassign [dict get $roles [string toupper $letter]] drain source gate side
            for {set k 0} {$k <= $nf} {incr k} {
                set from_drain [expr {$flip ? $nf - $k : $k}]
                set net [expr {$from_drain % 2 == 0 ? $drain : $source}]
                dict for {strap offset} $straps {
                    if {[string trimright $strap 0123456789] eq $net} {
                        cut via2 [lindex $columns $k] [expr {$ymid + $offset}]
                    }
                }
            }
        }

        # gate stubs from each finger's contact to the gate line; a contact
        # left unused gets a patch, because its own metal1 is under M1.d
        for {set k 0} {$k < $nf} {incr k} {
            set xg [expr {$xc + ($k + 0.5 - $nf / 2.0) * $column_pitch}]
            if {$side eq "top"} {
                rect metal1 [expr {$xg - 0.15}] [expr {$diff_top + 0.2}] \
                    [expr {$xg + 0.15}] [expr {$diff_top + 0.9}]
            } elseif {$side eq "bottom"} {
                rect metal1 [expr {$xg - 0.15}] [expr {$diff_bot - 1.0}] \
                    [expr {$xg + 0.15}] [expr {$diff_bot - 0.2}]
            }
            if {$side ne "bottom"} {
                rect metal1 [expr {$xg - 0.2}] [expr {$diff_bot - 0.42}] \
                    [expr {$xg + 0.2}] [expr {$diff_bot - 0.115}]
            } else {
                rect metal1 [expr {$xg - 0.2}] [expr {$diff_top + 0.115}] \
                    [expr {$xg + 0.2}] [expr {$diff_top + 0.42}]
            }
        }
        set x [expr {$x + 2 * $half_width + $gap}]
    }
    return $right
}

# gate line of a row (lower edge at y), from the far end of the row out to
# the port at one edge
proc gate_line {net y span port_side} {
    global edge
    if {$port_side eq "left"} {
        rect metal1 -$edge $y $span [expr {$y + 0.3}]
        label_port $net metal1 -$edge $y [expr {-$edge + 0.6}] [expr {$y + 0.3}]
    } else {
        rect metal1 [expr {-$span}] $y $edge [expr {$y + 0.3}]
        label_port $net metal1 [expr {$edge - 0.6}] $y $edge [expr {$y + 0.3}]
    }
}

# substrate or well tie strip across the cell
proc tie {kind y x1 x2} {
    rect ${kind} $x1 [expr {$y - 0.22}] $x2 [expr {$y + 0.22}]
    rect ${kind}c [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
    rect metal1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# metal4 trunk at x through via3 on each of the straps at ys
proc trunk {x ys} {
    global trunk_w
    set ys [lsort -real $ys]
    rect metal4 [expr {$x - $trunk_w / 2}] [expr {[lindex $ys 0] - 0.3}] \
        [expr {$x + $trunk_w / 2}] [expr {[lindex $ys end] + 0.3}]
    foreach y $ys {cut via3 $x $y}
}

# ----------------------------------------------------------------------------
# Rows, bottom to top
# ----------------------------------------------------------------------------
# tail, ten 6u/1u fingers
set span [row tail nmos 6 1 2 4.5 XTTTTTX \
    {T {TAIL VSS VBN top}} \
    {VSS -1.5 TAIL 1.5} VSS]
gate_line VBN 8.1 $span left

# input pair, common centroid and mirrored about the axis, finger by finger
set span [row pair nmos 6 0.5 1 12.9 XABBAbaabX \
    {A {FN TAIL INP top} B {FP TAIL INN bottom}} \
    {FN -2.4 TAIL -1.2 VSS 0.0 TAIL2 1.2 FP 2.4} VSS]
gate_line INP 16.5 $span left
gate_line INN 8.9 $span right

# folding sources
set span [row fold pmos 6 0.5 2 23.6 XABBABAABX \
    {A {FN VDD VBP top} B {FP VDD VBP top}} \
    {FN -1.8 VDD 0.0 FP 1.8} VDD]
gate_line VBP 27.2 $span left

# PMOS cascodes
set span [row pcas pmos 6 0.5 2 31.4 XABBABAABX \
    {A {OUTN FN VBPC top} B {OUTP FP VBPC top}} \
    {OUTN -2.4 FN -1.2 VDD 0.0 FP 1.2 OUTP 2.4} VDD]
gate_line VBPC 35.0 $span left

# NMOS cascodes, four 6u fingers each, interdigitated
set span [row ncas nmos 6 0.5 1 42.0 XABbaABbaX \
    {A {OUTN SN VBNC top} B {OUTP SP VBNC top}} \
    {OUTN -2.4 SN -1.2 VSS 0.0 SP 1.2 OUTP 2.4} VSS]
gate_line VBNC 45.6 $span left

# sinks
set span [row sink nmos 9 1 1 51.3 XABbaX \
    {A {SN VSS CMC top} B {SP VSS CMC top}} \
    {SN -3.0 VSS 0.0 SP 3.0} VSS]
gate_line CMC 56.4 $span left

# ----------------------------------------------------------------------------
# Wells and ties
# ----------------------------------------------------------------------------
rect nwell -14.2 18.7 14.2 36.8
set ntap_y {19.42 36.02}
foreach y $ntap_y {tie ntap $y -13.8 13.8}

foreach y {0.22 17.72 37.82 57.62} {
    tie ptap $y -15.8 15.8
    stack -$rail_x $y 3
    stack $rail_x $y 3
}

# ----------------------------------------------------------------------------
# Trunks and rails
# ----------------------------------------------------------------------------
foreach {net x} {TAIL 0.0 FN -5.5 FP 5.5 OUTN -4.0 OUTP 4.0 SN -2.5 SP 2.5} {
    trunk $x [dict get $strap_y $net]
}

foreach x {-10.0 10.0} {
    foreach y $ntap_y {stack $x $y}
    trunk $x [concat $ntap_y [dict get $strap_y VDD]]
}

foreach x [list -$rail_x $rail_x] {
    rect metal3 [expr {$x - 0.3}] 0.0 [expr {$x + 0.3}] 57.84
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
label_port VDD  metal4 -10.2 27.0 -9.8 28.0
label_port VSS  metal3 -15.8 28.0 -15.2 29.0
label_port OUTN metal4 -4.2 35.0 -3.8 36.0
label_port OUTP metal4 3.8 35.0 4.2 36.0

writeall force
quit -noprompt
