v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
cmfb.sch : output CMFB and input common-mode loop
----------------------------------------------------------------------------} 0 0 0 0 0.4 0.4 {font=monospace}
C {iopin.sym} 100 300 0 0 {name=p1 lab=VDD}
C {iopin.sym} 100 340 0 0 {name=p2 lab=VSS}
C {ipin.sym} 100 380 0 0 {name=p3 lab=OUTP}
C {ipin.sym} 100 420 0 0 {name=p4 lab=OUTN}
C {opin.sym} 100 460 0 0 {name=p5 lab=CMC}
C {iopin.sym} 100 500 0 0 {name=p6 lab=XP}
C {iopin.sym} 100 540 0 0 {name=p7 lab=XN}
C {ipin.sym} 100 580 0 0 {name=p8 lab=VCMI}
C {ipin.sym} 100 620 0 0 {name=p9 lab=VCMO}
C {ipin.sym} 100 660 0 0 {name=p10 lab=VBN}
C {ipin.sym} 100 700 0 0 {name=p11 lab=VBP}
C {ipin.sym} 100 740 0 0 {name=p12 lab=PH1}
C {ipin.sym} 100 780 0 0 {name=p13 lab=PH2}
C {ipin.sym} 100 820 0 0 {name=p14 lab=RST}
T {local phase logic: REF = RST or PH1 for the auto-zero, non-overlapping OUE and RFE from RST or PH2 for the refresh capacitors} 600 300 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 440 0 0 {name=MPNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 680 440 0 0 {name=l1 sig_type=std_logic lab=RST}
C {lab_pin.sym} 720 410 2 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 440 2 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 470 2 0 {name=l4 sig_type=std_logic lab=NOR1}
T {NOR of RST and PH1} 640 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 440 0 0 {name=MPNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 940 440 0 0 {name=l5 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 980 410 2 0 {name=l6 sig_type=std_logic lab=NOR1}
C {lab_pin.sym} 980 440 2 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 470 2 0 {name=l8 sig_type=std_logic lab=REFB}
T {NOR of RST and PH1} 900 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 440 0 0 {name=MNNA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1200 440 0 0 {name=l9 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1240 410 2 0 {name=l10 sig_type=std_logic lab=REFB}
C {lab_pin.sym} 1240 440 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 470 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {NOR of RST and PH1} 1160 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 440 0 0 {name=MNNB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1460 440 0 0 {name=l13 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 1500 410 2 0 {name=l14 sig_type=std_logic lab=REFB}
C {lab_pin.sym} 1500 440 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1500 470 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {NOR of RST and PH1} 1420 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 440 0 0 {name=MNI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1720 440 0 0 {name=l17 sig_type=std_logic lab=REFB}
C {lab_pin.sym} 1760 410 2 0 {name=l18 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1760 440 2 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 470 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {inverter, minimum size} 1680 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 440 0 0 {name=MPI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1980 440 0 0 {name=l21 sig_type=std_logic lab=REFB}
C {lab_pin.sym} 2020 410 2 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 440 2 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 470 2 0 {name=l24 sig_type=std_logic lab=REF}
T {inverter, minimum size} 1940 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 440 0 0 {name=MNI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2240 440 0 0 {name=l25 sig_type=std_logic lab=OUE}
C {lab_pin.sym} 2280 410 2 0 {name=l26 sig_type=std_logic lab=OUEB}
C {lab_pin.sym} 2280 440 2 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2280 470 2 0 {name=l28 sig_type=std_logic lab=VSS}
T {inverter, minimum size} 2200 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 440 0 0 {name=MPI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2500 440 0 0 {name=l29 sig_type=std_logic lab=OUE}
C {lab_pin.sym} 2540 410 2 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2540 440 2 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2540 470 2 0 {name=l32 sig_type=std_logic lab=OUEB}
T {inverter, minimum size} 2460 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 560 0 0 {name=MPNC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 680 560 0 0 {name=l173 sig_type=std_logic lab=RST}
C {lab_pin.sym} 720 530 2 0 {name=l174 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 560 2 0 {name=l175 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 590 2 0 {name=l176 sig_type=std_logic lab=NOR2}
T {NOR of RST and PH2} 640 605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 560 0 0 {name=MPND l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 940 560 0 0 {name=l177 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 980 530 2 0 {name=l178 sig_type=std_logic lab=NOR2}
C {lab_pin.sym} 980 560 2 0 {name=l179 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 590 2 0 {name=l180 sig_type=std_logic lab=CONB}
T {NOR of RST and PH2} 900 605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 560 0 0 {name=MNNC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1200 560 0 0 {name=l181 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1240 530 2 0 {name=l182 sig_type=std_logic lab=CONB}
C {lab_pin.sym} 1240 560 2 0 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 590 2 0 {name=l184 sig_type=std_logic lab=VSS}
T {NOR of RST and PH2} 1160 605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 560 0 0 {name=MNND l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1460 560 0 0 {name=l185 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 1500 530 2 0 {name=l186 sig_type=std_logic lab=CONB}
C {lab_pin.sym} 1500 560 2 0 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1500 590 2 0 {name=l188 sig_type=std_logic lab=VSS}
T {NOR of RST and PH2} 1420 605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 560 0 0 {name=MNI3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1720 560 0 0 {name=l189 sig_type=std_logic lab=CONB}
C {lab_pin.sym} 1760 530 2 0 {name=l190 sig_type=std_logic lab=CON}
C {lab_pin.sym} 1760 560 2 0 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 590 2 0 {name=l192 sig_type=std_logic lab=VSS}
T {inverter, minimum size} 1680 605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 560 0 0 {name=MPI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1980 560 0 0 {name=l193 sig_type=std_logic lab=CONB}
C {lab_pin.sym} 2020 530 2 0 {name=l194 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 560 2 0 {name=l195 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 590 2 0 {name=l196 sig_type=std_logic lab=CON}
T {inverter, minimum size} 1940 605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 560 0 0 {name=MPNE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2240 560 0 0 {name=l197 sig_type=std_logic lab=CONB}
C {lab_pin.sym} 2280 530 2 0 {name=l198 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2280 560 2 0 {name=l199 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2280 590 2 0 {name=l200 sig_type=std_logic lab=NOR3}
T {OUE, NOR of CONB and RFE} 2200 605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 560 0 0 {name=MPNF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2500 560 0 0 {name=l201 sig_type=std_logic lab=RFE}
C {lab_pin.sym} 2540 530 2 0 {name=l202 sig_type=std_logic lab=NOR3}
C {lab_pin.sym} 2540 560 2 0 {name=l203 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2540 590 2 0 {name=l204 sig_type=std_logic lab=OUE}
T {OUE, NOR of CONB and RFE} 2460 605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 560 0 0 {name=MNNE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2760 560 0 0 {name=l205 sig_type=std_logic lab=CONB}
C {lab_pin.sym} 2800 530 2 0 {name=l206 sig_type=std_logic lab=OUE}
C {lab_pin.sym} 2800 560 2 0 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2800 590 2 0 {name=l208 sig_type=std_logic lab=VSS}
T {OUE, NOR of CONB and RFE} 2720 605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 560 0 0 {name=MNNF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3020 560 0 0 {name=l209 sig_type=std_logic lab=RFE}
C {lab_pin.sym} 3060 530 2 0 {name=l210 sig_type=std_logic lab=OUE}
C {lab_pin.sym} 3060 560 2 0 {name=l211 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3060 590 2 0 {name=l212 sig_type=std_logic lab=VSS}
T {OUE, NOR of CONB and RFE} 2980 605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 560 0 0 {name=MPNG l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3280 560 0 0 {name=l213 sig_type=std_logic lab=CON}
C {lab_pin.sym} 3320 530 2 0 {name=l214 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3320 560 2 0 {name=l215 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3320 590 2 0 {name=l216 sig_type=std_logic lab=NOR4}
T {RFE, NOR of CON and OUE} 3240 605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3560 560 0 0 {name=MPNH l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3540 560 0 0 {name=l217 sig_type=std_logic lab=OUE}
C {lab_pin.sym} 3580 530 2 0 {name=l218 sig_type=std_logic lab=NOR4}
C {lab_pin.sym} 3580 560 2 0 {name=l219 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3580 590 2 0 {name=l220 sig_type=std_logic lab=RFE}
T {RFE, NOR of CON and OUE} 3500 605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3820 560 0 0 {name=MNNG l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3800 560 0 0 {name=l221 sig_type=std_logic lab=CON}
C {lab_pin.sym} 3840 530 2 0 {name=l222 sig_type=std_logic lab=RFE}
C {lab_pin.sym} 3840 560 2 0 {name=l223 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3840 590 2 0 {name=l224 sig_type=std_logic lab=VSS}
T {RFE, NOR of CON and OUE} 3760 605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4080 560 0 0 {name=MNNH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 4060 560 0 0 {name=l225 sig_type=std_logic lab=OUE}
C {lab_pin.sym} 4100 530 2 0 {name=l226 sig_type=std_logic lab=RFE}
C {lab_pin.sym} 4100 560 2 0 {name=l227 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4100 590 2 0 {name=l228 sig_type=std_logic lab=VSS}
T {RFE, NOR of CON and OUE} 4020 605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4340 560 0 0 {name=MNI4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 4320 560 0 0 {name=l229 sig_type=std_logic lab=RFE}
C {lab_pin.sym} 4360 530 2 0 {name=l230 sig_type=std_logic lab=RFEB}
C {lab_pin.sym} 4360 560 2 0 {name=l231 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4360 590 2 0 {name=l232 sig_type=std_logic lab=VSS}
T {inverter, minimum size} 4280 605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 560 0 0 {name=MPI4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 4580 560 0 0 {name=l233 sig_type=std_logic lab=RFE}
C {lab_pin.sym} 4620 530 2 0 {name=l234 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4620 560 2 0 {name=l235 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4620 590 2 0 {name=l236 sig_type=std_logic lab=RFEB}
T {inverter, minimum size} 4540 605 0 0 0.2 0.2 {}
T {output CMFB: fixed capacitors, two 44 fF units a side} 600 660 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 700 800 0 0 {name=CCP1 model=cap_cmim w=5.36u l=5.36u m=1 spiceprefix=X}
C {lab_pin.sym} 700 770 0 0 {name=l33 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 700 830 0 0 {name=l34 sig_type=std_logic lab=OUTP}
T {44 fF unit, fixed} 640 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 800 0 0 {name=CCP2 model=cap_cmim w=5.36u l=5.36u m=1 spiceprefix=X}
C {lab_pin.sym} 960 770 0 0 {name=l35 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 960 830 0 0 {name=l36 sig_type=std_logic lab=OUTP}
T {44 fF unit, fixed} 900 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1220 800 0 0 {name=CCN1 model=cap_cmim w=5.36u l=5.36u m=1 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l37 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 1220 830 0 0 {name=l38 sig_type=std_logic lab=OUTN}
T {44 fF unit, fixed} 1160 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1480 800 0 0 {name=CCN2 model=cap_cmim w=5.36u l=5.36u m=1 spiceprefix=X}
C {lab_pin.sym} 1480 770 0 0 {name=l39 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 1480 830 0 0 {name=l40 sig_type=std_logic lab=OUTN}
T {44 fF unit, fixed} 1420 845 0 0 0.2 0.2 {}
T {output CMFB: refreshed capacitors, four units a side, VCMO to VBN during RFE, beside the fixed ones during OUE (RST and PH2)} 600 1020 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 700 1160 0 0 {name=CRP1 model=cap_cmim w=5.36u l=5.36u m=1 spiceprefix=X}
C {lab_pin.sym} 700 1130 0 0 {name=l41 sig_type=std_logic lab=RBP}
C {lab_pin.sym} 700 1190 0 0 {name=l42 sig_type=std_logic lab=RAP}
T {44 fF unit, refreshed} 640 1205 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1075 1160 0 0 {name=CRP2 model=cap_cmim w=5.36u l=5.36u m=1 spiceprefix=X}
C {lab_pin.sym} 1075 1130 0 0 {name=l43 sig_type=std_logic lab=RBP}
C {lab_pin.sym} 1075 1190 0 0 {name=l44 sig_type=std_logic lab=RAP}
T {44 fF unit, refreshed} 1015 1205 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1387 1160 0 0 {name=CRP3 model=cap_cmim w=5.36u l=5.36u m=1 spiceprefix=X}
C {lab_pin.sym} 1387 1130 0 0 {name=l45 sig_type=std_logic lab=RBP}
C {lab_pin.sym} 1387 1190 0 0 {name=l46 sig_type=std_logic lab=RAP}
T {44 fF unit, refreshed} 1327 1205 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1762 1160 0 0 {name=CRP4 model=cap_cmim w=5.36u l=5.36u m=1 spiceprefix=X}
C {lab_pin.sym} 1762 1130 0 0 {name=l47 sig_type=std_logic lab=RBP}
C {lab_pin.sym} 1762 1190 0 0 {name=l48 sig_type=std_logic lab=RAP}
T {44 fF unit, refreshed} 1702 1205 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2074 1160 0 0 {name=CRN1 model=cap_cmim w=5.36u l=5.36u m=1 spiceprefix=X}
C {lab_pin.sym} 2074 1130 0 0 {name=l49 sig_type=std_logic lab=RBN}
C {lab_pin.sym} 2074 1190 0 0 {name=l50 sig_type=std_logic lab=RAN}
T {44 fF unit, refreshed} 2014 1205 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2386 1160 0 0 {name=CRN2 model=cap_cmim w=5.36u l=5.36u m=1 spiceprefix=X}
C {lab_pin.sym} 2386 1130 0 0 {name=l51 sig_type=std_logic lab=RBN}
C {lab_pin.sym} 2386 1190 0 0 {name=l52 sig_type=std_logic lab=RAN}
T {44 fF unit, refreshed} 2326 1205 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2646 1160 0 0 {name=CRN3 model=cap_cmim w=5.36u l=5.36u m=1 spiceprefix=X}
C {lab_pin.sym} 2646 1130 0 0 {name=l53 sig_type=std_logic lab=RBN}
C {lab_pin.sym} 2646 1190 0 0 {name=l54 sig_type=std_logic lab=RAN}
T {44 fF unit, refreshed} 2586 1205 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2906 1160 0 0 {name=CRN4 model=cap_cmim w=5.36u l=5.36u m=1 spiceprefix=X}
C {lab_pin.sym} 2906 1130 0 0 {name=l55 sig_type=std_logic lab=RBN}
C {lab_pin.sym} 2906 1190 0 0 {name=l56 sig_type=std_logic lab=RAN}
T {44 fF unit, refreshed} 2846 1205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1340 0 0 {name=MNRAP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 680 1340 0 0 {name=l57 sig_type=std_logic lab=RFE}
C {lab_pin.sym} 720 1310 2 0 {name=l58 sig_type=std_logic lab=RAP}
C {lab_pin.sym} 720 1340 2 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 1370 2 0 {name=l60 sig_type=std_logic lab=VCMO}
T {refresh to VCMO} 640 1385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1075 1340 0 0 {name=MPRAP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1055 1340 0 0 {name=l61 sig_type=std_logic lab=RFEB}
C {lab_pin.sym} 1095 1310 2 0 {name=l62 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 1095 1340 2 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1095 1370 2 0 {name=l64 sig_type=std_logic lab=RAP}
T {refresh to VCMO} 1015 1385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1387 1340 0 0 {name=MNRBP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1367 1340 0 0 {name=l65 sig_type=std_logic lab=RFE}
C {lab_pin.sym} 1407 1310 2 0 {name=l66 sig_type=std_logic lab=RBP}
C {lab_pin.sym} 1407 1340 2 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1407 1370 2 0 {name=l68 sig_type=std_logic lab=VBN}
T {refresh to VBN, NMOS alone at 0.3 V} 1327 1385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1762 1340 0 0 {name=MNCAP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1742 1340 0 0 {name=l69 sig_type=std_logic lab=OUE}
C {lab_pin.sym} 1782 1310 2 0 {name=l70 sig_type=std_logic lab=RAP}
C {lab_pin.sym} 1782 1340 2 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1782 1370 2 0 {name=l72 sig_type=std_logic lab=OUTP}
T {connect to the output during OUE} 1702 1385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2074 1340 0 0 {name=MPCAP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2054 1340 0 0 {name=l73 sig_type=std_logic lab=OUEB}
C {lab_pin.sym} 2094 1310 2 0 {name=l74 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2094 1340 2 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2094 1370 2 0 {name=l76 sig_type=std_logic lab=RAP}
T {connect to the output during OUE} 2014 1385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2386 1340 0 0 {name=MNCBP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2366 1340 0 0 {name=l77 sig_type=std_logic lab=OUE}
C {lab_pin.sym} 2406 1310 2 0 {name=l78 sig_type=std_logic lab=RBP}
C {lab_pin.sym} 2406 1340 2 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2406 1370 2 0 {name=l80 sig_type=std_logic lab=CMC}
T {connect to CMC during OUE} 2326 1385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2646 1340 0 0 {name=MNRAN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2626 1340 0 0 {name=l81 sig_type=std_logic lab=RFE}
C {lab_pin.sym} 2666 1310 2 0 {name=l82 sig_type=std_logic lab=RAN}
C {lab_pin.sym} 2666 1340 2 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2666 1370 2 0 {name=l84 sig_type=std_logic lab=VCMO}
T {refresh to VCMO} 2586 1385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2906 1340 0 0 {name=MPRAN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2886 1340 0 0 {name=l85 sig_type=std_logic lab=RFEB}
C {lab_pin.sym} 2926 1310 2 0 {name=l86 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 2926 1340 2 0 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2926 1370 2 0 {name=l88 sig_type=std_logic lab=RAN}
T {refresh to VCMO} 2846 1385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1520 0 0 {name=MNRBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 680 1520 0 0 {name=l89 sig_type=std_logic lab=RFE}
C {lab_pin.sym} 720 1490 2 0 {name=l90 sig_type=std_logic lab=RBN}
C {lab_pin.sym} 720 1520 2 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 1550 2 0 {name=l92 sig_type=std_logic lab=VBN}
T {refresh to VBN, NMOS alone at 0.3 V} 640 1565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1075 1520 0 0 {name=MNCAN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1055 1520 0 0 {name=l93 sig_type=std_logic lab=OUE}
C {lab_pin.sym} 1095 1490 2 0 {name=l94 sig_type=std_logic lab=RAN}
C {lab_pin.sym} 1095 1520 2 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1095 1550 2 0 {name=l96 sig_type=std_logic lab=OUTN}
T {connect to the output during OUE} 1015 1565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1387 1520 0 0 {name=MPCAN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1367 1520 0 0 {name=l97 sig_type=std_logic lab=OUEB}
C {lab_pin.sym} 1407 1490 2 0 {name=l98 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1407 1520 2 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1407 1550 2 0 {name=l100 sig_type=std_logic lab=RAN}
T {connect to the output during OUE} 1327 1565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1762 1520 0 0 {name=MNCBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1742 1520 0 0 {name=l101 sig_type=std_logic lab=OUE}
C {lab_pin.sym} 1782 1490 2 0 {name=l102 sig_type=std_logic lab=RBN}
C {lab_pin.sym} 1782 1520 2 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1782 1550 2 0 {name=l104 sig_type=std_logic lab=CMC}
T {connect to CMC during OUE} 1702 1565 0 0 0.2 0.2 {}
T {input common-mode loop: sensing capacitors, C_IC pair and auto-zero switch with dummies} 600 1740 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 700 1880 0 0 {name=CSP1 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 700 1850 0 0 {name=l105 sig_type=std_logic lab=G}
C {lab_pin.sym} 700 1910 0 0 {name=l106 sig_type=std_logic lab=XP}
T {75 fF unit, senses the X common mode} 640 1925 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1093 1880 0 0 {name=CSP2 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 1093 1850 0 0 {name=l107 sig_type=std_logic lab=G}
C {lab_pin.sym} 1093 1910 0 0 {name=l108 sig_type=std_logic lab=XP}
T {75 fF unit, senses the X common mode} 1033 1925 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1486 1880 0 0 {name=CSP3 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 1486 1850 0 0 {name=l109 sig_type=std_logic lab=G}
C {lab_pin.sym} 1486 1910 0 0 {name=l110 sig_type=std_logic lab=XP}
T {75 fF unit, senses the X common mode} 1426 1925 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1915 1880 0 0 {name=CSP4 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 1915 1850 0 0 {name=l111 sig_type=std_logic lab=G}
C {lab_pin.sym} 1915 1910 0 0 {name=l112 sig_type=std_logic lab=XP}
T {75 fF unit, senses the X common mode} 1855 1925 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2344 1880 0 0 {name=CSN1 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 2344 1850 0 0 {name=l113 sig_type=std_logic lab=G}
C {lab_pin.sym} 2344 1910 0 0 {name=l114 sig_type=std_logic lab=XN}
T {75 fF unit, senses the X common mode} 2284 1925 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2728 1880 0 0 {name=CSN2 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 2728 1850 0 0 {name=l115 sig_type=std_logic lab=G}
C {lab_pin.sym} 2728 1910 0 0 {name=l116 sig_type=std_logic lab=XN}
T {75 fF unit, senses the X common mode} 2668 1925 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3112 1880 0 0 {name=CSN3 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 3112 1850 0 0 {name=l117 sig_type=std_logic lab=G}
C {lab_pin.sym} 3112 1910 0 0 {name=l118 sig_type=std_logic lab=XN}
T {75 fF unit, senses the X common mode} 3052 1925 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3496 1880 0 0 {name=CSN4 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 3496 1850 0 0 {name=l119 sig_type=std_logic lab=G}
C {lab_pin.sym} 3496 1910 0 0 {name=l120 sig_type=std_logic lab=XN}
T {75 fF unit, senses the X common mode} 3436 1925 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 2060 0 0 {name=CICP model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 700 2030 0 0 {name=l121 sig_type=std_logic lab=XP}
C {lab_pin.sym} 700 2090 0 0 {name=l122 sig_type=std_logic lab=Y}
T {C_IC, 0.50 pF, at the 0.5 pF limit} 640 2105 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1093 2060 0 0 {name=CICN model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1093 2030 0 0 {name=l123 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1093 2090 0 0 {name=l124 sig_type=std_logic lab=Y}
T {C_IC, 0.50 pF, at the 0.5 pF limit} 1033 2105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1486 2060 0 0 {name=MNAZ l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1466 2060 0 0 {name=l125 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1506 2030 2 0 {name=l126 sig_type=std_logic lab=G}
C {lab_pin.sym} 1506 2060 2 0 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1506 2090 2 0 {name=l128 sig_type=std_logic lab=Y}
T {auto-zero, wide enough to settle G within PH1 at ss} 1426 2105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1915 2060 0 0 {name=MPAZ l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 1895 2060 0 0 {name=l129 sig_type=std_logic lab=REFB}
C {lab_pin.sym} 1935 2030 2 0 {name=l130 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1935 2060 2 0 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1935 2090 2 0 {name=l132 sig_type=std_logic lab=G}
T {auto-zero, wide enough to settle G within PH1 at ss} 1855 2105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2344 2060 0 0 {name=MPAD l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2324 2060 0 0 {name=l240 sig_type=std_logic lab=REF}
C {lab_pin.sym} 2364 2030 2 0 {name=l241 sig_type=std_logic lab=G}
C {lab_pin.sym} 2364 2060 2 0 {name=l242 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2364 2090 2 0 {name=l243 sig_type=std_logic lab=G}
T {half-size dummy, takes back the charge of MPAZ} 2284 2105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2728 2060 0 0 {name=MNAD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2708 2060 0 0 {name=l244 sig_type=std_logic lab=REFB}
C {lab_pin.sym} 2748 2030 2 0 {name=l245 sig_type=std_logic lab=G}
C {lab_pin.sym} 2748 2060 2 0 {name=l246 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2748 2090 2 0 {name=l247 sig_type=std_logic lab=G}
T {half-size dummy, takes back the charge of MNAZ} 2668 2105 0 0 0.2 0.2 {}
T {input common-mode amplifier: cascoded common source, PMOS input at 15 uA} 600 2280 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2420 0 0 {name=MA1 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=34.72u pd=34.72u}
C {lab_pin.sym} 680 2420 0 0 {name=l133 sig_type=std_logic lab=G}
C {lab_pin.sym} 720 2390 2 0 {name=l134 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 2420 2 0 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 2450 2 0 {name=l136 sig_type=std_logic lab=A1}
T {input, PMOS so that Y rests high enough for either sign of charge} 640 2465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1345 2420 0 0 {name=MA2 l=0.7u w=112u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=38.08p ad=38.08p ps=229.44u pd=229.44u}
C {lab_pin.sym} 1325 2420 0 0 {name=l137 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 1365 2390 2 0 {name=l138 sig_type=std_logic lab=A1}
C {lab_pin.sym} 1365 2420 2 0 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1365 2450 2 0 {name=l140 sig_type=std_logic lab=Y}
T {cascode, wide for a small VDSAT at ff} 1285 2465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1605 2420 0 0 {name=MA3 l=2u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=8.16p ps=50.72u pd=50.72u}
C {lab_pin.sym} 1585 2420 0 0 {name=l141 sig_type=std_logic lab=VNC}
C {lab_pin.sym} 1625 2390 2 0 {name=l142 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1625 2420 2 0 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1625 2450 2 0 {name=l144 sig_type=std_logic lab=A4}
T {cascode, long for gain} 1545 2465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1865 2420 0 0 {name=MA4 l=4u w=28u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.52p ad=9.52p ps=58.04u pd=58.04u}
C {lab_pin.sym} 1845 2420 0 0 {name=l145 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1885 2390 2 0 {name=l146 sig_type=std_logic lab=A4}
C {lab_pin.sym} 1885 2420 2 0 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1885 2450 2 0 {name=l148 sig_type=std_logic lab=VSS}
T {sink, 15 uA, long for output resistance} 1805 2465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2276 2420 0 0 {name=MB1 l=0.5u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 2256 2420 0 0 {name=l149 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2296 2390 2 0 {name=l150 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2296 2420 2 0 {name=l151 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2296 2450 2 0 {name=l152 sig_type=std_logic lab=VNC}
T {one fifth of a PMOS unit, 1 uA} 2216 2465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2606 2420 0 0 {name=MB2 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2586 2420 0 0 {name=l153 sig_type=std_logic lab=VNC}
C {lab_pin.sym} 2626 2390 2 0 {name=l154 sig_type=std_logic lab=VNC}
C {lab_pin.sym} 2626 2420 2 0 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2626 2450 2 0 {name=l156 sig_type=std_logic lab=VSS}
T {diode, VNC low so that MA3 stays saturated while Y falls} 2546 2465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2954 2420 0 0 {name=MB3 l=1u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2934 2420 0 0 {name=l157 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2974 2390 2 0 {name=l158 sig_type=std_logic lab=YR}
C {lab_pin.sym} 2974 2420 2 0 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2974 2450 2 0 {name=l160 sig_type=std_logic lab=VSS}
T {one tenth of an NMOS unit, 0.5 uA into the replica} 2894 2465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3293 2420 0 0 {name=MB4 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 3273 2420 0 0 {name=l161 sig_type=std_logic lab=YR}
C {lab_pin.sym} 3313 2390 2 0 {name=l162 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3313 2420 2 0 {name=l163 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3313 2450 2 0 {name=l164 sig_type=std_logic lab=YR}
T {replica of MA1 at its current density, YR rests where Y rests} 3233 2465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3632 2420 0 0 {name=MB5 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=6.8p ps=42.72u pd=42.72u}
C {lab_pin.sym} 3612 2420 0 0 {name=l165 sig_type=std_logic lab=YR}
C {lab_pin.sym} 3652 2390 2 0 {name=l166 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3652 2420 2 0 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3652 2450 2 0 {name=l168 sig_type=std_logic lab=VPC}
T {follower in weak inversion, VPC one VGS below YR so that MA1 and MA2 share VSG of MA1} 3572 2465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3971 2420 0 0 {name=MB6 l=1u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 3951 2420 0 0 {name=l169 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3991 2390 2 0 {name=l170 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 3991 2420 2 0 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3991 2450 2 0 {name=l172 sig_type=std_logic lab=VSS}
T {one tenth of an NMOS unit, 0.5 uA for the follower} 3911 2465 0 0 0.2 0.2 {}
