# ----------------------------------------------------------------------------
# cmfb.tcl : layout of the output CMFB and input common-mode loop
# ----------------------------------------------------------------------------
load cmfb
units microns
snap internal

# ============================================================================
# Device sizes: finger width, length, fingers
# ============================================================================
array set size {
    MA1 {4 0.5 4}      MA2 {14 0.7 8}     MA3 {6 2 4}        MA4 {9.33 4 3}
    MB1 {1.2 0.5 1}    MB2 {0.5 8 1}      MB3 {0.6 1 1}      MB4 {0.6 0.5 1}
    MB5 {5 1 4}        MB6 {0.6 1 1}
    MPAZ {1.2 0.13 1}  MNAZ {0.6 0.13 1}  MPAD {0.6 0.13 1}  MNAD {0.3 0.13 1}
    logicp {1 0.13 1}  logicn {0.5 0.13 1}
    switchp {1 0.13 1} switchn {0.5 0.13 1}
}

# ============================================================================
# Floorplan
# ============================================================================
# NMOS diffusions end at y = 0 under channel B, PMOS diffusions start above
# it, channel A holds the PMOS gates and channel C the NMOS gates.
set pitch   0.6
set nb      15
set ybase   0.9
set ypmos   [expr {$ybase + ($nb - 1) * $pitch + 0.9}]
set ytapn   25.55
set ya0     26.4
set yc0     -10.8
set ytapp   -16.6
set xfirst  3.0
set xmargin 82.0

