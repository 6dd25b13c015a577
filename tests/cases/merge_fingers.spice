* osa, extracted by Magic
.subckt cell VDD VSS A B G
X0 A G B VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u
X1 B G A VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u
X2 A G B VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=2u l=0.26u
X3 VSS VSS VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u
+ w=1u l=0.13u
X4 A A A VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u
X5 A B cap_cmim l=5.36u w=5.36u
X6 A B cap_cmim l=5.36u w=5.36u
X7 B A cap_cmim l=5.36u w=5.36u
X8 VSS VSS cap_cmim l=5.36u w=5.36u
Cw0 A B 1.5e-15
.ends
