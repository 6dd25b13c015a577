# ----------------------------------------------------------------------------
# osa.py : schematic of the OSA capacitors and switches
# ----------------------------------------------------------------------------
from sheet import MINIMUM_LENGTH as L, Sheet, command_line

UNIT_F = 5.36      # 44 fF
UNIT_OSA = 12.86   # 250 fF

folder = command_line()
sheet = Sheet("osa", "OSA capacitors and switches of both sides")
sheet.pins([("inout", "VDD"), ("inout", "VSS"), ("inout", "XP"), ("inout", "XN"), ("inout", "BP"),
            ("inout", "BN"), ("inout", "OP"), ("inout", "ON"), ("in", "VCMI"), ("in", "VCMO"),
            ("in", "RST"), ("in", "PH1"), ("in", "PH1N"), ("in", "PH2")])

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------
sheet.section("Capacitors")
for side, output in (("P", "ON"), ("N", "OP")):
    for unit in range(1, 7):
        note = "C_F unit, 44 fF" if unit == 1 else ""
        sheet.cap(f"CF{side}{unit}", f"F{side}", f"X{side}", UNIT_F, UNIT_F, note, suffix="e-6")
    sheet.row()
    for unit in range(1, 9):
        note = "C_OSA unit, 250 fF" if unit == 1 else ""
        sheet.cap(f"COSA{side}{unit}", f"B{side}", f"X{side}", UNIT_OSA, UNIT_OSA, note, suffix="e-6")
    sheet.row()
    for unit in range(1, 5):
        note = "C_H unit, 250 fF" if unit == 1 else ""
        sheet.cap(f"CH{side}{unit}", f"H{side}", output, UNIT_OSA, UNIT_OSA, note, suffix="e-6")
    sheet.row()
sheet.text("Bottom plates of C_F and C_OSA are placed on X, which is driven in PH1 and\n"
           "already carries 2.5 pF. C_H has its bottom plate on the OTA output, so no\n"
           "bottom-plate parasitic reaches H or B.")

# ----------------------------------------------------------------------------
# Switches
# ----------------------------------------------------------------------------
# name, P-side and N-side nets, NMOS and PMOS width and fingers, gate nets, notes
SWITCHES = [
    ("SX", ("XP", "VCMI"), ("XN", "VCMI"), (48, 8), (24, 4), ("SX_EN", "SX_ENB"),
     ("S_X n, 0.4 kohm at ss, X of 5.4 pF", "S_X p, feedthrough balance")),
    ("SFR", ("FP", "VCMO"), ("FN", "VCMO"), (16, 4), (16, 4), ("SFR_EN", "SFR_ENB"),
     ("S_FR n, 5.4 kohm at VCMO at ss", "S_FR p, equal to n for mid-rail")),
    ("SFO", ("FP", "ON"), ("FN", "OP"), (16, 4), (16, 4), ("SFO_EN", "SFO_ENB"),
     ("S_FO n, 5.7 kohm at VCMO at ss", "S_FO p, equal to n for mid-rail")),
    ("SHR", ("HP", "VCMI"), ("HN", "VCMI"), (16, 4), (8, 2), ("SHR_EN", "SHR_ENB"),
     ("S_HR n, 1.4 kohm at ss, C_H 1 pF", "S_HR p, feedthrough balance")),
    ("SBR", ("BP", "VCMI"), ("BN", "VCMI"), (8, 2), (4, 1), ("SBR_EN", "SBR_ENB"),
     ("S_BR n, 2.9 kohm at ss, B 2.2 pF", "S_BR p, feedthrough balance")),
]

sheet.section("Switches", columns=2)
for name, p_nets, n_nets, nmos_size, pmos_size, (enable, enable_bar), (nmos_note, pmos_note) in SWITCHES:
    for side, (node, reference) in (("P", p_nets), ("N", n_nets)):
        sheet.nmos(f"M{name}{side}N", node, enable, reference, "VSS", nmos_size[0], L, nmos_size[1], nmos_note)
        sheet.pmos(f"M{name}{side}P", reference, enable_bar, node, "VDD", pmos_size[0], L, pmos_size[1], pmos_note)
sheet.nmos("MSORN", "OP", "SOR_EN", "ON", "VSS", 8, L, 2, "S_OR n, 11 kohm at ss, 3 reset cycles")
sheet.pmos("MSORP", "ON", "SOR_ENB", "OP", "VDD", 8, L, 2, "S_OR p, equal to n for mid-rail")

