v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
bias.sch : constant-gm reference, cascode bias and dividers
----------------------------------------------------------------------------} 0 0 0 0 0.4 0.4 {font=monospace}
C {iopin.sym} 100 300 0 0 {name=p1 lab=VDD}
C {iopin.sym} 100 340 0 0 {name=p2 lab=VSS}
C {opin.sym} 100 380 0 0 {name=p3 lab=VBP}
C {opin.sym} 100 420 0 0 {name=p4 lab=VBPC}
C {opin.sym} 100 460 0 0 {name=p5 lab=VBN}
C {opin.sym} 100 500 0 0 {name=p6 lab=VBNC}
C {opin.sym} 100 540 0 0 {name=p7 lab=VCMI}
C {opin.sym} 100 580 0 0 {name=p8 lab=VCMO}
T {beta multiplier, 5 uA per branch. VBN and VBP are the gates of the NMOS unit (6u/1u) and PMOS unit (6u/0.5u) at 5 uA. VBPC and VBNC are the cascode gates of the OTA, about 0.6 V below VDD and 0.2 V above VBN} 600 300 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 440 0 0 {name=MN1 l=1u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 680 440 0 0 {name=l1 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 720 410 2 0 {name=l2 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 720 440 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 470 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {NMOS unit, 6u/1u at 5 uA} 640 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 976 440 0 0 {name=MN2 l=1u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=8.16p ps=50.72u pd=50.72u}
C {lab_pin.sym} 956 440 0 0 {name=l5 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 996 410 2 0 {name=l6 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 996 440 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 996 470 2 0 {name=l8 sig_type=std_logic lab=NR}
T {four units, sets the gm with RS} 916 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1315 440 0 0 {name=MP1 l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 1295 440 0 0 {name=l9 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1335 410 2 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1335 440 2 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1335 470 2 0 {name=l12 sig_type=std_logic lab=VBN}
T {PMOS unit, 6u/0.5u at 5 uA} 1255 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1609 440 0 0 {name=MP2 l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 1589 440 0 0 {name=l13 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1629 410 2 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1629 440 2 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1629 470 2 0 {name=l16 sig_type=std_logic lab=VBP}
T {PMOS unit, diode} 1549 485 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1869 440 0 0 {name=RS w=1u l=57u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1869 410 0 0 {name=l17 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1869 470 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {15 kOhm, sets 5 uA and a constant gm} 1809 485 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2253 440 0 0 {name=CBN model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 2253 410 0 0 {name=l19 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2253 470 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {1 pF, holds VBN against switch kicks} 2193 485 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2637 440 0 0 {name=CBP model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 2637 410 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2637 470 0 0 {name=l22 sig_type=std_logic lab=VBP}
T {1 pF, holds VBP to VDD} 2577 485 0 0 0.2 0.2 {}
T {start-up: SU stays high while VBN is low and pulls VBP down} 600 660 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 800 0 0 {name=MS1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 680 800 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 770 2 0 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 800 2 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 830 2 0 {name=l26 sig_type=std_logic lab=SU}
T {weak pull-up, about 0.3 uA} 640 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 994 800 0 0 {name=MS2 l=1u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 974 800 0 0 {name=l27 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1014 770 2 0 {name=l28 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1014 800 2 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1014 830 2 0 {name=l30 sig_type=std_logic lab=VSS}
T {unit, outruns MS1 once the reference runs} 934 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1423 800 0 0 {name=MS3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1403 800 0 0 {name=l31 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1443 770 2 0 {name=l32 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1443 800 2 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1443 830 2 0 {name=l34 sig_type=std_logic lab=VSS}
T {start-up injector, off in operation} 1363 845 0 0 0.2 0.2 {}
T {cascode gate voltages} 600 1020 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1160 0 0 {name=MN3 l=1u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 680 1160 0 0 {name=l35 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 720 1130 2 0 {name=l36 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 720 1160 2 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 1190 2 0 {name=l38 sig_type=std_logic lab=VSS}
T {unit, 5 uA into MP3} 640 1205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1160 0 0 {name=MP3 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 940 1160 0 0 {name=l39 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 980 1130 2 0 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 1160 2 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 1190 2 0 {name=l42 sig_type=std_logic lab=VBPC}
T {VBPC about 0.6 V below VDD at 5 uA} 900 1205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1326 1160 0 0 {name=MP4 l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 1306 1160 0 0 {name=l43 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1346 1130 2 0 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1346 1160 2 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1346 1190 2 0 {name=l46 sig_type=std_logic lab=VBNC}
T {unit, 5 uA into MN4} 1266 1205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1586 1160 0 0 {name=MN4 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1566 1160 0 0 {name=l47 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1606 1130 2 0 {name=l48 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1606 1160 2 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1606 1190 2 0 {name=l50 sig_type=std_logic lab=VSS}
T {VBNC about 0.2 V above VBN at 5 uA} 1526 1205 0 0 0.2 0.2 {}
T {common-mode references: VCMO = 0.5 VDD, VCMI = 0.45 VDD, 200 kOhm in all, so both settle within a frame of power-up} 600 1380 0 0 0.35 0.35 {}
C {sg13g2_pr/rhigh.sym} 700 1520 0 0 {name=RT w=1u l=70.55u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 1490 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 1550 0 0 {name=l52 sig_type=std_logic lab=VCMO}
T {100 kOhm} 640 1565 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 960 1520 0 0 {name=RM w=1u l=7u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1490 0 0 {name=l53 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 960 1550 0 0 {name=l54 sig_type=std_logic lab=VCMI}
T {10 kOhm} 900 1565 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1220 1520 0 0 {name=RB w=1u l=63.45u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 1490 0 0 {name=l55 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1220 1550 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {90 kOhm} 1160 1565 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1480 1520 0 0 {name=CCMO model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 1480 1490 0 0 {name=l57 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 1480 1550 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {3.8 pF against switch charge} 1420 1565 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1792 1520 0 0 {name=CCMI model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 1792 1490 0 0 {name=l59 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1792 1550 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {3.8 pF against switch charge} 1732 1565 0 0 0.2 0.2 {}