proc snapv {v} { return [expr {round($v * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [snapv $x1] [snapv $y1] [snapv $x2] [snapv $y2]
    paint $layer
}

proc via {layer x y {half 0.145}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc tracky {channel index} {
    global ybase nb pitch ya0 yc0
    switch $channel {
        A { return [expr {$ya0 + $index * $pitch}] }
        B { return [expr {$ybase + ($nb - 1 - $index) * $pitch}] }
        C { return [expr {$yc0 - $index * $pitch}] }
    }
}

# ============================================================================
# Tracks of each channel
# ============================================================================
array set track {
    B,VDD 0  B,VCMO 0
    B,NOR1 1 B,NOR2 1 B,NOR3 1 B,NOR4 1 B,A1 1
    B,REFB 2 B,YR 2 B,VNC 2 B,RAP 2
    B,REF 3
    B,CONB 4 B,OUTP 4
    B,CON 5  B,OUTN 5
    B,OUE 6
    B,RFE 7  B,RAN 7
    B,OUEB 8
    B,RFEB 9 B,Y 9
    B,VSS 10 B,VPC 11 B,RBP 11 B,A4 12 B,RBN 12 B,VBN 13 B,CMC 14
    A,RST 0  A,YR 0  A,PH1 1 A,VBP 1 A,PH2 2 A,REFB 3 A,REF 4
    A,CONB 5 A,VPC 5 A,CON 6 A,OUE 7 A,RFE 8 A,OUEB 9 A,RFEB 10
    A,VDD 11 A,G 12
    C,RST 0  C,VBN 0 C,PH1 1 C,VNC 1 C,PH2 2 C,YR 2 C,REFB 3 C,REF 4
    C,CONB 5 C,CON 6 C,OUE 7 C,RFE 8
}

# Capacitance from G to Y is a Miller capacitor round the input common-mode
# amplifier, and 1 fF of it costs about 10 dB of loop gain. The auto-zero
# switch therefore runs no G and Y drops side by side: its Y columns join
# the amplifier's outer drain columns and its G columns the dummies beside
# it, right at the rows, and the dummies reach G on lanes of their own.
array set lanes {MPAD,G 1 MNAD,G 14}
array set joins {MPAZ,Y MA2 MPAZ,G MPAD MNAZ,Y MA3 MNAZ,G MNAD}

proc lane {channel net {device ""}} {
    global track lanes
    if {[info exists lanes($device,$net)]} { return $lanes($device,$net) }
    return $track($channel,$net)
}

proc reach {channel net x {index ""}} {
    global extent
    if {$index eq ""} { set index [lane $channel $net] }
    set key $channel,$net,$index
    if {[info exists extent($key)]} {
        lassign $extent($key) lo hi
        set extent($key) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        set extent($key) [list $x $x]
    }
}

# ============================================================================
# Transistors
# ============================================================================
# Each device is placed by the centre of its diffusion. PMOS gates are
# contacted above and NMOS gates below, so that diffusion drops run into
# channel B and gate drops into channels A and C.
proc fet {name type w l nf x yc nets} {
    global fets
    if {$type eq "pmos"} {
        set top 1; set bottom 0
    } else {
        set top 0; set bottom 1
    }
    # no gate vias from the generator: they sit 0.1 um from the column
    # metal2 (M2.b), so the gate stub below carries its own via
    box 0 -200 0 -200
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf m 1 \
        topc $top botc $bottom conn_gates 1 viagate 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    # the PMOS box starts at its well, the NMOS box ends at the gate end cap
    if {$type eq "pmos"} {
        set ylow [expr {$yc - $w / 2.0 - 0.31}]
    } else {
        set ylow [expr {$yc + $w / 2.0 + 0.18 - ($y2 - $y1)}]
    }
    move to [snapv [expr {$x - ($x2 - $x1) / 2.0}]] [snapv $ylow]

    set step [expr {$l + 0.38}]
    set gy [expr {$type eq "pmos" ? $yc + $w / 2.0 + 0.22 : $yc - $w / 2.0 - 0.22}]
    set contacty $yc
    # the 0.15 um finger gets a dog-bone contact of its own
    if {$w < 0.2} {
        set step 0.57
        set contacty [expr {$ylow + ($y2 - $y1) - 0.255}]
        set gy [expr {$contacty - 0.37}]
    }
    set fets($name) [list $type $w $l $nf $x $contacty $gy $step $nets]
}

proc drops {name} {
    global fets track vias joins pending
    lassign $fets($name) type w l nf x yc gy step nets
    lassign $nets drain gate source

    # diffusion columns, drain first
    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {$k % 2 ? $source : $drain}]
        set cx [expr {$x + ($k - $nf / 2.0) * $step}]
        # narrow fingers leave too little metal1 on a contact column (M1.d)
        if {$w < 0.5} {
            set away [expr {$type eq "pmos" ? -0.35 : 0.35}]
            rect metal1 [expr {$cx - 0.13}] [expr {min($yc, $yc + $away)}] [expr {$cx + 0.13}] [expr {max($yc, $yc + $away)}]
        }

        if {[info exists joins($name,$net)]} {
            lappend pending [list $name $type $cx $yc $net $joins($name,$net)]
            continue
        }
        set index [lane B $net $name]
        set ty [tracky B $index]
        rect metal2 [expr {$cx - 0.1}] [expr {min($yc, $ty)}] [expr {$cx + 0.1}] [expr {max($yc, $ty)}]
        via via2 $cx $ty
        lappend vias(B,$net,$index) $cx
        reach B $net $cx $index
    }

    # gate stub over the first finger
    set gx [expr {$x + (0.5 - $nf / 2.0) * $step}]
    set sign [expr {$type eq "pmos" ? 1 : -1}]
    set channel [expr {$type eq "pmos" ? "A" : "C"}]
    set vy [expr {$gy + $sign * 0.5}]
    rect metal1 [expr {$gx - 0.15}] [expr {min($gy, $vy + 0.15 * $sign)}] \
        [expr {$gx + 0.15}] [expr {max($gy, $vy + 0.15 * $sign)}]
    via via1 $gx $vy 0.15
    set ty [tracky $channel $track($channel,$gate)]
    rect metal2 [expr {$gx - 0.1}] [expr {min($vy, $ty)}] [expr {$gx + 0.1}] [expr {max($vy, $ty)}]
    via via2 $gx $ty
    reach $channel $gate $gx
}

# ============================================================================
# Slots: PMOS over NMOS, sharing a centre
# ============================================================================
# Name, size key, then drain, gate and source nets. The N-side switches
# name their source first, so that their columns mirror the P side.
set slots {
    {MPNA logicp NOR1 RST VDD}      {MNNA logicn REFB RST VSS}
    {MPNB logicp REFB PH1 NOR1}     {MNNB logicn REFB PH1 VSS}
    {MPI1 logicp REF REFB VDD}      {MNI1 logicn REF REFB VSS}
    {MPNC logicp NOR2 RST VDD}      {MNNC logicn CONB RST VSS}
    {MPND logicp CONB PH2 NOR2}     {MNND logicn CONB PH2 VSS}
    {MPI3 logicp CON CONB VDD}      {MNI3 logicn CON CONB VSS}
    {MPNE logicp NOR3 CONB VDD}     {MNNE logicn OUE CONB VSS}
    {MPNF logicp OUE RFE NOR3}      {MNNF logicn OUE RFE VSS}
    {MPNG logicp NOR4 CON VDD}      {MNNG logicn RFE CON VSS}
    {MPNH logicp RFE OUE NOR4}      {MNNH logicn RFE OUE VSS}
    {MPI2 logicp OUEB OUE VDD}      {MNI2 logicn OUEB OUE VSS}
    {MPI4 logicp RFEB RFE VDD}      {MNI4 logicn RFEB RFE VSS}
    {MB4 MB4 YR YR VDD}             {MB3 MB3 YR VBN VSS}
    {MB1 MB1 VNC VBP VDD}           {MB2 MB2 VNC VNC VSS}
    {}                              {MB5 MB5 VDD YR VPC}
    {}                              {MB6 MB6 VPC VBN VSS}
    {MA1 MA1 A1 G VDD}              {MA4 MA4 A4 VBN VSS}
    {MA2 MA2 Y VPC A1}              {MA3 MA3 Y VNC A4}
    {MPAZ MPAZ Y REFB G}            {MNAZ MNAZ Y REF G}
    {MPAD MPAD G REF G}             {MNAD MNAD G REFB G}
    {MPRAP switchp RAP RFEB VCMO}   {MNRAP switchn RAP RFE VCMO}
    {MPCAP switchp RAP OUEB OUTP}   {MNCAP switchn RAP OUE OUTP}
    {}                              {MNRBP switchn RBP RFE VBN}
    {}                              {MNCBP switchn RBP OUE CMC}
    {}                              {MNCBN switchn CMC OUE RBN}
    {}                              {MNRBN switchn VBN RFE RBN}
    {MPCAN switchp OUTN OUEB RAN}   {MNCAN switchn OUTN OUE RAN}
    {MPRAN switchp VCMO RFEB RAN}   {MNRAN switchn VCMO RFE RAN}
}

set x $xfirst
set slot 0
foreach {pdev ndev} $slots {
    incr slot
    set width 0
    foreach dev [list $pdev $ndev] {
        if {$dev eq ""} continue
        lassign $size([lindex $dev 1]) w l nf
        set width [expr {max($width, $nf * ($l + 0.38) + 0.3)}]
    }
    set centre [expr {$x + $width / 2.0 + 0.3}]
    set slotx($slot) $centre
    if {$pdev ne ""} {
        lassign $pdev name key drain gate source
        lassign $size($key) w l nf
        fet $name pmos $w $l $nf $centre [expr {$ypmos + $w / 2.0}] [list $drain $gate $source]
        drops $name
    }
    if {$ndev ne ""} {
        lassign $ndev name key drain gate source
        lassign $size($key) w l nf
        fet $name nmos $w $l $nf $centre [expr {-$w / 2.0}] [list $drain $gate $source]
        drops $name
    }
    set x [expr {$x + $width + 0.6}]
}
set xend $x

# column joins beside the rows
proc columns {name net} {
    global fets
    lassign $fets($name) type w l nf x yc gy step nets
    lassign $nets drain gate source
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {
        if {($k % 2 ? $source : $drain) eq $net} {
            lappend xs [expr {$x + ($k - $nf / 2.0) * $step}]
        }
    }
    return $xs
}

foreach join $pending {
    lassign $join name type cx yc net target
    set best ""
    foreach tx [columns $target $net] {
        if {$best eq "" || abs($tx - $cx) < abs($best - $cx)} { set best $tx }
    }
    set yj [expr {$type eq "pmos" ? $ypmos - 0.2 : 0.2}]
    rect metal2 [expr {$cx - 0.1}] [expr {min($yc, $yj)}] [expr {$cx + 0.1}] [expr {max($yc, $yj)}]
    rect metal2 [expr {min($cx, $best) - 0.1}] [expr {$yj - 0.1}] [expr {max($cx, $best) + 0.1}] [expr {$yj + 0.1}]
}

# ============================================================================
# Feedthroughs between channels on metal4
# ============================================================================
proc feed {net x channels} {
    set ys {}
    foreach channel $channels {
        lassign [split $channel :] channel index
        if {$index eq ""} { set index [lane $channel $net] }
        set y [tracky $channel $index]
        lappend ys $y
        via via3 $x $y
        reach $channel $net $x $index
    }
    rect metal4 [expr {$x - 0.15}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.15}] [tcl::mathfunc::max {*}$ys]
}

feed RST  $slotx(1) {A C}
feed PH1  $slotx(2) {A C}
feed REFB [expr {$slotx(3) - 0.35}] {A B C}
feed REF  [expr {$slotx(3) + 0.35}] {A B C}
feed PH2  $slotx(5) {A C}
feed CONB [expr {$slotx(6) - 0.35}] {A B C}
feed CON  [expr {$slotx(6) + 0.35}] {A B C}
feed OUE  $slotx(8) {A B C}
feed RFE  $slotx(10) {A B C}
feed OUEB $slotx(11) {A B}
feed RFEB $slotx(12) {A B}
feed YR   $slotx(13) {A B C}
feed VNC  $slotx(14) {B C}
feed VPC  $slotx(16) {A B}
feed VBN  $slotx(23) {B C}
# halfway between the REF and REFB gate drops, whose couplings cancel
feed G    [expr {($slotx(19) + $slotx(20)) / 2.0}] {A B:1 B:14}

# ============================================================================
# Well ties
# ============================================================================
# One n-tap row above the PMOS and one p-tap row below channel C, each
# within 20 um of every device (LU.a, LU.b).
proc tie {diff contact y x1 x2} {
    rect $diff $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y - 0.08}] [expr {$x2 - 0.1}] [expr {$y + 0.08}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$y - 0.18}] [expr {$x2 - 0.05}] [expr {$y + 0.18}]
}

