# ----------------------------------------------------------------------------
# bias.py : schematic of the bias cell
# ----------------------------------------------------------------------------
from sheet import Sheet, command_line

size = {
    "rs_length": 57,       # RS, um of rppd at 1 um width
    "mirror_ratio": 4,     # MN2 against MN1
}
folder = command_line(size)

sheet = Sheet("bias", "constant-gm reference, cascode bias and dividers")
sheet.pins([("inout", "VDD"), ("inout", "VSS"), ("out", "VBP"), ("out", "VBPC"), ("out", "VBN"),
            ("out", "VBNC"), ("out", "VCMI"), ("out", "VCMO")])

# ----------------------------------------------------------------------------
# Beta multiplier
# ----------------------------------------------------------------------------
sheet.section("beta multiplier, 5 uA per branch. VBN and VBP are the gates of the NMOS unit (6u/1u) "
              "and PMOS unit (6u/0.5u) at 5 uA. VBPC and VBNC are the cascode gates of the OTA, "
              "about 0.6 V below VDD and 0.2 V above VBN")
ratio = size["mirror_ratio"]
sheet.nmos("MN1", "VBN", "VBN", "VSS", "VSS", 6, 1, 1, "NMOS unit, 6u/1u at 5 uA")
sheet.nmos("MN2", "VBP", "VBN", "NR", "VSS", 6 * ratio, 1, ratio, "four units, sets the gm with RS")
sheet.pmos("MP1", "VBN", "VBP", "VDD", "VDD", 6, 0.5, 1, "PMOS unit, 6u/0.5u at 5 uA")
sheet.pmos("MP2", "VBP", "VBP", "VDD", "VDD", 6, 0.5, 1, "PMOS unit, diode")
sheet.res("rppd", "RS", "NR", "VSS", "VSS", 1, size["rs_length"], "15 kOhm, sets 5 uA and a constant gm")
sheet.cap("CBN", "VBN", "VSS", 26, 26, "1 pF, holds VBN against switch kicks")
sheet.cap("CBP", "VDD", "VBP", 26, 26, "1 pF, holds VBP to VDD")

# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------
sheet.section("start-up: SU stays high while VBN is low and pulls VBP down")
sheet.pmos("MS1", "SU", "VSS", "VDD", "VDD", 0.15, 10, 1, "weak pull-up, about 0.3 uA")
sheet.nmos("MS2", "SU", "VBN", "VSS", "VSS", 6, 1, 1, "unit, outruns MS1 once the reference runs")
sheet.nmos("MS3", "VBP", "SU", "VSS", "VSS", 0.5, 0.5, 1, "start-up injector, off in operation")

# ----------------------------------------------------------------------------
# Cascode gates
# ----------------------------------------------------------------------------
sheet.section("cascode gate voltages")
sheet.nmos("MN3", "VBPC", "VBN", "VSS", "VSS", 6, 1, 1, "unit, 5 uA into MP3")
sheet.pmos("MP3", "VBPC", "VBPC", "VDD", "VDD", 2, 1, 1, "VBPC about 0.6 V below VDD at 5 uA")
sheet.pmos("MP4", "VBNC", "VBP", "VDD", "VDD", 6, 0.5, 1, "unit, 5 uA into MN4")
sheet.nmos("MN4", "VBNC", "VBNC", "VSS", "VSS", 1, 2, 1, "VBNC about 0.2 V above VBN at 5 uA")

# ----------------------------------------------------------------------------
# Common-mode dividers
# ----------------------------------------------------------------------------
sheet.section("common-mode references: VCMO = 0.5 VDD, VCMI = 0.45 VDD, 200 kOhm in all, so both settle within a frame of power-up")
sheet.res("rhigh", "RT", "VDD", "VCMO", "VSS", 1, 70.55, "100 kOhm")
sheet.res("rhigh", "RM", "VCMO", "VCMI", "VSS", 1, 7, "10 kOhm")
sheet.res("rhigh", "RB", "VCMI", "VSS", "VSS", 1, 63.45, "90 kOhm")
sheet.cap("CCMO", "VCMO", "VSS", 50, 50, "3.8 pF against switch charge")
sheet.cap("CCMI", "VCMI", "VSS", 50, 50, "3.8 pF against switch charge")

sheet.write(folder)
