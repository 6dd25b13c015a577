# ----------------------------------------------------------------------------
# cmfb.py : schematic of the output and input common-mode loops
# ----------------------------------------------------------------------------
from sheet import Sheet, command_line

UNIT = 5.36        # 44 fF

size = {
    "input_width": 16, "input_length": 0.5,            # MA1
    "upper_cascode_width": 16,                         # MA2
    "lower_cascode_width": 24,                         # MA3
    "sink_width": 28, "sink_fingers": 3,               # MA4
    "nmos_diode_width": 0.3,                           # MB2
    "pmos_diode_width": 0.3,                           # MB4
    "cic_side": 17.8,                                  # C_IC, um square
}
folder = command_line(size)

sheet = Sheet("cmfb", "output CMFB and input common-mode loop")
sheet.pins([("inout", "VDD"), ("inout", "VSS"), ("in", "OUTP"), ("in", "OUTN"), ("out", "CMC"),
            ("inout", "XP"), ("inout", "XN"), ("in", "VCMI"), ("in", "VCMO"), ("in", "VBN"), ("in", "VBP"),
            ("in", "PH1"), ("in", "PH2"), ("in", "RST")])


def inverter(name, gate, output, note):
    sheet.nmos("MN" + name, output, gate, "VSS", "VSS", 0.5, 0.13, 1, note)
    sheet.pmos("MP" + name, output, gate, "VDD", "VDD", 1, 0.13, 1, note)


def transmission_gate(name, a, b, on, off, nmos_width, note):
    sheet.nmos("MN" + name, a, on, b, "VSS", nmos_width, 0.13, 1, note)
    sheet.pmos("MP" + name, a, off, b, "VDD", 2 * nmos_width, 0.13, 1, note)


# ----------------------------------------------------------------------------
# Phase logic
# ----------------------------------------------------------------------------
sheet.section("local phase logic: REF = RST or PH1, with complements")
sheet.pmos("MPNA", "NOR1", "RST", "VDD", "VDD", 1, 0.13, 1, "NOR of RST and PH1")
sheet.pmos("MPNB", "REFB", "PH1", "NOR1", "VDD", 1, 0.13, 1, "NOR of RST and PH1")
sheet.nmos("MNNA", "REFB", "RST", "VSS", "VSS", 0.5, 0.13, 1, "NOR of RST and PH1")
sheet.nmos("MNNB", "REFB", "PH1", "VSS", "VSS", 0.5, 0.13, 1, "NOR of RST and PH1")
inverter("I1", "REFB", "REF", "inverter, minimum size")
inverter("I2", "PH2", "PH2B", "inverter, minimum size")

# ----------------------------------------------------------------------------
# Output CMFB
# ----------------------------------------------------------------------------
sheet.section("output CMFB: fixed capacitors, two 44 fF units a side")
for side in "PN":
    for unit in (1, 2):
        sheet.cap(f"CC{side}{unit}", "CMC", "OUT" + side, UNIT, UNIT, "44 fF unit, fixed")

sheet.section("output CMFB: refreshed capacitors, four units a side, VCMO to VBN during REF, "
              "beside the fixed ones in PH2")
for side in "PN":
    for unit in (1, 2, 3, 4):
        sheet.cap(f"CR{side}{unit}", "RB" + side, "RA" + side, UNIT, UNIT, "44 fF unit, refreshed")
for side in "PN":
    transmission_gate("RA" + side, "RA" + side, "VCMO", "REF", "REFB", 0.5, "refresh to VCMO")
    sheet.nmos("MNRB" + side, "RB" + side, "REF", "VBN", "VSS", 0.5, 0.13, 1, "refresh to VBN, NMOS alone at 0.3 V")
    transmission_gate("CA" + side, "RA" + side, "OUT" + side, "PH2", "PH2B", 0.5, "connect to the output in PH2")
    sheet.nmos("MNCB" + side, "RB" + side, "PH2", "CMC", "VSS", 0.5, 0.13, 1, "connect to CMC in PH2")

# ----------------------------------------------------------------------------
# Input common-mode loop
# ----------------------------------------------------------------------------
sheet.section("input common-mode loop: sensing capacitors, C_IC pair and auto-zero switch")
for side in "PN":
    for unit in (1, 2, 3, 4):
        sheet.cap(f"CS{side}{unit}", "G", "X" + side, UNIT, UNIT, "44 fF unit, senses the X common mode")
for side in "PN":
    sheet.cap("CIC" + side, "X" + side, "Y", size["cic_side"], size["cic_side"],
              "C_IC, 0.48 pF, below the 0.5 pF limit")
transmission_gate("AZ", "G", "Y", "REF", "REFB", 0.3, "auto-zero, small against charge injection")

sheet.section("input common-mode amplifier: cascoded common source, PMOS input at 15 uA")
sheet.pmos("MA1", "A1", "G", "VDD", "VDD", size["input_width"], size["input_length"], 4,
           "input, PMOS so that Y rests high enough for either sign of charge")
sheet.pmos("MA2", "Y", "VPC", "A1", "VDD", size["upper_cascode_width"], 1, 4, "cascode, long for gain")
sheet.nmos("MA3", "Y", "VNC", "A4", "VSS", size["lower_cascode_width"], 2, 4, "cascode, long for gain")
sheet.nmos("MA4", "A4", "VBN", "VSS", "VSS", size["sink_width"], 4, size["sink_fingers"],
           "sink, 15 uA, long for output resistance")
sheet.pmos("MB1", "VNC", "VBP", "VDD", "VDD", 1.2, 0.5, 1, "one fifth of a PMOS unit, 1 uA")
sheet.nmos("MB2", "VNC", "VNC", "VSS", "VSS", size["nmos_diode_width"], 8, 1, "diode, VNC about 0.2 V above VBN")
sheet.nmos("MB3", "VPC", "VBN", "VSS", "VSS", 1.2, 1, 1, "one fifth of an NMOS unit, 1 uA")
sheet.pmos("MB4", "VPC", "VPC", "VDD", "VDD", size["pmos_diode_width"], 3, 1, "diode, VPC about 0.65 V below VDD")

sheet.write(folder)