tie nsd nsc $ytapn 0.5 $xend
rect nwell 0.2 [expr {$ypmos - 0.31}] [expr {$xend + 0.3}] [expr {$ytapn + 0.5}]
tie psd psc $ytapp 0.5 $xend

proc stack {x y from to {half 0.2}} {
    set layers {via1 via2 via3 via4}
    for {set i $from} {$i < $to} {incr i} {
        via [lindex $layers [expr {$i - 1}]] $x $y $half
    }
}

stack 1.0 $ytapn 1 4
rect metal4 0.85 [tracky B $track(B,VDD)] 1.15 $ytapn
via via3 1.0 [tracky B $track(B,VDD)]
reach B VDD 1.0
# VDD shield under the G track of channel A, tied to the n-tap row in the
# free gap between MA1 and MA2
set xshield [expr {($slotx(17) + $slotx(18)) / 2.0}]
stack $xshield $ytapn 1 4
feed VDD $xshield {A}
rect metal4 [expr {$xshield - 0.15}] $ytapn [expr {$xshield + 0.15}] [tracky A $track(A,VDD)]
reach A VDD [expr {$slotx(17) - 2.0}]
reach A VDD [expr {$xmargin + 1.3}]

stack 1.8 $ytapp 1 4
rect metal4 1.65 $ytapp 1.95 [tracky B $track(B,VSS)]
via via3 1.8 [tracky B $track(B,VSS)]
reach B VSS 1.8

