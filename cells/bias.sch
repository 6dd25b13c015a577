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
T {beta multiplier, 5 uA per branch. VBN and VBP are the gates of the NMOS unit (6u/1u) and PMOS unit (6u/0.5u) at 5 uA. VBPC and VBNC are the cascode gates of the OTA, from replica stacks that hold the folding sources and sinks about 50 to 110 mV above VDSAT at every corner} 600 300 0 0 0.35 0.35 {}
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
C {sg13g2_pr/rsil.sym} 1869 440 0 0 {name=RS w=0.5u l=105u model=rsil body=VSS spiceprefix=X b=9 m=1}
C {lab_pin.sym} 1869 410 0 0 {name=l17 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1869 470 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {rsil, 15 kOhm in ten legs; its +3100 ppm/K cancels most of the PTAT rise of the multiplier, so the current spreads 3.8 to 6.7 uA over ss to ff, not 3.0 to 7.4 uA} 1809 485 0 0 0.2 0.2 {}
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
T {cascode gate voltages: replica stacks of the output stack (cascode copy as a diode on a short device at the cascode gate, which sits a corner-tracking 0.2 to 0.3 V from its rail)} 600 1020 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1160 0 0 {name=MN3 l=1u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 680 1160 0 0 {name=l35 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 720 1130 2 0 {name=l36 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 720 1160 2 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 1190 2 0 {name=l38 sig_type=std_logic lab=VSS}
T {unit, 5 uA into MP3} 640 1205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1160 0 0 {name=MP3 l=0.5u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=8.16p ps=50.72u pd=50.72u}
C {lab_pin.sym} 940 1160 0 0 {name=l39 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 980 1130 2 0 {name=l40 sig_type=std_logic lab=PX}
C {lab_pin.sym} 980 1160 2 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 1190 2 0 {name=l42 sig_type=std_logic lab=VBPC}
T {PMOS cascode replica, diode, same current density as M5/M6} 900 1205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1326 1160 0 0 {name=MP4 l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 1306 1160 0 0 {name=l43 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1346 1130 2 0 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1346 1160 2 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1346 1190 2 0 {name=l46 sig_type=std_logic lab=VBNC}
T {unit, 5 uA into MN4} 1266 1205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1586 1160 0 0 {name=MN4 l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=4.08p ps=25.36u pd=25.36u}
C {lab_pin.sym} 1566 1160 0 0 {name=l47 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1606 1130 2 0 {name=l48 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1606 1160 2 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1606 1190 2 0 {name=l50 sig_type=std_logic lab=NX}
T {NMOS cascode replica, diode, near the current density of M7/M8 (5 uA in 12u against 12 uA in 24u)} 1526 1205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1160 0 0 {name=MP5 l=0.3u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.238p ad=0.238p ps=2.08u pd=2.08u}
C {lab_pin.sym} 1880 1160 0 0 {name=l61 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1920 1130 2 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1920 1160 2 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1920 1190 2 0 {name=l64 sig_type=std_logic lab=PX}
T {replica of the folding source, short of saturation: VDD - PX sets M3/M4} 1840 1205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1160 0 0 {name=MN5 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2180 1160 0 0 {name=l65 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 2220 1130 2 0 {name=l66 sig_type=std_logic lab=NX}
C {lab_pin.sym} 2220 1160 2 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 1190 2 0 {name=l68 sig_type=std_logic lab=VSS}
T {replica of the sink, short of saturation: NX sets M9/M10} 2140 1205 0 0 0.2 0.2 {}
T {common-mode references: VCMO = 0.5 VDD, VCMI = 0.45 VDD, 100 kOhm in all, 2u wide so that the ratios keep their contacts, and both settle within a frame of power-up at ss, where the X and C_F resets load them} 600 1380 0 0 0.35 0.35 {}
C {sg13g2_pr/rhigh.sym} 700 1520 0 0 {name=RT w=2u l=70.55u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 1490 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 1550 0 0 {name=l52 sig_type=std_logic lab=VCMO}
T {100 kOhm} 640 1565 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 960 1520 0 0 {name=RM w=2u l=7u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1490 0 0 {name=l53 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 960 1550 0 0 {name=l54 sig_type=std_logic lab=VCMI}
T {10 kOhm} 900 1565 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1220 1520 0 0 {name=RB w=2u l=63.45u model=rhigh body=VSS spiceprefix=X b=0 m=1}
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
