* ----------------------------------------------------------------------------
* wires.spice : estimated wire loads of the LINOSA top level
* ----------------------------------------------------------------------------
* Estimates for routing between the leaf cells, at 0.2 fF/um of Metal2 to
* Metal4 over the lengths expected for a core about 300 um across. Each net's
* estimate is shared evenly by the cells on it (the control buffers count as
* one), and the share of a drawn cell is dropped, because its extraction
* holds its own wiring. Drawn: ota, cmfb and osa.
.subckt linosa_wires VSS XP XN BP BN OP ON CMC VCMI VCMO RST PH1 PH1N PH2 EXC_EN
cw_xp    XP     VSS 10f
cw_xn    XN     VSS 10f
cw_vcmi  VCMI   VSS 20f
cw_vcmo  VCMO   VSS 20f
cw_rst   RST    VSS 13f
cw_ph1   PH1    VSS 13f
cw_ph1n  PH1N   VSS 15f
cw_ph2   PH2    VSS 13f
cw_exc   EXC_EN VSS 30f
.ends linosa_wires