# ============================================================================
# Capacitor arrays
# ============================================================================
# Every cap net has its own metal3 riser right of the arrays; bus stubs on
# metal4 run out to it, and the risers of the switched nets continue down
# on metal4 into channel B. G comes first, so that its track in channel A
# passes under no other riser. The outputs rise on either side of CMC
# between two VSS shields, left of every other riser, so that no output
# stub crosses an X or refresh riser. Y keeps 3 um from the refresh risers.
# In the connect phase RBP and RBN are both CMC, so RAP and RAN rise in the
# middle of the refresh group and each beside its own top plate: a coupling
# from RAN to RBP would act as a capacitor from OUTN to CMC.
set risers {G SHIELDP OUTP CMC OUTN SHIELDN XP XN SHIELDX RBP RAP RAN RBN Y}
array set shields {SHIELDP VSS SHIELDN VSS SHIELDX VSS}
array set partner {OUTP OUTN OUTN OUTP RAP RAN RAN RAP RBP RBN RBN RBP}
set i 0
foreach net $risers {
    set gap [expr {$net in {RAP RAN RBP RBN} ? 1.6 : ($net eq "Y" ? 3.8 : ($net eq "SHIELDX" ? 0.8 : 0))}]
    set riserx($net) [expr {$xmargin + $i * 0.8 + $gap}]
    set riserlo($net) {}
    set riserhi($net) {}
    incr i
}

