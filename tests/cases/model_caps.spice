* model_caps.spice : osa and caparray cut down to the capacitors the model reads
.subckt osa VDD VSS XP XN BP BN OP ON VCMI VCMO RST PH1 PH1N PH2
XCFP1 FP XP cap_cmim w=5.36e-6 l=5.36e-6 m=6
XCFN1 FN XN cap_cmim w=5.36e-6 l=5.36e-6 m=6
cfwire FP XP 1.5f
XCOSAP BP XP cap_cmim w=12.86e-6 l=12.86e-6 m=8
XCHP HP ON cap_cmim w=12.86e-6 l=12.86e-6 m=2
.ends
.subckt caparray VDD VSS XP XN EXC EXC_EN
XCCMP1 XP CMP cap_cmim w=12.195e-6 l=12.195e-6 m=4
XCTP XP TSP cap_cmim w=5.36e-6 l=5.36e-6 m=1
XTRP0 XP TRP0 cap_cmim w=1.41e-6 l=1.41e-6 m=1
.ends