# ----------------------------------------------------------------------------
# S_C and its dummies
# ----------------------------------------------------------------------------
sheet.section("S_C with half-size dummies", columns=2)
for side in ("P", "N"):
    hold, bottom = f"H{side}", f"B{side}"
    sheet.nmos(f"MSC{side}N", hold, "SC_N", bottom, "VSS", 40, L, 8, "S_C n, 0.54 kohm at VCMI at ss")
    sheet.pmos(f"MSC{side}P", bottom, "SC_P", hold, "VDD", 40, L, 8, "S_C p, cancels n feedthrough")
    sheet.nmos(f"MSC{side}NB", bottom, "SC_DN", bottom, "VSS", 20, L, 4, "dummy, half of S_C n")
    sheet.nmos(f"MSC{side}NH", hold, "SC_DN", hold, "VSS", 20, L, 4, "dummy, half of S_C n")
    sheet.pmos(f"MSC{side}PB", bottom, "SC_DP", bottom, "VDD", 20, L, 4, "dummy, half of S_C p")
    sheet.pmos(f"MSC{side}PH", hold, "SC_DP", hold, "VDD", 20, L, 4, "dummy, half of S_C p")
sheet.text("The dummy gates come from earlier stages of the chain than the main gates,\n"
           "so each dummy turns on before its main device turns off.")

# ----------------------------------------------------------------------------
# Switch drivers
# ----------------------------------------------------------------------------
sheet.section("Switch drivers", columns=2)


def fingers(width):
    return 1 if width <= 4 else 2


def inverter(name, gate, output, nmos_width, note):
    sheet.nmos(f"MD{name}N", output, gate, "VSS", "VSS", nmos_width, L, fingers(nmos_width), note)
    sheet.pmos(f"MD{name}P", output, gate, "VDD", "VDD", 2 * nmos_width, L, 2 * fingers(nmos_width), "2x n")


# NOR of two phases into the PMOS gates, then an inverter into the NMOS gates
def nor_driver(name, first, second, enable, enable_bar, nmos_width, pmos_width, inverter_width, note):
    middle = f"{name}_MID"
    sheet.nmos(f"MD{name}AN", enable_bar, first, "VSS", "VSS", nmos_width, L, 1, f"{note} nor")
    sheet.pmos(f"MD{name}AP", middle, first, "VDD", "VDD", pmos_width, L, 2, "series pair, 2x n")
    sheet.nmos(f"MD{name}BN", enable_bar, second, "VSS", "VSS", nmos_width, L, 1, f"{note} nor")
    sheet.pmos(f"MD{name}BP", enable_bar, second, middle, "VDD", pmos_width, L, 2, "series pair, 2x n")
    inverter(f"{name}I", enable_bar, enable, inverter_width, f"{note} n gates")


nor_driver("SX", "RST", "PH1", "SX_EN", "SX_ENB", 2, 8, 4, "S_X")
nor_driver("SFR", "RST", "PH1", "SFR_EN", "SFR_ENB", 1, 4, 1, "S_FR")
nor_driver("SHR", "RST", "PH2", "SHR_EN", "SHR_ENB", 1, 4, 1, "S_HR")
inverter("SFO1", "PH2", "SFO_ENB", 1, "S_FO p gates")
inverter("SFO2", "SFO_ENB", "SFO_EN", 1, "S_FO n gates")
inverter("SBR1", "RST", "SBR_ENB", 1, "S_BR p gates")
inverter("SBR2", "SBR_ENB", "SBR_EN", 1, "S_BR n gates")
inverter("SOR1", "RST", "SOR_ENB", 1, "S_OR p gates")
inverter("SOR2", "SOR_ENB", "SOR_EN", 1, "S_OR n gates")
inverter("SC1", "PH1N", "SC_A", 1, "S_C pre-driver")
inverter("SC2", "SC_A", "SC_DP", 3, "S_C dummy p gates")
inverter("SC3", "SC_DP", "SC_DN", 6, "S_C dummy n gates, fast rise")
inverter("SC4", "SC_DN", "SC_N", 3, "S_C main n gates")
inverter("SC5", "SC_N", "SC_P", 3, "S_C main p gates")

sheet.write(folder)