proc riser {net y} {
    global riserx riserlo riserhi
    set riserlo($net) [expr {$riserlo($net) eq "" ? $y : min($riserlo($net), $y)}]
    set riserhi($net) [expr {$riserhi($net) eq "" ? $y : max($riserhi($net), $y)}]
    via via3 $riserx($net) $y
}

# m4 stub from x to the riser of net
proc stub {net x y} {
    global riserx
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$riserx($net) + 0.3}] [expr {$y + 0.3}]
    riser $net $y
}

proc unit {name x y w} {
    box [snapv [expr {$x - $w / 2.0 - 0.6}]] [snapv [expr {$y - $w / 2.0 - 0.6}]] \
        [snapv [expr {$x - $w / 2.0 - 0.6}]] [snapv [expr {$y - $w / 2.0 - 0.6}]]
    magic::gencell sg13g2::cap_cmim $name w $w l $w
}

# bottom-plate tab from a unit towards a metal4 bus
proc tab5 {x y w dir} {
    set edge [expr {$y + $dir * ($w / 2.0 + 0.6)}]
    set bus [expr {$y + $dir * ($w / 2.0 + 1.6)}]
    rect metal5 [expr {$x - 0.5}] [expr {min($edge, $bus - 0.3)}] [expr {$x + 0.5}] [expr {max($edge, $bus + 0.3)}]
    via via4 $x $bus 0.25
    return $bus
}

# top-plate tab on metal6 to a bus at distance
proc tab6 {x y w dir distance} {
    set bus [expr {$y + $dir * $distance}]
    rect metal6 [expr {$x - 0.85}] [expr {min($y, $bus)}] [expr {$x + 0.85}] [expr {max($y, $bus)}]
    return $bus
}

# metal6 down to a metal4 stub
proc drop6 {net x y} {
    rect metal6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    via via5 $x $y 0.5
    rect metal5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    via via4 $x $y 0.25
    stub $net $x $y
}

set unitw 5.36
set unitpitch 8.0
set xcap [expr {$xfirst + 1.0}]
set ycap [expr {$ya0 + 14 * $pitch + 2.5}]

# The sensing row comes first and the refresh row last, so that no
# switched plate or bus runs beside the G plates.
set ys [expr {$ycap + 6.0}]
set yi [expr {$ys + 24.0}]
set yr [expr {$yi + 27.5}]

# CR: refresh capacitors, sides interleaved on a common centroid with one
# edge unit each
set order {P N N P N P P N}
set count(P) 0
set count(N) 0
for {set k 0} {$k < 8} {incr k} {
    set side [lindex $order $k]
    set ux [expr {$xcap + 4 + $k * $unitpitch}]
    unit XCR$side[incr count($side)] $ux $yr $unitw
    set dir [expr {$side eq "P" ? 1 : -1}]
    set ybottom($side) [tab5 $ux $yr $unitw $dir]
    set ytop($side) [tab6 $ux $yr $unitw $dir 7.0]
    if {![info exists firstx($side)]} { set firstx($side) $ux }
}
set rowend [expr {$xcap + 8 * $unitpitch + 1.5}]
foreach side {P N} bottomnet {RAP RAN} topnet {RBP RBN} {
    stub $bottomnet $firstx($side) $ybottom($side)
    rect metal6 [expr {$firstx($side) - 0.85}] [expr {$ytop($side) - 0.85}] \
        [expr {$rowend + 0.85}] [expr {$ytop($side) + 0.85}]
    drop6 $topnet $rowend $ytop($side)
}

