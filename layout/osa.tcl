# ----------------------------------------------------------------------------
# osa.tcl : drawn OSA capacitor array and switches
# ----------------------------------------------------------------------------
load osa
units microns
drc off

# start from an empty cell, because load reads a view left by an earlier run
box -1000 -1000 1000 1000
select area
delete

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    paint $layer
}

# square cut of the given size centred on (x, y)
proc cut {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# metal3 stub from a via2 at y1 to a via3 on the track of its net; a B
# stub goes on through a hole in the VSS plate to its metal5 track
proc stub {x y1 net} {
    global track band holes
    reach $net $x
    if {[dict exists $band $net]} {
        set yt [dict get $band $net]
        cut via4 $x $yt 0.2
        lappend holes $x $yt
    } else {
        set yt [expr {[dict get $track $net] + 0.15}]
    }
    cut via2 $x $y1 0.2
    cut via3 $x $yt 0.2
    if {$yt > $y1} {
        rect metal3 [expr {$x - 0.13}] [expr {$y1 - 0.15}] [expr {$x + 0.13}] [expr {$yt + 0.15}]
    } else {
        rect metal3 [expr {$x - 0.13}] [expr {$yt - 0.15}] [expr {$x + 0.13}] [expr {$y1 + 0.15}]
    }
}

# topmetal2 exit of the array down or up to the track of its net; a B
# exit stops on metal5, because the plate below it is VSS
proc tm2_drop {x yfrom net} {
    global track band
    reach $net $x
    if {[dict exists $band $net]} {
        set yc [dict get $band $net]
    } else {
        set yc [expr {[dict get $track $net] + 0.15}]
    }
    if {$yfrom > $yc} {
        rect metal7 [expr {$x - 1.0}] [expr {$yc - 1.0}] [expr {$x + 1.0}] $yfrom
    } else {
        rect metal7 [expr {$x - 1.0}] $yfrom [expr {$x + 1.0}] [expr {$yc + 1.0}]
    }
    rect metal6 [expr {$x - 1.0}] [expr {$yc - 1.0}] [expr {$x + 1.0}] [expr {$yc + 1.0}]
    cut via6 $x $yc 1.9
    rect metal5 [expr {$x - 0.5}] [expr {$yc - 0.5}] [expr {$x + 0.5}] [expr {$yc + 0.5}]
    cut via5 $x $yc 0.62
    if {![dict exists $band $net]} {
        cut via4 $x $yc 0.2
    }
}

# metal5 run from (x, yfrom) to the track of its net
proc m5_drop {x yfrom net} {
    global track
    reach $net $x
    set yc [expr {[dict get $track $net] + 0.15}]
    if {$yfrom > $yc} {
        rect metal5 [expr {$x - 0.25}] [expr {$yc - 0.25}] [expr {$x + 0.25}] [expr {$yfrom + 0.25}]
    } else {
        rect metal5 [expr {$x - 0.25}] [expr {$yfrom - 0.25}] [expr {$x + 0.25}] [expr {$yc + 0.25}]
    }
    cut via4 $x $yc 0.2
}

# ----------------------------------------------------------------------------
# Device rows
# ----------------------------------------------------------------------------
# One row per block, PMOS on the left and NMOS on the right. Each device
# has its diffusion edge on ybase, its gate bar towards the channel (dir +1
# channel above, -1 below), a metal2 strap over the drain columns and one
# over the source columns, and three metal3 stubs (gate, drain, source) in
# the 2 um gap on its right, with the gate stub first or, where drain and
# source must not face each other, between them.
proc mos {name type wtot nf x ybase dir d g s} {
    set wf [expr {$wtot / double($nf)}]
    box $x $ybase $x $ybase
    magic::gencell sg13g2::$type $name w $wf l 0.13 nf $nf m 1 \
        topc [expr {$dir > 0}] botc [expr {$dir < 0}] guard 0 conn_gates 1 \
        viasrc 0 viadrn 0 viagate 0
    select cell $name
    lassign [box values] bx0 by0 bx1 by1
    set dw [expr {$nf * 0.51 + 0.30}]
    set dl [expr {($bx0 + $bx1) / 2.0 - $dw / 2.0}]
    if {$dir > 0} {
        set dy [expr {$ybase - ($by1 - 0.37 - $wf)}]
    } else {
        set dy [expr {$ybase - ($by0 + 0.37 + $wf)}]
    }
    move to [format %.3f [expr {$bx0 + $x - $dl}]] [format %.3f [expr {$by0 + $dy}]]
    select clear

    if {$dir > 0} {
        set db $ybase
        set dt [expr {$ybase + $wf}]
        set ynear [expr {$dt - 0.22}]
        set yfar [expr {$db + 0.22}]
    } else {
        set dt $ybase
        set db [expr {$ybase - $wf}]
        set ynear [expr {$db + 0.22}]
        set yfar [expr {$dt - 0.22}]
    }
    set dr [expr {$x + $dw}]
    global gate_between
    if {$gate_between} {
        set xd [expr {$dr + 0.45}]
        set xg [expr {$dr + 0.95}]
    } else {
        set xg [expr {$dr + 0.45}]
        set xd [expr {$dr + 0.95}]
    }
    set xs [expr {$dr + 1.45}]

    # source and drain straps
    foreach {first ys xend net} [list 0 $yfar $xd $d 1 $ynear $xs $s] {
        rect metal2 [expr {$x - 0.05}] [expr {$ys - 0.14}] [expr {$xend + 0.15}] [expr {$ys + 0.14}]
        for {set i $first} {$i <= $nf} {incr i 2} {
            cut via1 [expr {$x + 0.15 + $i * 0.51}] $ys 0.2
        }
        stub $xend $ys $net
    }

    # gate bar out to its stub
    if {$dir > 0} {
        rect metal1 [expr {$dr - 0.3}] [expr {$dt + 0.115}] [expr {$xg + 0.15}] [expr {$dt + 0.325}]
        rect metal1 [expr {$xg - 0.15}] [expr {$dt + 0.115}] [expr {$xg + 0.15}] [expr {$dt + 0.6}]
        rect metal2 [expr {$xg - 0.15}] [expr {$dt + 0.3}] [expr {$xg + 0.15}] [expr {$dt + 0.8}]
        set yv [expr {$dt + 0.45}]
    } else {
        rect metal1 [expr {$dr - 0.3}] [expr {$db - 0.325}] [expr {$xg + 0.15}] [expr {$db - 0.115}]
        rect metal1 [expr {$xg - 0.15}] [expr {$db - 0.6}] [expr {$xg + 0.15}] [expr {$db - 0.115}]
        rect metal2 [expr {$xg - 0.15}] [expr {$db - 0.8}] [expr {$xg + 0.15}] [expr {$db - 0.3}]
        set yv [expr {$db - 0.45}]
    }
    cut via1 $xg $yv 0.2
    stub $xg $yv $g
    return [expr {$dr + 2.0}]
}

# A group of devices of one type with its tap rail, starting at x. The
# rail sits 1 um beyond the diffusion edges and reaches its supply track
# through a stub in the group's first slot. A FENCE entry leaves room for a
# VSS fence on metal3, drawn once the channel is known, and a GAP entry
# leaves the given space.
proc group {type devices x ybase dir supply} {
    set tap [expr {$type eq "sg13_lv_pmos" ? "ntap" : "ptap"}]
    set xstart $x
    set x [expr {$x + 1.0}]
    set wmax 0
    foreach dev $devices {
        lassign $dev name wtot nf d g s
        if {$name eq "GAP"} {
            set x [expr {$x + $wtot}]
            continue
        }
        if {$name eq "FENCE"} {
            global fences
            lappend fences [expr {$x + 0.75}]
            set x [expr {$x + 2.5}]
            continue
        }
        set x [mos $name $type $wtot $nf $x $ybase $dir $d $g $s]
        set wmax [expr {max($wmax, $wtot / double($nf))}]
    }
    set xend [expr {$x - 0.5}]
    if {$dir > 0} {
        set r1 [expr {$ybase - 1.3}]
        set r2 [expr {$ybase - 0.96}]
    } else {
        set r1 [expr {$ybase + 0.96}]
        set r2 [expr {$ybase + 1.3}]
    }
    rect $tap [expr {$xstart - 0.1}] [expr {$r1 - 0.1}] [expr {$xend + 0.1}] [expr {$r2 + 0.1}]
    rect ${tap}c $xstart $r1 $xend $r2
    rect metal1 $xstart $r1 $xend $r2
    set xt [expr {$xstart + 0.4}]
    set yt [expr {($r1 + $r2) / 2.0}]
    cut via1 $xt $yt 0.2
    rect metal2 [expr {$xt - 0.25}] [expr {$yt - 0.15}] [expr {$xt + 0.25}] [expr {$yt + 0.15}]
    stub $xt $yt $supply
    if {$type eq "sg13_lv_pmos"} {
        if {$dir > 0} {
            rect nwell [expr {$xstart - 0.4}] [expr {$r1 - 0.4}] [expr {$xend + 0.4}] [expr {$ybase + $wmax + 0.4}]
        } else {
            rect nwell [expr {$xstart - 0.4}] [expr {$ybase - $wmax - 0.4}] [expr {$xend + 0.4}] [expr {$r2 + 0.4}]
        }
    }
    return [expr {$xend + 2.5}]
}

# x range that each track must span
proc reach {net x} {
    global track span band bspan
    if {[dict exists $band $net]} {
        set table bspan
        set key $net
    } else {
        set table span
        set key "[dict get $track $net] $net"
    }
    upvar 0 $table ranges
    if {[dict exists $ranges $key]} {
        lassign [dict get $ranges $key] x1 x2
        dict set ranges $key [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        dict set ranges $key [list $x $x]
    }
}
set span {}
set bspan {}
set band {}
set holes {}
set fences {}

proc tracks {nets y0 step} {
    set result {}
    set i 0
    foreach net $nets {
        dict set result $net [expr {$y0 + $i * $step}]
        incr i
    }
    return $result
}

# ----------------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------------
# Six columns, dummy P N N P dummy, each with three C_F units, four C_OSA
# units and one C_H unit, and a dummy row below and above. The bottom plates
# (metal5) of C_F and C_OSA form one X plate per column, and C_H sits on its
# own plate on the opposite output.
set big   12.86
set small 5.36
set pitch 14.86
set ydum0 23.0
set yf1   [expr {$ydum0 + $small + 4.0}]
set yf2   [expr {$yf1 + $small + 1.0}]
set yf3   [expr {$yf2 + $small + 1.0}]
set yo1   [expr {$yf3 + $small + 4.6}]
set yo4   [expr {$yo1 + 3 * ($big + 1.0)}]
set yh    [expr {$yo4 + $big + 4.0}]
set ydum1 [expr {$yh + $big + 4.0}]
set ytop  [expr {$ydum1 + $big + 0.6}]
set rows_small [list $yf1 $yf2 $yf3]
set rows_big   [list $yo1 [expr {$yo1 + $big + 1.0}] [expr {$yo1 + 2 * ($big + 1.0)}] $yo4]
set columns    {D P N N P D}

# B leaves each column 3 um from its left edge, beside a VSS wall over the
# column gap that screens it from the H exit of the column on its left, and
# H leaves 2 um short of the next wall. The output leaves beyond H.
set bexit 3.0
set hexit 9.86
set oexit 11.5

proc unit {name size x y {cover 100}} {
    box [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x - 0.6}] [expr {$y - 0.6}]
    magic::gencell sg13g2::cap_cmim $name w $size l $size ccov $cover
}

set count 0
foreach side $columns {
    set x0 [expr {$count * $pitch}]
    set xc [expr {$x0 + $big / 2.0}]
    set xs [expr {$xc - $small / 2.0}]
    incr count
    unit CDB$count $small $xs $ydum0
    unit CDT$count $big $x0 $ydum1
    # C_F units take a 40% top contact, which keeps the TopMetal1 edge
    # 1.7 um inside the MIM edge and its fringe off the X plate
    set k 0
    foreach y $rows_small {
        incr k
        if {$side eq "D"} {unit CDF${count}_$k $small $xs $y} else {unit CF${side}${count}_$k $small $xs $y 40}
    }
    set k 0
    foreach y [concat $rows_big $yh] {
        incr k
        if {$side eq "D"} {unit CDO${count}_$k $big $x0 $y} else {unit COSA${side}${count}_$k $big $x0 $y}
    }
    if {$side eq "D"} {
        rect metal5 [expr {$x0 - 0.6}] [expr {$ydum0 - 0.6}] [expr {$x0 + $big + 0.6}] $ytop
        rect metal6 [expr {$xc - 2.48}] [expr {$ydum0 + 0.2}] [expr {$xc + 2.48}] [expr {$ydum1 + $big - 0.2}]
        rect metal6 [expr {$x0 + 0.2}] [expr {$yo1 + 0.2}] [expr {$x0 + $big - 0.2}] [expr {$yh + $big - 0.2}]
        continue
    }

    # X plate, narrow under C_F to keep its fringe to F small, with its
    # via4 between the C_F and C_OSA rows
    rect metal5 [expr {$xs - 0.6}] [expr {$yf1 - 0.6}] [expr {$xs + $small + 0.6}] [expr {$yf3 + $small + 0.6}]
    rect metal5 [expr {$x0 - 0.6}] [expr {$yf3 + $small + 0.6}] [expr {$x0 + $big + 0.6}] [expr {$yo4 + $big + 0.6}]
    cut via4 [expr {$x0 + 1.05}] [expr {$yf3 + $small + 1.2}] 0.3

    # C_F top plates and their exit
    rect metal6 [expr {$xc - 1.0}] [expr {$yf1 + 0.2}] [expr {$xc + 1.0}] [expr {$yf3 + $small - 0.2}]
    rect metal6 [expr {$xc - 1.0}] [expr {$yf1 - 2.4}] [expr {$xc + 1.0}] [expr {$yf1 + 0.2}]
    cut via6 $xc [expr {$yf1 - 1.4}] 1.9

    # C_OSA top plates, left through a via6 on the top unit
    rect metal6 [expr {$x0 + 0.2}] [expr {$yo1 + 0.2}] [expr {$x0 + $big - 0.2}] [expr {$yo4 + $big - 0.2}]
    cut via6 [expr {$x0 + $bexit}] [expr {$yo4 + $big - 1.3}] 1.9

    # C_H top plate, widened over the rim and the tab of its bottom plate
    # so that the B exit above sees no output, and its exit
    rect metal6 $x0 [expr {$yh - 1.2}] [expr {$x0 + $big}] [expr {$yh + $big + 2.4}]
    cut via6 [expr {$x0 + $hexit}] [expr {$yh + $big + 1.35}] 1.9
    rect metal5 [expr {$x0 - 0.6}] [expr {$yh - 0.6}] [expr {$x0 + $big + 0.6}] [expr {$yh + $big + 0.6}]
    rect metal5 [expr {$x0 + $oexit - 0.8}] [expr {$yh + $big}] [expr {$x0 + $oexit + 0.8}] [expr {$yh + $big + 2.0}]
    cut via4 [expr {$x0 + $oexit}] [expr {$yh + $big + 1.15}] 0.3
    rect metal4 [expr {$x0 + $oexit - 0.25}] [expr {$yh + $big + 0.9}] [expr {$x0 + $oexit + 0.25}] [expr {$ytop + 1.05}]
}

# dummy ring: both plates on VSS
set xlast [expr {5 * $pitch}]
rect metal5 -0.6 [expr {$ydum0 - 0.6}] [expr {$xlast + $big + 0.6}] [expr {$ydum0 + $small + 0.6}]
rect metal5 -0.6 [expr {$ydum1 - 0.6}] [expr {$xlast + $big + 0.6}] $ytop
rect metal6 [expr {$big / 2.0 - 2.48}] [expr {$ydum0 + 0.2}] [expr {$xlast + $big / 2.0 + 2.48}] [expr {$ydum0 + $small - 0.2}]
rect metal6 [expr {$big / 2.0 - 2.48}] [expr {$ydum1 + 0.2}] [expr {$xlast + $big / 2.0 + 2.48}] [expr {$ydum1 + $big - 0.2}]
# VSS strip on TopMetal1 between the C_F and C_OSA rows, which keeps the
# fringe of each F plate off B
rect metal6 [expr {$big / 2.0 - 2.48}] [expr {$yf3 + $small + 1.44}] [expr {$xlast + $big / 2.0 + 2.48}] [expr {$yo1 - 1.44}]
cut via5 [expr {$pitch - 1.0}] [expr {$ydum0 + $small / 2.0}] 0.62

# ----------------------------------------------------------------------------
# Lower block: S_X, S_FR, S_FO and their drivers
# ----------------------------------------------------------------------------
# VDD and VCMI screen the X tracks from the clocks below them. SHIELD is a
# VSS track, joined by the fences, that keeps the X jumps of all four
# columns off FN.
set track [tracks {SX_MID SFR_MID SX_ENB SX_EN SFR_ENB SFR_EN SFO_ENB SFO_EN
    PH1 RST PH2 VDD XP VCMI XN VCMO OP ON VSS FP FN SHIELD} 7.8 0.6]
set lower $track

set gate_between 0
set x [group sg13_lv_pmos {
    {MSXPP   24 4 VCMI    SX_ENB  XP}
    {FENCE}
    {MSFRPP  16 4 VCMO    SFR_ENB FP}
    {FENCE}
    {MSFOPP  16 4 ON      SFO_ENB FP}
    {FENCE}
    {GAP 6}
    {MDSXAP   8 2 SX_MID  RST     VDD}
    {MDSXBP   8 2 SX_ENB  PH1     SX_MID}
    {MDSXIP   8 2 SX_EN   SX_ENB  VDD}
    {MDSFRAP  4 2 SFR_MID RST     VDD}
    {MDSFRBP  4 2 SFR_ENB PH1     SFR_MID}
    {MDSFRIP  2 2 SFR_EN  SFR_ENB VDD}
    {MDSFO1P  2 2 SFO_ENB PH2     VDD}
    {MDSFO2P  2 2 SFO_EN  SFO_ENB VDD}
    {GAP 6}
    {FENCE}
    {MSFONP  16 4 OP      SFO_ENB FN}
    {FENCE}
    {MSFRNP  16 4 VCMO    SFR_ENB FN}
    {FENCE}
    {MSXNP   24 4 VCMI    SX_ENB  XN}
    {FENCE}
} -14.0 0.0 1 VDD]
set xlow_end [group sg13_lv_nmos {
    {MSXPN   48 8 XP      SX_EN   VCMI}
    {FENCE}
    {MSFRPN  16 4 FP      SFR_EN  VCMO}
    {FENCE}
    {MSFOPN  16 4 FP      SFO_EN  ON}
    {FENCE}
    {GAP 6}
    {MDSXAN   2 1 SX_ENB  RST     VSS}
    {MDSXBN   2 1 SX_ENB  PH1     VSS}
    {MDSXIN   4 1 SX_EN   SX_ENB  VSS}
    {MDSFRAN  1 1 SFR_ENB RST     VSS}
    {MDSFRBN  1 1 SFR_ENB PH1     VSS}
    {MDSFRIN  1 1 SFR_EN  SFR_ENB VSS}
    {MDSFO1N  1 1 SFO_ENB PH2     VSS}
    {MDSFO2N  1 1 SFO_EN  SFO_ENB VSS}
    {GAP 6}
    {FENCE}
    {MSFONN  16 4 FN      SFO_EN  OP}
    {FENCE}
    {MSFRNN  16 4 FN      SFR_EN  VCMO}
    {FENCE}
    {MSXNN   48 8 XN      SX_EN   VCMI}
    {FENCE}
} $x 0.0 1 VSS]

# VSS fences on metal3 between the switches and their drivers. Magic couples
# metal3 edges up to 8 um apart, so a stub beside a driver took that
# driver's clock while its partner on the other side did not.
set ytop_lower [expr {[dict get $lower SHIELD] + 0.3}]
foreach xf $fences {
    rect metal3 [expr {$xf - 0.13}] -0.5 [expr {$xf + 0.13}] $ytop_lower
    cut via3 $xf [expr {[dict get $lower VSS] + 0.15}] 0.2
    cut via3 $xf [expr {[dict get $lower SHIELD] + 0.15}] 0.2
}
set fences {}

# Every lower track spans the whole row, so that the mirrored devices of
# the two sides cross the same tracks.
dict for {net y} $lower {
    reach $net -14.0
    reach $net $xlow_end
}

# array exits into the lower channel
set jump [expr {[dict get $track SHIELD] + 1.1}]
foreach side {P N N P} col {1 2 3 4} {
    set x0 [expr {$col * $pitch}]
    set xc [expr {$x0 + $big / 2.0}]
    tm2_drop $xc [expr {$yf1 - 0.4}] F$side
    rect metal4 [expr {$x0 + 0.8}] [expr {$jump - 0.25}] [expr {$x0 + 1.3}] [expr {$yf3 + $small + 1.45}]
    cut via4 [expr {$x0 + 1.05}] $jump 0.3
    m5_drop [expr {$x0 + 1.05}] $jump X$side
}
m5_drop -0.1 [expr {$ydum0 - 0.6}] VSS

# ----------------------------------------------------------------------------
# Upper block: S_C with its dummies, S_HR, S_BR, S_OR and their drivers
# ----------------------------------------------------------------------------
# B runs on metal5 over a VSS plate on metal4, with a VSS guard on each
# side, and every other stub passes under the plate. H and O take the
# tracks below the plate, where only the array exits reach them, and H keeps
# 2.4 um from the plate to hold its exit pads off the B tracks.
set utop [expr {$ytop + 2.1 + 30 * 0.6}]
set track [tracks {SHR_MID SHR_ENB SHR_EN SBR_ENB SBR_EN SOR_ENB SOR_EN SC_A
    SC_DP SC_DN SC_N SC_P PH1N RST PH2 VCMI VDD VSS} $utop -0.6]
set yvss [dict get $track VSS]
foreach net {HP HN OP ON} dy {6.0 6.6 7.2 7.8} {
    dict set track $net [expr {$yvss - $dy}]
}
set band [dict create BP [expr {$yvss - 0.9}] BN [expr {$yvss - 2.3}]]
set upper $track
set ybase_up [expr {$utop + 0.3 + 1.2 + 0.6 + 5.0}]
set gate_between 1

set x [group sg13_lv_pmos {
    {MSHRPP   8 2 VCMI    SHR_ENB HP}
    {MSBRPP   4 1 VCMI    SBR_ENB BP}
    {MSCPPB  20 4 BP      SC_DP   BP}
    {MSCPP   40 8 BP      SC_P    HP}
    {MSCPPH  20 4 HP      SC_DP   HP}
    {FENCE}
    {MDSHRAP  4 2 SHR_MID RST     VDD}
    {MDSHRBP  4 2 SHR_ENB PH2     SHR_MID}
    {MDSHRIP  2 2 SHR_EN  SHR_ENB VDD}
    {MDSBR1P  2 2 SBR_ENB RST     VDD}
    {MDSBR2P  2 2 SBR_EN  SBR_ENB VDD}
    {FENCE}
    {MSORP    8 2 ON      SOR_ENB OP}
    {FENCE}
    {MDSOR1P  2 2 SOR_ENB RST     VDD}
    {MDSOR2P  2 2 SOR_EN  SOR_ENB VDD}
    {MDSC1P   2 2 SC_A    PH1N    VDD}
    {MDSC2P   6 2 SC_DP   SC_A    VDD}
    {MDSC3P  12 4 SC_DN   SC_DP   VDD}
    {MDSC4P   6 2 SC_N    SC_DN   VDD}
    {MDSC5P   6 2 SC_P    SC_N    VDD}
    {FENCE}
    {MSHRNP   8 2 VCMI    SHR_ENB HN}
    {MSBRNP   4 1 VCMI    SBR_ENB BN}
    {MSCNPB  20 4 BN      SC_DP   BN}
    {MSCNP   40 8 BN      SC_P    HN}
    {MSCNPH  20 4 HN      SC_DP   HN}
} -38.0 $ybase_up -1 VDD]
set xup_end [group sg13_lv_nmos {
    {MSHRPN  16 4 HP      SHR_EN  VCMI}
    {MSBRPN   8 2 BP      SBR_EN  VCMI}
    {MSCPNB  20 4 BP      SC_DN   BP}
    {MSCPN   40 8 HP      SC_N    BP}
    {MSCPNH  20 4 HP      SC_DN   HP}
    {FENCE}
    {MDSHRAN  1 1 SHR_ENB RST     VSS}
    {MDSHRBN  1 1 SHR_ENB PH2     VSS}
    {MDSHRIN  1 1 SHR_EN  SHR_ENB VSS}
    {MDSBR1N  1 1 SBR_ENB RST     VSS}
    {MDSBR2N  1 1 SBR_EN  SBR_ENB VSS}
    {FENCE}
    {MSORN    8 2 OP      SOR_EN  ON}
    {FENCE}
    {MDSOR1N  1 1 SOR_ENB RST     VSS}
    {MDSOR2N  1 1 SOR_EN  SOR_ENB VSS}
    {MDSC1N   1 1 SC_A    PH1N    VSS}
    {MDSC2N   3 1 SC_DP   SC_A    VSS}
    {MDSC3N   6 2 SC_DN   SC_DP   VSS}
    {MDSC4N   3 1 SC_N    SC_DN   VSS}
    {MDSC5N   3 1 SC_P    SC_N    VSS}
    {FENCE}
    {MSHRNN  16 4 HN      SHR_EN  VCMI}
    {MSBRNN   8 2 BN      SBR_EN  VCMI}
    {MSCNNB  20 4 BN      SC_DN   BN}
    {MSCNN   40 8 HN      SC_N    BN}
    {MSCNNH  20 4 HN      SC_DN   HN}
} $x $ybase_up -1 VSS]

# Every upper track, B and H span the whole row, so that the stubs and
# exits of both sides cross the same tracks and take the same coupling.
foreach net [concat [dict keys $upper] BP BN] {
    reach $net -38.0
    reach $net $xup_end
}

# VSS fences down to the plate and the H and O tracks
foreach xf $fences {
    rect metal3 [expr {$xf - 0.13}] [expr {[dict get $upper ON] - 0.1}] [expr {$xf + 0.13}] [expr {$ybase_up + 0.5}]
    cut via3 $xf [expr {$yvss + 0.15}] 0.2
    cut via3 $xf [expr {$yvss - 2.0}] 0.2
}

# VSS walls on TopMetal2 over the column gaps, beside the B exits
foreach col {1 2 3 4 5} {
    set xw [expr {$col * $pitch - 1.0}]
    rect metal7 [expr {$xw - 1.0}] [expr {$yo4 + $big - 3.0}] [expr {$xw + 1.0}] [expr {$yvss + 0.1}]
    cut via6 $xw [expr {$ydum1 + $big / 2.0}] 1.9
}

# array exits into the upper channel
set jump [expr {$ytop + 0.8}]
foreach side {P N N P} col {1 2 3 4} {
    set x0 [expr {$col * $pitch}]
    set xc [expr {$x0 + $big / 2.0}]
    set other [expr {$side eq "P" ? "N" : "P"}]
    tm2_drop [expr {$x0 + $bexit}] [expr {$yo4 + $big - 2.25}] B$side
    # VSS cover over the H and O tracks under the B exit
    rect metal5 [expr {$x0 + $bexit - 1.6}] [expr {$ytop - 0.6}] [expr {$x0 + $bexit + 1.6}] [expr {$yvss - 3.3}]
    tm2_drop [expr {$x0 + $hexit}] [expr {$yh + $big + 0.4}] H$side
    cut via4 [expr {$x0 + $oexit}] $jump 0.3
    m5_drop [expr {$x0 + $oexit}] $jump O$other
}

# ----------------------------------------------------------------------------
# Tracks, shared nets and ports
# ----------------------------------------------------------------------------
# Shared nets run on metal3 at the left edge, ports sit on their tracks.
# The clocks take the outer risers, and OP and ON each sit between two
# quiet risers.
set xleft -44.0
set k 0
foreach net {RST PH2 VDD OP VSS ON VCMI} {
    set xb [expr {$xleft + 0.3 + $k * 0.6}]
    set y1 [expr {[dict get $lower $net] + 0.15}]
    set y2 [expr {[dict get $upper $net] + 0.15}]
    rect metal3 [expr {$xb - 0.13}] [expr {$y1 - 0.15}] [expr {$xb + 0.13}] [expr {$y2 + 0.15}]
    cut via3 $xb $y1 0.2
    cut via3 $xb $y2 0.2
    set track $lower
    reach $net $xb
    set track $upper
    reach $net $xb
    incr k
}

dict for {key range} $span {
    lassign $key y net
    lassign $range x1 x2
    rect metal4 [expr {$x1 - 0.3}] $y [expr {$x2 + 0.3}] [expr {$y + 0.3}]
}

# B shield: VSS plate under B, guards beside it, holes for the B stubs
set xp1 [expr {-38.0 - 0.6}]
set xp2 [expr {$xup_end + 0.6}]
rect metal4 $xp1 [expr {$yvss - 3.6}] $xp2 [expr {$yvss + 0.3}]
foreach {x y} $holes {
    box [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    erase metal4
}
foreach {x y} $holes {
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    cut via3 $x $y 0.2
    cut via4 $x $y 0.2
}
foreach y [list [expr {$yvss + 0.1}] [expr {$yvss - 3.3}]] {
    rect metal5 $xp1 [expr {$y - 0.2}] $xp2 [expr {$y + 0.2}]
    for {set x [expr {$xp1 + 0.5}]} {$x < $xp2} {set x [expr {$x + 5.0}]} {
        cut via4 $x $y 0.2
    }
}
dict for {net range} $bspan {
    lassign $range x1 x2
    set y [dict get $band $net]
    rect metal5 [expr {$x1 - 0.3}] [expr {$y - 0.25}] [expr {$x2 + 0.3}] [expr {$y + 0.25}]
}

foreach net {VDD VSS XP XN OP ON VCMI VCMO RST PH1 PH1N PH2} {
    if {[dict exists $lower $net]} {set y [dict get $lower $net]} else {set y [dict get $upper $net]}
    set x1 [lindex [dict get $span "$y $net"] 0]
    box [expr {$x1 - 0.3}] $y [expr {$x1 + 0.7}] [expr {$y + 0.3}]
    label $net c metal4
    port make
}
foreach net {BP BN} {
    set y [dict get $band $net]
    set x1 [lindex [dict get $bspan $net] 0]
    box [expr {$x1 - 0.3}] [expr {$y - 0.25}] [expr {$x1 + 0.7}] [expr {$y + 0.25}]
    label $net c metal5
    port make
}

select top cell
writeall force
quit -noprompt
