# ----------------------------------------------------------------------------
# caparray.py : schematic of the cancel, trim and test capacitors
# ----------------------------------------------------------------------------
from sheet import MINIMUM_LENGTH as L, Sheet, command_line

UNIT_CM = 12.195   # 225 fF
UNIT_TRIM = 1.41   # 3.2 fF
UNIT_T = 5.36      # 44 fF, the C_F unit

folder = command_line()
sheet = Sheet("caparray", "cancel, trim and test capacitors with plate drivers")
ports = [("inout", "VDD"), ("inout", "VSS"), ("inout", "XP"), ("inout", "XN"), ("out", "EXC"), ("in", "EXC_EN")]
ports += [("in", f"TRIMP{bit}") for bit in (3, 2, 1, 0)]
ports += [("in", f"TRIMN{bit}") for bit in (3, 2, 1, 0)]
ports += [("in", "TESTP"), ("in", "TESTN")]
sheet.pins(ports)

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------
sheet.section("Capacitors")
for side in ("P", "N"):
    x = f"X{side}"
    for unit in range(1, 5):
        note = "C_CM unit, 225 fF" if unit == 1 else ""
        sheet.cap(f"CCM{side}{unit}", x, f"CM{side}", UNIT_CM, UNIT_CM, note, suffix="e-6")
    sheet.row()
    for bit in range(4):
        for unit in range(1, 2 ** bit + 1):
            note = f"trim {side} group {bit}, 3.2 fF units" if unit == 1 else ""
            sheet.cap(f"CTRIM{side}{bit}_{unit}", x, f"TR{side}{bit}", UNIT_TRIM, UNIT_TRIM, note, suffix="e-6")
    sheet.row()
    sheet.cap(f"CT{side}", x, f"TS{side}", UNIT_T, UNIT_T, "C_T, one C_F unit", suffix="e-6")
    sheet.row()
sheet.text("Every top plate is on X, so the driven bottom plates keep their own\n"
           "parasitic on the drivers.")

# ----------------------------------------------------------------------------
# Plate drivers
# ----------------------------------------------------------------------------
sheet.section("Plate drivers", columns=2)


def inverter(name, gate, output, nmos_width, nmos_fingers, pmos_width, pmos_fingers, note):
    sheet.nmos(f"M{name}N", output, gate, "VSS", "VSS", nmos_width, L, nmos_fingers, note)
    sheet.pmos(f"M{name}P", output, gate, "VDD", "VDD", pmos_width, L, pmos_fingers, "2x n")


inverter("EXC1", "EXC_EN", "EXC_ENB", 1, 1, 2, 1, "EXC pre-driver, fanout 4")
inverter("EXC2", "EXC_ENB", "EXC", 4, 2, 8, 4, "EXC pad, 2.5 ns edges on 2.9 pF")
for side in ("P", "N"):
    inverter(f"CM{side}1", "EXC_EN", f"CM{side}_A", 0.5, 1, 1, 1, f"C_CM {side} stage 1")
    inverter(f"CM{side}2", f"CM{side}_A", f"CM{side}_B", 1, 1, 2, 1, f"C_CM {side} stage 2")
    inverter(f"CM{side}3", f"CM{side}_B", f"CM{side}", 1.3, 1, 2.6, 1, f"C_CM {side} plate, edge as EXC")
for side in ("P", "N"):
    for bit in range(4):
        inverter(f"TR{side}{bit}A", f"TRIM{side}{bit}", f"TR{side}{bit}_B", 0.5, 1, 1, 1,
                 f"trim {side}{bit} stage 1")
        inverter(f"TR{side}{bit}B", f"TR{side}{bit}_B", f"TR{side}{bit}", 0.5, 1, 1, 1,
                 f"trim {side}{bit} plate, 26 fF at most")
    inverter(f"TS{side}A", f"TEST{side}", f"TS{side}_B", 0.5, 1, 1, 1, f"test {side} stage 1")
    inverter(f"TS{side}B", f"TS{side}_B", f"TS{side}", 1, 1, 2, 1, f"test {side} plate, 44 fF")

sheet.write(folder)