# CS: sensing capacitors from XP and XN to G, same order, in larger units
# on a pitch of their own
set csw 7.0
set cspitch 8.9
set count(P) 0
set count(N) 0
unset firstx
for {set k 0} {$k < 8} {incr k} {
    set side [lindex $order $k]
    set ux [expr {$xcap + 4 + $k * $cspitch}]
    unit XCS$side[incr count($side)] $ux $ys $csw
    set dir [expr {$side eq "P" ? -1 : 1}]
    set ybottom($side) [tab5 $ux $ys $csw $dir]
    if {![info exists firstx($side)]} { set firstx($side) $ux }
}
set csend [expr {$ux + $csw / 2.0 + 2.1}]
stub XP $firstx(P) $ybottom(P)
stub XN $firstx(N) $ybottom(N)
rect metal6 [expr {$xcap + 4 - 0.85}] [expr {$ys - 1.0}] [expr {$csend + 0.85}] [expr {$ys + 1.0}]
drop6 G $csend $ys

# C_IC pair, bottom plates joined as Y
set cicw 18.2
set xi1 [expr {$xcap + $cicw / 2.0 + 0.6}]
set xi2 [expr {$xi1 + $cicw + 1.3}]
unit XCICP $xi1 $yi $cicw
unit XCICN $xi2 $yi $cicw
rect metal5 [expr {$xi1 + $cicw / 2.0}] [expr {$yi - $cicw / 2.0 - 0.6}] [expr {$xi2 - $cicw / 2.0}] [expr {$yi + $cicw / 2.0 + 0.6}]
drop6 XP $xi1 [tab6 $xi1 $yi $cicw 1 [expr {$cicw / 2.0 + 3.0}]]
drop6 XN $xi2 [tab6 $xi2 $yi $cicw 1 [expr {$cicw / 2.0 + 4.5}]]
set xytab [expr {$xi2 + 5.0}]
rect metal5 [expr {$xytab - 0.5}] [expr {$yi - 13.3}] [expr {$xytab + 0.5}] [expr {$yi - $cicw / 2.0}]
via via4 $xytab [expr {$yi - 13.0}] 0.25
stub Y $xytab [expr {$yi - 13.0}]

# CC: fixed capacitors from OUTP and OUTN to CMC, a cross-coupled quad
set xcc [expr {$xi2 + $cicw / 2.0 + 3.6}]
set ccend [expr {$xcc + 2 * $unitpitch + 1.5}]
set count(P) 0
set count(N) 0
foreach row {-1 1} sides {{P N} {N P}} {
    set yq [expr {$yi + 5.0 * $row}]
    foreach side $sides k {0 1} {
        set ux [expr {$xcc + 4 + $k * $unitpitch}]
        unit XCC$side[incr count($side)] $ux $yq $unitw
        # P plates face outwards, the N plates of both rows meet in the middle
        set dir [expr {$side eq "P" ? $row : -$row}]
        stub OUT$side $ux [tab5 $ux $yq $unitw $dir]
    }
    rect metal6 [expr {$xcc + 4 - 0.85}] [expr {$yq - 1.0}] [expr {$ccend + 0.85}] [expr {$yq + 1.0}]
    drop6 CMC $ccend $yq
}

# VSS lines between the outer OUTP stubs and the Y and X stubs
foreach row {-1 1} {
    stub SHIELDP [expr {$xcc + 4}] [expr {$yi + $row * (5.0 + $unitw / 2.0 + 2.9)}]
}

