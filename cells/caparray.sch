v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
caparray.sch : cancel, trim and test capacitors with plate drivers
----------------------------------------------------------------------------} 0 0 0 0 0.4 0.4 {font=monospace}
C {iopin.sym} 100 300 0 0 {name=p1 lab=VDD}
C {iopin.sym} 100 340 0 0 {name=p2 lab=VSS}
C {iopin.sym} 100 380 0 0 {name=p3 lab=XP}
C {iopin.sym} 100 420 0 0 {name=p4 lab=XN}
C {opin.sym} 100 460 0 0 {name=p5 lab=EXC}
C {ipin.sym} 100 500 0 0 {name=p6 lab=EXC_EN}
C {ipin.sym} 100 540 0 0 {name=p7 lab=TRIMP3}
C {ipin.sym} 100 580 0 0 {name=p8 lab=TRIMP2}
C {ipin.sym} 100 620 0 0 {name=p9 lab=TRIMP1}
C {ipin.sym} 100 660 0 0 {name=p10 lab=TRIMP0}
C {ipin.sym} 100 700 0 0 {name=p11 lab=TRIMN3}
C {ipin.sym} 100 740 0 0 {name=p12 lab=TRIMN2}
C {ipin.sym} 100 780 0 0 {name=p13 lab=TRIMN1}
C {ipin.sym} 100 820 0 0 {name=p14 lab=TRIMN0}
C {ipin.sym} 100 860 0 0 {name=p15 lab=TESTP}
C {ipin.sym} 100 900 0 0 {name=p16 lab=TESTN}
T {Capacitors} 600 300 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 700 440 0 0 {name=CCMP1 model=cap_cmim w=12.195e-6 l=12.195e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 410 0 0 {name=l1 sig_type=std_logic lab=XP}
C {lab_pin.sym} 700 470 0 0 {name=l2 sig_type=std_logic lab=CMP}
T {C_CM unit, 225 fF} 640 485 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1012 440 0 0 {name=CCMP2 model=cap_cmim w=12.195e-6 l=12.195e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1012 410 0 0 {name=l3 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1012 470 0 0 {name=l4 sig_type=std_logic lab=CMP}
C {sg13g2_pr/cap_cmim.sym} 1324 440 0 0 {name=CCMP3 model=cap_cmim w=12.195e-6 l=12.195e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1324 410 0 0 {name=l5 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1324 470 0 0 {name=l6 sig_type=std_logic lab=CMP}
C {sg13g2_pr/cap_cmim.sym} 1584 440 0 0 {name=CCMP4 model=cap_cmim w=12.195e-6 l=12.195e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1584 410 0 0 {name=l7 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1584 470 0 0 {name=l8 sig_type=std_logic lab=CMP}
C {sg13g2_pr/cap_cmim.sym} 700 620 0 0 {name=CTRIMP0_1 model=cap_cmim w=1.41e-6 l=1.41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 590 0 0 {name=l9 sig_type=std_logic lab=XP}
C {lab_pin.sym} 700 650 0 0 {name=l10 sig_type=std_logic lab=TRP0}
T {trim P group 0, 3.2 fF units} 640 665 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1012 620 0 0 {name=CTRIMP1_1 model=cap_cmim w=1.41e-6 l=1.41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1012 590 0 0 {name=l11 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1012 650 0 0 {name=l12 sig_type=std_logic lab=TRP1}
T {trim P group 1, 3.2 fF units} 952 665 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1324 620 0 0 {name=CTRIMP1_2 model=cap_cmim w=1.41e-6 l=1.41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1324 590 0 0 {name=l13 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1324 650 0 0 {name=l14 sig_type=std_logic lab=TRP1}
C {sg13g2_pr/cap_cmim.sym} 1584 620 0 0 {name=CTRIMP2_1 model=cap_cmim w=1.41e-6 l=1.41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1584 590 0 0 {name=l15 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1584 650 0 0 {name=l16 sig_type=std_logic lab=TRP2}
T {trim P group 2, 3.2 fF units} 1524 665 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1896 620 0 0 {name=CTRIMP2_2 model=cap_cmim w=1.41e-6 l=1.41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1896 590 0 0 {name=l17 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1896 650 0 0 {name=l18 sig_type=std_logic lab=TRP2}
C {sg13g2_pr/cap_cmim.sym} 2156 620 0 0 {name=CTRIMP2_3 model=cap_cmim w=1.41e-6 l=1.41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2156 590 0 0 {name=l19 sig_type=std_logic lab=XP}
C {lab_pin.sym} 2156 650 0 0 {name=l20 sig_type=std_logic lab=TRP2}
C {sg13g2_pr/cap_cmim.sym} 2416 620 0 0 {name=CTRIMP2_4 model=cap_cmim w=1.41e-6 l=1.41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2416 590 0 0 {name=l21 sig_type=std_logic lab=XP}
C {lab_pin.sym} 2416 650 0 0 {name=l22 sig_type=std_logic lab=TRP2}
C {sg13g2_pr/cap_cmim.sym} 2676 620 0 0 {name=CTRIMP3_1 model=cap_cmim w=1.41e-6 l=1.41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2676 590 0 0 {name=l23 sig_type=std_logic lab=XP}
C {lab_pin.sym} 2676 650 0 0 {name=l24 sig_type=std_logic lab=TRP3}
T {trim P group 3, 3.2 fF units} 2616 665 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 800 0 0 {name=CTRIMP3_2 model=cap_cmim w=1.41e-6 l=1.41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 770 0 0 {name=l25 sig_type=std_logic lab=XP}
C {lab_pin.sym} 700 830 0 0 {name=l26 sig_type=std_logic lab=TRP3}
C {sg13g2_pr/cap_cmim.sym} 1012 800 0 0 {name=CTRIMP3_3 model=cap_cmim w=1.41e-6 l=1.41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1012 770 0 0 {name=l27 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1012 830 0 0 {name=l28 sig_type=std_logic lab=TRP3}
C {sg13g2_pr/cap_cmim.sym} 1324 800 0 0 {name=CTRIMP3_4 model=cap_cmim w=1.41e-6 l=1.41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1324 770 0 0 {name=l29 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1324 830 0 0 {name=l30 sig_type=std_logic lab=TRP3}
C {sg13g2_pr/cap_cmim.sym} 1584 800 0 0 {name=CTRIMP3_5 model=cap_cmim w=1.41e-6 l=1.41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1584 770 0 0 {name=l31 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1584 830 0 0 {name=l32 sig_type=std_logic lab=TRP3}
C {sg13g2_pr/cap_cmim.sym} 1896 800 0 0 {name=CTRIMP3_6 model=cap_cmim w=1.41e-6 l=1.41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1896 770 0 0 {name=l33 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1896 830 0 0 {name=l34 sig_type=std_logic lab=TRP3}
C {sg13g2_pr/cap_cmim.sym} 2156 800 0 0 {name=CTRIMP3_7 model=cap_cmim w=1.41e-6 l=1.41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2156 770 0 0 {name=l35 sig_type=std_logic lab=XP}
C {lab_pin.sym} 2156 830 0 0 {name=l36 sig_type=std_logic lab=TRP3}
C {sg13g2_pr/cap_cmim.sym} 2416 800 0 0 {name=CTRIMP3_8 model=cap_cmim w=1.41e-6 l=1.41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2416 770 0 0 {name=l37 sig_type=std_logic lab=XP}
C {lab_pin.sym} 2416 830 0 0 {name=l38 sig_type=std_logic lab=TRP3}
C {sg13g2_pr/cap_cmim.sym} 700 980 0 0 {name=CTP model=cap_cmim w=5.36e-6 l=5.36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 950 0 0 {name=l39 sig_type=std_logic lab=XP}
C {lab_pin.sym} 700 1010 0 0 {name=l40 sig_type=std_logic lab=TSP}
T {C_T, one C_F unit} 640 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 1160 0 0 {name=CCMN1 model=cap_cmim w=12.195e-6 l=12.195e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 1130 0 0 {name=l41 sig_type=std_logic lab=XN}
C {lab_pin.sym} 700 1190 0 0 {name=l42 sig_type=std_logic lab=CMN}
T {C_CM unit, 225 fF} 640 1205 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1012 1160 0 0 {name=CCMN2 model=cap_cmim w=12.195e-6 l=12.195e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1012 1130 0 0 {name=l43 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1012 1190 0 0 {name=l44 sig_type=std_logic lab=CMN}
C {sg13g2_pr/cap_cmim.sym} 1324 1160 0 0 {name=CCMN3 model=cap_cmim w=12.195e-6 l=12.195e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1324 1130 0 0 {name=l45 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1324 1190 0 0 {name=l46 sig_type=std_logic lab=CMN}
C {sg13g2_pr/cap_cmim.sym} 1584 1160 0 0 {name=CCMN4 model=cap_cmim w=12.195e-6 l=12.195e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1584 1130 0 0 {name=l47 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1584 1190 0 0 {name=l48 sig_type=std_logic lab=CMN}
C {sg13g2_pr/cap_cmim.sym} 700 1340 0 0 {name=CTRIMN0_1 model=cap_cmim w=1.41e-6 l=1.41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 1310 0 0 {name=l49 sig_type=std_logic lab=XN}
C {lab_pin.sym} 700 1370 0 0 {name=l50 sig_type=std_logic lab=TRN0}
T {trim N group 0, 3.2 fF units} 640 1385 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1012 1340 0 0 {name=CTRIMN1_1 model=cap_cmim w=1.41e-6 l=1.41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1012 1310 0 0 {name=l51 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1012 1370 0 0 {name=l52 sig_type=std_logic lab=TRN1}
T {trim N group 1, 3.2 fF units} 952 1385 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1324 1340 0 0 {name=CTRIMN1_2 model=cap_cmim w=1.41e-6 l=1.41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1324 1310 0 0 {name=l53 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1324 1370 0 0 {name=l54 sig_type=std_logic lab=TRN1}
C {sg13g2_pr/cap_cmim.sym} 1584 1340 0 0 {name=CTRIMN2_1 model=cap_cmim w=1.41e-6 l=1.41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1584 1310 0 0 {name=l55 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1584 1370 0 0 {name=l56 sig_type=std_logic lab=TRN2}
T {trim N group 2, 3.2 fF units} 1524 1385 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1896 1340 0 0 {name=CTRIMN2_2 model=cap_cmim w=1.41e-6 l=1.41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1896 1310 0 0 {name=l57 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1896 1370 0 0 {name=l58 sig_type=std_logic lab=TRN2}
C {sg13g2_pr/cap_cmim.sym} 2156 1340 0 0 {name=CTRIMN2_3 model=cap_cmim w=1.41e-6 l=1.41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2156 1310 0 0 {name=l59 sig_type=std_logic lab=XN}
C {lab_pin.sym} 2156 1370 0 0 {name=l60 sig_type=std_logic lab=TRN2}
C {sg13g2_pr/cap_cmim.sym} 2416 1340 0 0 {name=CTRIMN2_4 model=cap_cmim w=1.41e-6 l=1.41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2416 1310 0 0 {name=l61 sig_type=std_logic lab=XN}
C {lab_pin.sym} 2416 1370 0 0 {name=l62 sig_type=std_logic lab=TRN2}
C {sg13g2_pr/cap_cmim.sym} 2676 1340 0 0 {name=CTRIMN3_1 model=cap_cmim w=1.41e-6 l=1.41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2676 1310 0 0 {name=l63 sig_type=std_logic lab=XN}
C {lab_pin.sym} 2676 1370 0 0 {name=l64 sig_type=std_logic lab=TRN3}
T {trim N group 3, 3.2 fF units} 2616 1385 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 1520 0 0 {name=CTRIMN3_2 model=cap_cmim w=1.41e-6 l=1.41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 1490 0 0 {name=l65 sig_type=std_logic lab=XN}
C {lab_pin.sym} 700 1550 0 0 {name=l66 sig_type=std_logic lab=TRN3}
C {sg13g2_pr/cap_cmim.sym} 1012 1520 0 0 {name=CTRIMN3_3 model=cap_cmim w=1.41e-6 l=1.41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1012 1490 0 0 {name=l67 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1012 1550 0 0 {name=l68 sig_type=std_logic lab=TRN3}
C {sg13g2_pr/cap_cmim.sym} 1324 1520 0 0 {name=CTRIMN3_4 model=cap_cmim w=1.41e-6 l=1.41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1324 1490 0 0 {name=l69 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1324 1550 0 0 {name=l70 sig_type=std_logic lab=TRN3}
C {sg13g2_pr/cap_cmim.sym} 1584 1520 0 0 {name=CTRIMN3_5 model=cap_cmim w=1.41e-6 l=1.41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1584 1490 0 0 {name=l71 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1584 1550 0 0 {name=l72 sig_type=std_logic lab=TRN3}
C {sg13g2_pr/cap_cmim.sym} 1896 1520 0 0 {name=CTRIMN3_6 model=cap_cmim w=1.41e-6 l=1.41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1896 1490 0 0 {name=l73 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1896 1550 0 0 {name=l74 sig_type=std_logic lab=TRN3}
C {sg13g2_pr/cap_cmim.sym} 2156 1520 0 0 {name=CTRIMN3_7 model=cap_cmim w=1.41e-6 l=1.41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2156 1490 0 0 {name=l75 sig_type=std_logic lab=XN}
C {lab_pin.sym} 2156 1550 0 0 {name=l76 sig_type=std_logic lab=TRN3}
C {sg13g2_pr/cap_cmim.sym} 2416 1520 0 0 {name=CTRIMN3_8 model=cap_cmim w=1.41e-6 l=1.41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2416 1490 0 0 {name=l77 sig_type=std_logic lab=XN}
C {lab_pin.sym} 2416 1550 0 0 {name=l78 sig_type=std_logic lab=TRN3}
C {sg13g2_pr/cap_cmim.sym} 700 1700 0 0 {name=CTN model=cap_cmim w=5.36e-6 l=5.36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 1670 0 0 {name=l79 sig_type=std_logic lab=XN}
C {lab_pin.sym} 700 1730 0 0 {name=l80 sig_type=std_logic lab=TSN}
T {C_T, one C_F unit} 640 1745 0 0 0.2 0.2 {}
T {Every top plate is on X, so the driven bottom plates keep their own
parasitic on the drivers.} 600 1840 0 0 0.25 0.25 {}
T {Plate drivers} 600 2020 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2160 0 0 {name=MEXC1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 680 2160 0 0 {name=l81 sig_type=std_logic lab=EXC_EN}
C {lab_pin.sym} 720 2130 2 0 {name=l82 sig_type=std_logic lab=EXC_ENB}
C {lab_pin.sym} 720 2160 2 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 2190 2 0 {name=l84 sig_type=std_logic lab=VSS}
T {EXC pre-driver, fanout 4} 640 2205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1039 2160 0 0 {name=MEXC1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1019 2160 0 0 {name=l85 sig_type=std_logic lab=EXC_EN}
C {lab_pin.sym} 1059 2130 2 0 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1059 2160 2 0 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1059 2190 2 0 {name=l88 sig_type=std_logic lab=EXC_ENB}
T {2x n} 979 2205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2340 0 0 {name=MEXC2N l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=9.36u pd=9.36u}
C {lab_pin.sym} 680 2340 0 0 {name=l89 sig_type=std_logic lab=EXC_ENB}
C {lab_pin.sym} 720 2310 2 0 {name=l90 sig_type=std_logic lab=EXC}
C {lab_pin.sym} 720 2340 2 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 2370 2 0 {name=l92 sig_type=std_logic lab=VSS}
T {EXC pad, 2.5 ns edges on 2.9 pF} 640 2385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1039 2340 0 0 {name=MEXC2P l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=18.72u pd=18.72u}
C {lab_pin.sym} 1019 2340 0 0 {name=l93 sig_type=std_logic lab=EXC_ENB}
C {lab_pin.sym} 1059 2310 2 0 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1059 2340 2 0 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1059 2370 2 0 {name=l96 sig_type=std_logic lab=EXC}
T {2x n} 979 2385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2520 0 0 {name=MCMP1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 680 2520 0 0 {name=l97 sig_type=std_logic lab=EXC_EN}
C {lab_pin.sym} 720 2490 2 0 {name=l98 sig_type=std_logic lab=CMP_A}
C {lab_pin.sym} 720 2520 2 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 2550 2 0 {name=l100 sig_type=std_logic lab=VSS}
T {C_CM P stage 1} 640 2565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1039 2520 0 0 {name=MCMP1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1019 2520 0 0 {name=l101 sig_type=std_logic lab=EXC_EN}
C {lab_pin.sym} 1059 2490 2 0 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1059 2520 2 0 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1059 2550 2 0 {name=l104 sig_type=std_logic lab=CMP_A}
T {2x n} 979 2565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2700 0 0 {name=MCMP2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 680 2700 0 0 {name=l105 sig_type=std_logic lab=CMP_A}
C {lab_pin.sym} 720 2670 2 0 {name=l106 sig_type=std_logic lab=CMP_B}
C {lab_pin.sym} 720 2700 2 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 2730 2 0 {name=l108 sig_type=std_logic lab=VSS}
T {C_CM P stage 2} 640 2745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1039 2700 0 0 {name=MCMP2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1019 2700 0 0 {name=l109 sig_type=std_logic lab=CMP_A}
C {lab_pin.sym} 1059 2670 2 0 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1059 2700 2 0 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1059 2730 2 0 {name=l112 sig_type=std_logic lab=CMP_B}
T {2x n} 979 2745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2880 0 0 {name=MCMP3N l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.442p ad=0.442p ps=3.28u pd=3.28u}
C {lab_pin.sym} 680 2880 0 0 {name=l113 sig_type=std_logic lab=CMP_B}
C {lab_pin.sym} 720 2850 2 0 {name=l114 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 720 2880 2 0 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 2910 2 0 {name=l116 sig_type=std_logic lab=VSS}
T {C_CM P plate, edge as EXC} 640 2925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1039 2880 0 0 {name=MCMP3P l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.884p ad=0.884p ps=5.88u pd=5.88u}
C {lab_pin.sym} 1019 2880 0 0 {name=l117 sig_type=std_logic lab=CMP_B}
C {lab_pin.sym} 1059 2850 2 0 {name=l118 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1059 2880 2 0 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1059 2910 2 0 {name=l120 sig_type=std_logic lab=CMP}
T {2x n} 979 2925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3060 0 0 {name=MCMN1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 680 3060 0 0 {name=l121 sig_type=std_logic lab=EXC_EN}
C {lab_pin.sym} 720 3030 2 0 {name=l122 sig_type=std_logic lab=CMN_A}
C {lab_pin.sym} 720 3060 2 0 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 3090 2 0 {name=l124 sig_type=std_logic lab=VSS}
T {C_CM N stage 1} 640 3105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1039 3060 0 0 {name=MCMN1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1019 3060 0 0 {name=l125 sig_type=std_logic lab=EXC_EN}
C {lab_pin.sym} 1059 3030 2 0 {name=l126 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1059 3060 2 0 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1059 3090 2 0 {name=l128 sig_type=std_logic lab=CMN_A}
T {2x n} 979 3105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3240 0 0 {name=MCMN2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 680 3240 0 0 {name=l129 sig_type=std_logic lab=CMN_A}
C {lab_pin.sym} 720 3210 2 0 {name=l130 sig_type=std_logic lab=CMN_B}
C {lab_pin.sym} 720 3240 2 0 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 3270 2 0 {name=l132 sig_type=std_logic lab=VSS}
T {C_CM N stage 2} 640 3285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1039 3240 0 0 {name=MCMN2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1019 3240 0 0 {name=l133 sig_type=std_logic lab=CMN_A}
C {lab_pin.sym} 1059 3210 2 0 {name=l134 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1059 3240 2 0 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1059 3270 2 0 {name=l136 sig_type=std_logic lab=CMN_B}
T {2x n} 979 3285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3420 0 0 {name=MCMN3N l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.442p ad=0.442p ps=3.28u pd=3.28u}
C {lab_pin.sym} 680 3420 0 0 {name=l137 sig_type=std_logic lab=CMN_B}
C {lab_pin.sym} 720 3390 2 0 {name=l138 sig_type=std_logic lab=CMN}
C {lab_pin.sym} 720 3420 2 0 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 3450 2 0 {name=l140 sig_type=std_logic lab=VSS}
T {C_CM N plate, edge as EXC} 640 3465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1039 3420 0 0 {name=MCMN3P l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.884p ad=0.884p ps=5.88u pd=5.88u}
C {lab_pin.sym} 1019 3420 0 0 {name=l141 sig_type=std_logic lab=CMN_B}
C {lab_pin.sym} 1059 3390 2 0 {name=l142 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1059 3420 2 0 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1059 3450 2 0 {name=l144 sig_type=std_logic lab=CMN}
T {2x n} 979 3465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3600 0 0 {name=MTRP0AN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 680 3600 0 0 {name=l145 sig_type=std_logic lab=TRIMP0}
C {lab_pin.sym} 720 3570 2 0 {name=l146 sig_type=std_logic lab=TRP0_B}
C {lab_pin.sym} 720 3600 2 0 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 3630 2 0 {name=l148 sig_type=std_logic lab=VSS}
T {trim P0 stage 1} 640 3645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1039 3600 0 0 {name=MTRP0AP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1019 3600 0 0 {name=l149 sig_type=std_logic lab=TRIMP0}
C {lab_pin.sym} 1059 3570 2 0 {name=l150 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1059 3600 2 0 {name=l151 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1059 3630 2 0 {name=l152 sig_type=std_logic lab=TRP0_B}
T {2x n} 979 3645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3780 0 0 {name=MTRP0BN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 680 3780 0 0 {name=l153 sig_type=std_logic lab=TRP0_B}
C {lab_pin.sym} 720 3750 2 0 {name=l154 sig_type=std_logic lab=TRP0}
C {lab_pin.sym} 720 3780 2 0 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 3810 2 0 {name=l156 sig_type=std_logic lab=VSS}
T {trim P0 plate, 26 fF at most} 640 3825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1039 3780 0 0 {name=MTRP0BP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1019 3780 0 0 {name=l157 sig_type=std_logic lab=TRP0_B}
C {lab_pin.sym} 1059 3750 2 0 {name=l158 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1059 3780 2 0 {name=l159 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1059 3810 2 0 {name=l160 sig_type=std_logic lab=TRP0}
T {2x n} 979 3825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3960 0 0 {name=MTRP1AN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 680 3960 0 0 {name=l161 sig_type=std_logic lab=TRIMP1}
C {lab_pin.sym} 720 3930 2 0 {name=l162 sig_type=std_logic lab=TRP1_B}
C {lab_pin.sym} 720 3960 2 0 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 3990 2 0 {name=l164 sig_type=std_logic lab=VSS}
T {trim P1 stage 1} 640 4005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1039 3960 0 0 {name=MTRP1AP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1019 3960 0 0 {name=l165 sig_type=std_logic lab=TRIMP1}
C {lab_pin.sym} 1059 3930 2 0 {name=l166 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1059 3960 2 0 {name=l167 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1059 3990 2 0 {name=l168 sig_type=std_logic lab=TRP1_B}
T {2x n} 979 4005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 4140 0 0 {name=MTRP1BN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 680 4140 0 0 {name=l169 sig_type=std_logic lab=TRP1_B}
C {lab_pin.sym} 720 4110 2 0 {name=l170 sig_type=std_logic lab=TRP1}
C {lab_pin.sym} 720 4140 2 0 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 4170 2 0 {name=l172 sig_type=std_logic lab=VSS}
T {trim P1 plate, 26 fF at most} 640 4185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1039 4140 0 0 {name=MTRP1BP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1019 4140 0 0 {name=l173 sig_type=std_logic lab=TRP1_B}
C {lab_pin.sym} 1059 4110 2 0 {name=l174 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1059 4140 2 0 {name=l175 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1059 4170 2 0 {name=l176 sig_type=std_logic lab=TRP1}
T {2x n} 979 4185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 4320 0 0 {name=MTRP2AN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 680 4320 0 0 {name=l177 sig_type=std_logic lab=TRIMP2}
C {lab_pin.sym} 720 4290 2 0 {name=l178 sig_type=std_logic lab=TRP2_B}
C {lab_pin.sym} 720 4320 2 0 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 4350 2 0 {name=l180 sig_type=std_logic lab=VSS}
T {trim P2 stage 1} 640 4365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1039 4320 0 0 {name=MTRP2AP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1019 4320 0 0 {name=l181 sig_type=std_logic lab=TRIMP2}
C {lab_pin.sym} 1059 4290 2 0 {name=l182 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1059 4320 2 0 {name=l183 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1059 4350 2 0 {name=l184 sig_type=std_logic lab=TRP2_B}
T {2x n} 979 4365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 4500 0 0 {name=MTRP2BN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 680 4500 0 0 {name=l185 sig_type=std_logic lab=TRP2_B}
C {lab_pin.sym} 720 4470 2 0 {name=l186 sig_type=std_logic lab=TRP2}
C {lab_pin.sym} 720 4500 2 0 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 4530 2 0 {name=l188 sig_type=std_logic lab=VSS}
T {trim P2 plate, 26 fF at most} 640 4545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1039 4500 0 0 {name=MTRP2BP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1019 4500 0 0 {name=l189 sig_type=std_logic lab=TRP2_B}
C {lab_pin.sym} 1059 4470 2 0 {name=l190 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1059 4500 2 0 {name=l191 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1059 4530 2 0 {name=l192 sig_type=std_logic lab=TRP2}
T {2x n} 979 4545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 4680 0 0 {name=MTRP3AN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 680 4680 0 0 {name=l193 sig_type=std_logic lab=TRIMP3}
C {lab_pin.sym} 720 4650 2 0 {name=l194 sig_type=std_logic lab=TRP3_B}
C {lab_pin.sym} 720 4680 2 0 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 4710 2 0 {name=l196 sig_type=std_logic lab=VSS}
T {trim P3 stage 1} 640 4725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1039 4680 0 0 {name=MTRP3AP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1019 4680 0 0 {name=l197 sig_type=std_logic lab=TRIMP3}
C {lab_pin.sym} 1059 4650 2 0 {name=l198 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1059 4680 2 0 {name=l199 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1059 4710 2 0 {name=l200 sig_type=std_logic lab=TRP3_B}
T {2x n} 979 4725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 4860 0 0 {name=MTRP3BN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 680 4860 0 0 {name=l201 sig_type=std_logic lab=TRP3_B}
C {lab_pin.sym} 720 4830 2 0 {name=l202 sig_type=std_logic lab=TRP3}
C {lab_pin.sym} 720 4860 2 0 {name=l203 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 4890 2 0 {name=l204 sig_type=std_logic lab=VSS}
T {trim P3 plate, 26 fF at most} 640 4905 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1039 4860 0 0 {name=MTRP3BP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1019 4860 0 0 {name=l205 sig_type=std_logic lab=TRP3_B}
C {lab_pin.sym} 1059 4830 2 0 {name=l206 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1059 4860 2 0 {name=l207 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1059 4890 2 0 {name=l208 sig_type=std_logic lab=TRP3}
T {2x n} 979 4905 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 5040 0 0 {name=MTSPAN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 680 5040 0 0 {name=l209 sig_type=std_logic lab=TESTP}
C {lab_pin.sym} 720 5010 2 0 {name=l210 sig_type=std_logic lab=TSP_B}
C {lab_pin.sym} 720 5040 2 0 {name=l211 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 5070 2 0 {name=l212 sig_type=std_logic lab=VSS}
T {test P stage 1} 640 5085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1039 5040 0 0 {name=MTSPAP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1019 5040 0 0 {name=l213 sig_type=std_logic lab=TESTP}
C {lab_pin.sym} 1059 5010 2 0 {name=l214 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1059 5040 2 0 {name=l215 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1059 5070 2 0 {name=l216 sig_type=std_logic lab=TSP_B}
T {2x n} 979 5085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 5220 0 0 {name=MTSPBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 680 5220 0 0 {name=l217 sig_type=std_logic lab=TSP_B}
C {lab_pin.sym} 720 5190 2 0 {name=l218 sig_type=std_logic lab=TSP}
C {lab_pin.sym} 720 5220 2 0 {name=l219 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 5250 2 0 {name=l220 sig_type=std_logic lab=VSS}
T {test P plate, 44 fF} 640 5265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1039 5220 0 0 {name=MTSPBP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1019 5220 0 0 {name=l221 sig_type=std_logic lab=TSP_B}
C {lab_pin.sym} 1059 5190 2 0 {name=l222 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1059 5220 2 0 {name=l223 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1059 5250 2 0 {name=l224 sig_type=std_logic lab=TSP}
T {2x n} 979 5265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 5400 0 0 {name=MTRN0AN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 680 5400 0 0 {name=l225 sig_type=std_logic lab=TRIMN0}
C {lab_pin.sym} 720 5370 2 0 {name=l226 sig_type=std_logic lab=TRN0_B}
C {lab_pin.sym} 720 5400 2 0 {name=l227 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 5430 2 0 {name=l228 sig_type=std_logic lab=VSS}
T {trim N0 stage 1} 640 5445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1039 5400 0 0 {name=MTRN0AP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1019 5400 0 0 {name=l229 sig_type=std_logic lab=TRIMN0}
C {lab_pin.sym} 1059 5370 2 0 {name=l230 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1059 5400 2 0 {name=l231 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1059 5430 2 0 {name=l232 sig_type=std_logic lab=TRN0_B}
T {2x n} 979 5445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 5580 0 0 {name=MTRN0BN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 680 5580 0 0 {name=l233 sig_type=std_logic lab=TRN0_B}
C {lab_pin.sym} 720 5550 2 0 {name=l234 sig_type=std_logic lab=TRN0}
C {lab_pin.sym} 720 5580 2 0 {name=l235 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 5610 2 0 {name=l236 sig_type=std_logic lab=VSS}
T {trim N0 plate, 26 fF at most} 640 5625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1039 5580 0 0 {name=MTRN0BP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1019 5580 0 0 {name=l237 sig_type=std_logic lab=TRN0_B}
C {lab_pin.sym} 1059 5550 2 0 {name=l238 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1059 5580 2 0 {name=l239 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1059 5610 2 0 {name=l240 sig_type=std_logic lab=TRN0}
T {2x n} 979 5625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 5760 0 0 {name=MTRN1AN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 680 5760 0 0 {name=l241 sig_type=std_logic lab=TRIMN1}
C {lab_pin.sym} 720 5730 2 0 {name=l242 sig_type=std_logic lab=TRN1_B}
C {lab_pin.sym} 720 5760 2 0 {name=l243 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 5790 2 0 {name=l244 sig_type=std_logic lab=VSS}
T {trim N1 stage 1} 640 5805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1039 5760 0 0 {name=MTRN1AP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1019 5760 0 0 {name=l245 sig_type=std_logic lab=TRIMN1}
C {lab_pin.sym} 1059 5730 2 0 {name=l246 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1059 5760 2 0 {name=l247 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1059 5790 2 0 {name=l248 sig_type=std_logic lab=TRN1_B}
T {2x n} 979 5805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 5940 0 0 {name=MTRN1BN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 680 5940 0 0 {name=l249 sig_type=std_logic lab=TRN1_B}
C {lab_pin.sym} 720 5910 2 0 {name=l250 sig_type=std_logic lab=TRN1}
C {lab_pin.sym} 720 5940 2 0 {name=l251 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 5970 2 0 {name=l252 sig_type=std_logic lab=VSS}
T {trim N1 plate, 26 fF at most} 640 5985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1039 5940 0 0 {name=MTRN1BP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1019 5940 0 0 {name=l253 sig_type=std_logic lab=TRN1_B}
C {lab_pin.sym} 1059 5910 2 0 {name=l254 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1059 5940 2 0 {name=l255 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1059 5970 2 0 {name=l256 sig_type=std_logic lab=TRN1}
T {2x n} 979 5985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 6120 0 0 {name=MTRN2AN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 680 6120 0 0 {name=l257 sig_type=std_logic lab=TRIMN2}
C {lab_pin.sym} 720 6090 2 0 {name=l258 sig_type=std_logic lab=TRN2_B}
C {lab_pin.sym} 720 6120 2 0 {name=l259 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 6150 2 0 {name=l260 sig_type=std_logic lab=VSS}
T {trim N2 stage 1} 640 6165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1039 6120 0 0 {name=MTRN2AP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1019 6120 0 0 {name=l261 sig_type=std_logic lab=TRIMN2}
C {lab_pin.sym} 1059 6090 2 0 {name=l262 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1059 6120 2 0 {name=l263 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1059 6150 2 0 {name=l264 sig_type=std_logic lab=TRN2_B}
T {2x n} 979 6165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 6300 0 0 {name=MTRN2BN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 680 6300 0 0 {name=l265 sig_type=std_logic lab=TRN2_B}
C {lab_pin.sym} 720 6270 2 0 {name=l266 sig_type=std_logic lab=TRN2}
C {lab_pin.sym} 720 6300 2 0 {name=l267 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 6330 2 0 {name=l268 sig_type=std_logic lab=VSS}
T {trim N2 plate, 26 fF at most} 640 6345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1039 6300 0 0 {name=MTRN2BP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1019 6300 0 0 {name=l269 sig_type=std_logic lab=TRN2_B}
C {lab_pin.sym} 1059 6270 2 0 {name=l270 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1059 6300 2 0 {name=l271 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1059 6330 2 0 {name=l272 sig_type=std_logic lab=TRN2}
T {2x n} 979 6345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 6480 0 0 {name=MTRN3AN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 680 6480 0 0 {name=l273 sig_type=std_logic lab=TRIMN3}
C {lab_pin.sym} 720 6450 2 0 {name=l274 sig_type=std_logic lab=TRN3_B}
C {lab_pin.sym} 720 6480 2 0 {name=l275 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 6510 2 0 {name=l276 sig_type=std_logic lab=VSS}
T {trim N3 stage 1} 640 6525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1039 6480 0 0 {name=MTRN3AP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1019 6480 0 0 {name=l277 sig_type=std_logic lab=TRIMN3}
C {lab_pin.sym} 1059 6450 2 0 {name=l278 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1059 6480 2 0 {name=l279 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1059 6510 2 0 {name=l280 sig_type=std_logic lab=TRN3_B}
T {2x n} 979 6525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 6660 0 0 {name=MTRN3BN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 680 6660 0 0 {name=l281 sig_type=std_logic lab=TRN3_B}
C {lab_pin.sym} 720 6630 2 0 {name=l282 sig_type=std_logic lab=TRN3}
C {lab_pin.sym} 720 6660 2 0 {name=l283 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 6690 2 0 {name=l284 sig_type=std_logic lab=VSS}
T {trim N3 plate, 26 fF at most} 640 6705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1039 6660 0 0 {name=MTRN3BP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1019 6660 0 0 {name=l285 sig_type=std_logic lab=TRN3_B}
C {lab_pin.sym} 1059 6630 2 0 {name=l286 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1059 6660 2 0 {name=l287 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1059 6690 2 0 {name=l288 sig_type=std_logic lab=TRN3}
T {2x n} 979 6705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 6840 0 0 {name=MTSNAN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 680 6840 0 0 {name=l289 sig_type=std_logic lab=TESTN}
C {lab_pin.sym} 720 6810 2 0 {name=l290 sig_type=std_logic lab=TSN_B}
C {lab_pin.sym} 720 6840 2 0 {name=l291 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 6870 2 0 {name=l292 sig_type=std_logic lab=VSS}
T {test N stage 1} 640 6885 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1039 6840 0 0 {name=MTSNAP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1019 6840 0 0 {name=l293 sig_type=std_logic lab=TESTN}
C {lab_pin.sym} 1059 6810 2 0 {name=l294 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1059 6840 2 0 {name=l295 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1059 6870 2 0 {name=l296 sig_type=std_logic lab=TSN_B}
T {2x n} 979 6885 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 7020 0 0 {name=MTSNBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 680 7020 0 0 {name=l297 sig_type=std_logic lab=TSN_B}
C {lab_pin.sym} 720 6990 2 0 {name=l298 sig_type=std_logic lab=TSN}
C {lab_pin.sym} 720 7020 2 0 {name=l299 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 7050 2 0 {name=l300 sig_type=std_logic lab=VSS}
T {test N plate, 44 fF} 640 7065 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1039 7020 0 0 {name=MTSNBP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1019 7020 0 0 {name=l301 sig_type=std_logic lab=TSN_B}
C {lab_pin.sym} 1059 6990 2 0 {name=l302 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1059 7020 2 0 {name=l303 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1059 7050 2 0 {name=l304 sig_type=std_logic lab=TSN}
T {2x n} 979 7065 0 0 0.2 0.2 {}
