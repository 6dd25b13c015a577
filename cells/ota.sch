v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
ota.sch : fully differential folded-cascode OTA
----------------------------------------------------------------------------} 0 0 0 0 0.4 0.4 {font=monospace}
C {iopin.sym} 100 300 0 0 {name=p1 lab=VDD}
C {iopin.sym} 100 340 0 0 {name=p2 lab=VSS}
C {ipin.sym} 100 380 0 0 {name=p3 lab=INP}
C {ipin.sym} 100 420 0 0 {name=p4 lab=INN}
C {opin.sym} 100 460 0 0 {name=p5 lab=OUTP}
C {opin.sym} 100 500 0 0 {name=p6 lab=OUTN}
C {ipin.sym} 100 540 0 0 {name=p7 lab=CMC}
C {ipin.sym} 100 580 0 0 {name=p8 lab=VBP}
C {ipin.sym} 100 620 0 0 {name=p9 lab=VBPC}
C {ipin.sym} 100 660 0 0 {name=p10 lab=VBN}
C {ipin.sym} 100 700 0 0 {name=p11 lab=VBNC}
T {input pair and tail (NMOS pair, because VCMI = 0.45 VDD leaves too little room for a PMOS pair)} 600 300 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 440 0 0 {name=M0 l=1u w=60u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=20.4p ad=20.4p ps=126.8u pd=126.8u}
C {lab_pin.sym} 680 440 0 0 {name=l1 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 720 410 2 0 {name=l2 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 720 440 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 470 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {tail, 50 uA, ten units of the VBN reference} 640 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1147 440 0 0 {name=M1 l=0.5u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=8.16p ps=50.72u pd=50.72u}
C {lab_pin.sym} 1127 440 0 0 {name=l5 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1167 410 2 0 {name=l6 sig_type=std_logic lab=FN}
C {lab_pin.sym} 1167 440 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1167 470 2 0 {name=l8 sig_type=std_logic lab=TAIL}
T {input, 25 uA, gm 0.45 mS in weak inversion} 1087 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1585 440 0 0 {name=M2 l=0.5u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=8.16p ps=50.72u pd=50.72u}
C {lab_pin.sym} 1565 440 0 0 {name=l9 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1605 410 2 0 {name=l10 sig_type=std_logic lab=FP}
C {lab_pin.sym} 1605 440 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1605 470 2 0 {name=l12 sig_type=std_logic lab=TAIL}
T {input, 25 uA, gm 0.45 mS in weak inversion} 1525 485 0 0 0.2 0.2 {}
T {folding sources and PMOS cascodes} 600 660 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 800 0 0 {name=M3 l=0.5u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=16.32p ad=16.32p ps=101.44u pd=101.44u}
C {lab_pin.sym} 680 800 0 0 {name=l13 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 720 770 2 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 800 2 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 830 2 0 {name=l16 sig_type=std_logic lab=FN}
T {folding source, 40 uA} 640 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 800 0 0 {name=M4 l=0.5u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=16.32p ad=16.32p ps=101.44u pd=101.44u}
C {lab_pin.sym} 940 800 0 0 {name=l17 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 980 770 2 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 800 2 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 830 2 0 {name=l20 sig_type=std_logic lab=FP}
T {folding source, 40 uA} 900 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 800 0 0 {name=M5 l=0.5u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=16.32p ad=16.32p ps=101.4u pd=101.4u}
C {lab_pin.sym} 1200 800 0 0 {name=l21 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1240 770 2 0 {name=l22 sig_type=std_logic lab=FN}
C {lab_pin.sym} 1240 800 2 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 830 2 0 {name=l24 sig_type=std_logic lab=OUTN}
T {cascode, about 10 uA, wide for a low saturation voltage; VBPC from its replica} 1160 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1721 800 0 0 {name=M6 l=0.5u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=16.32p ad=16.32p ps=101.4u pd=101.4u}
C {lab_pin.sym} 1701 800 0 0 {name=l25 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1741 770 2 0 {name=l26 sig_type=std_logic lab=FP}
C {lab_pin.sym} 1741 800 2 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1741 830 2 0 {name=l28 sig_type=std_logic lab=OUTP}
T {cascode, about 10 uA, wide for a low saturation voltage; VBPC from its replica} 1661 845 0 0 0.2 0.2 {}
T {NMOS cascodes and sinks (CMC sets the sinks)} 600 1020 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1160 0 0 {name=M7 l=0.5u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=8.16p ps=50.72u pd=50.72u}
C {lab_pin.sym} 680 1160 0 0 {name=l29 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 720 1130 2 0 {name=l30 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 720 1160 2 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 1190 2 0 {name=l32 sig_type=std_logic lab=SN}
T {cascode, about 12 uA, four 6u fingers for a low saturation voltage at swing; VBNC from its replica} 640 1205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1160 0 0 {name=M8 l=0.5u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=8.16p ps=50.72u pd=50.72u}
C {lab_pin.sym} 940 1160 0 0 {name=l33 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 980 1130 2 0 {name=l34 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 980 1160 2 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 1190 2 0 {name=l36 sig_type=std_logic lab=SP}
T {cascode, about 12 uA, four 6u fingers for a low saturation voltage at swing; VBNC from its replica} 900 1205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 1160 0 0 {name=M9 l=1u w=18u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.12p ad=6.12p ps=37.36u pd=37.36u}
C {lab_pin.sym} 1200 1160 0 0 {name=l37 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 1240 1130 2 0 {name=l38 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1240 1160 2 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 1190 2 0 {name=l40 sig_type=std_logic lab=VSS}
T {sink, about 10 uA, three units of the VBN reference in two 9u fingers} 1160 1205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1685 1160 0 0 {name=M10 l=1u w=18u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.12p ad=6.12p ps=37.36u pd=37.36u}
C {lab_pin.sym} 1665 1160 0 0 {name=l41 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 1705 1130 2 0 {name=l42 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1705 1160 2 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1705 1190 2 0 {name=l44 sig_type=std_logic lab=VSS}
T {sink, about 10 uA, three units of the VBN reference in two 9u fingers} 1625 1205 0 0 0.2 0.2 {}