# ============================================================================
# Risers and their drops into the channels
# ============================================================================
set ydown [expr {$ycap - 1.0}]
foreach {net other} {OUTP OUTN RAP RAN RBP RBN} {
    set top [expr {max($riserhi($net), $riserhi($other))}]
    set riserhi($net) $top
    set riserhi($other) $top
}
set riserhi(SHIELDN) $riserhi(SHIELDP)
set riserhi(SHIELDX) [expr {max($riserhi(XP), $riserhi(XN)) + 0.3}]
foreach net $risers {
    set x $riserx($net)
    if {$net ni {XP XN}} { riser $net $ydown }
    rect metal3 [expr {$x - 0.15}] $riserlo($net) [expr {$x + 0.15}] $riserhi($net)
    if {$net in {XP XN}} continue
    set channel [expr {$net eq "G" ? "A" : "B"}]
    if {[info exists shields($net)]} { set net $shields($net) }
    set yb [tracky $channel $track($channel,$net)]
    # the drops of a pair both reach the lower of their two tracks
    set yend $yb
    if {[info exists partner($net)]} {
        set yend [expr {min($yb, [tracky B $track(B,$partner($net))])}]
    }
    rect metal4 [expr {$x - 0.15}] [expr {$yend - 0.15}] [expr {$x + 0.15}] $ydown
    via via3 $x $yb
    reach $channel $net $x
}

# OUTP and OUTN run between two VSS tracks, with RAP and RAN mirrored
# outside them and VSS tracks again beyond those. These tracks and those of
# CMC, RBP and RBN start together, and the upper ones all end at the RBN
# riser, so that every drop and riser crosses both sides alike.
set shieldtracks {1 3 6 8}
set start {}
foreach net {RAP RAN OUTP OUTN CMC RBP RBN} {
    lappend start [lindex $extent(B,$net,$track(B,$net)) 0]
}
set start [tcl::mathfunc::min {*}$start]
foreach net {RAP RAN OUTP OUTN CMC RBP RBN} {
    reach B $net $start
}
foreach net {RAP RAN OUTP OUTN} {
    reach B $net $riserx(RBN)
}
foreach index $shieldtracks {
    reach B VSS $start $index
    reach B VSS $riserx(RBN) $index
    foreach shield {SHIELDP SHIELDN} {
        via via3 $riserx($shield) [tracky B $index]
    }
}

# ============================================================================
# Channel tracks
# ============================================================================
foreach key [array names extent] {
    lassign [split $key ,] channel net index
    lassign $extent($key) lo hi
    set y [tracky $channel $index]
    rect metal3 [expr {$lo - 0.3}] [expr {$y - 0.15}] [expr {$hi + 0.3}] [expr {$y + 0.15}]

    # drops of one net that land close together are joined on metal2 (M2.b)
    if {![info exists vias($key)]} continue
    set xs [lsort -real $vias($key)]
    foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
        if {$right - $left > 0.01 && $right - $left < 0.7} {
            rect metal2 $left [expr {$y - 0.145}] $right [expr {$y + 0.145}]
        }
    }
}

# ============================================================================
# Labels
# ============================================================================
proc pin {net channel {isport 1}} {
    global extent track
    lassign $extent($channel,$net,$track($channel,$net)) lo hi
    set y [tracky $channel $track($channel,$net)]
    box [snapv [expr {$lo - 0.2}]] [snapv [expr {$y - 0.1}]] [snapv [expr {$lo}]] [snapv [expr {$y + 0.1}]]
    label $net c metal3
    if {$isport} { port make }
}

pin VDD B
pin VSS B
pin OUTP B
pin OUTN B
pin CMC B
pin VCMO B
pin VBN B
pin VBP A
pin PH1 A
pin PH2 A
pin RST A
pin G A 0
pin Y B 0
foreach net {XP XN} {
    set x $riserx($net)
    box [snapv [expr {$x - 0.1}]] [snapv $riserlo($net)] [snapv [expr {$x + 0.1}]] [snapv [expr {$riserlo($net) + 0.2}]]
    label $net c metal3
    port make
}

# VCMI has no device in this cell: a pad of its own
set yv [expr {$ya0 + 14 * $pitch}]
rect metal3 0.5 $yv 1.1 [expr {$yv + 0.6}]
box 0.7 [snapv [expr {$yv + 0.2}]] 0.9 [snapv [expr {$yv + 0.4}]]
label VCMI c metal3
port make

select clear
writeall force
quit -noprompt
