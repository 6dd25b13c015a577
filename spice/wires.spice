* ----------------------------------------------------------------------------
* wires.spice : estimated wire loads of the LINOSA top level
* ----------------------------------------------------------------------------
* Estimates for routing between the leaf cells, before any layout. A drawn
* cell drops its own share. Values are 0.2 fF/um of Metal2 to Metal4 over
* the lengths expected for a core about 300 um across.
.subckt linosa_wires VSS XP XN BP BN OP ON CMC VCMI VCMO RST PH1 PH1N PH2 EXC_EN
cw_xp    XP    VSS 30f
cw_xn    XN    VSS 30f
cw_bp    BP    VSS 10f
cw_bn    BN    VSS 10f
cw_op    OP    VSS 40f
cw_on    ON    VSS 40f
cw_cmc   CMC   VSS 10f
cw_vcmi  VCMI  VSS 60f
cw_vcmo  VCMO  VSS 60f
cw_rst   RST   VSS 40f
cw_ph1   PH1   VSS 40f
cw_ph1n  PH1N  VSS 30f
cw_ph2   PH2   VSS 40f
cw_exc   EXC_EN VSS 30f
.ends linosa_wires
