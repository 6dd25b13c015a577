# ----------------------------------------------------------------------------
# ota.py : schematic of the folded-cascode OTA
# ----------------------------------------------------------------------------
from sheet import Sheet, command_line

size = {
    "input_width": 24, "input_length": 0.5, "input_fingers": 4,
    "tail_width": 60, "tail_length": 1, "tail_fingers": 10,
    "source_width": 48, "source_length": 0.5, "source_fingers": 8,
    "pmos_cascode_width": 24, "pmos_cascode_length": 0.5, "pmos_cascode_fingers": 4,
    "nmos_cascode_width": 12, "nmos_cascode_length": 0.5, "nmos_cascode_fingers": 2,
    "sink_width": 18, "sink_length": 1, "sink_fingers": 3,
}
folder = command_line(size)


def dimensions(part):
    return size[f"{part}_width"], size[f"{part}_length"], size[f"{part}_fingers"]


sheet = Sheet("ota", "fully differential folded-cascode OTA")
sheet.pins([("inout", "VDD"), ("inout", "VSS"), ("in", "INP"), ("in", "INN"), ("out", "OUTP"),
            ("out", "OUTN"), ("in", "CMC"), ("in", "VBP"), ("in", "VBPC"), ("in", "VBN"), ("in", "VBNC")])

# ----------------------------------------------------------------------------
# Input pair
# ----------------------------------------------------------------------------
sheet.section("input pair and tail (NMOS pair, because VCMI = 0.45 VDD leaves too little room for a PMOS pair)")
sheet.nmos("M0", "TAIL", "VBN", "VSS", "VSS", *dimensions("tail"), "tail, 50 uA, ten units of the VBN reference")
sheet.nmos("M1", "FN", "INP", "TAIL", "VSS", *dimensions("input"), "input, 25 uA, gm 0.45 mS in weak inversion")
sheet.nmos("M2", "FP", "INN", "TAIL", "VSS", *dimensions("input"), "input, 25 uA, gm 0.45 mS in weak inversion")

# ----------------------------------------------------------------------------
# Folding
# ----------------------------------------------------------------------------
sheet.section("folding sources and PMOS cascodes")
sheet.pmos("M3", "FN", "VBP", "VDD", "VDD", *dimensions("source"), "folding source, 40 uA")
sheet.pmos("M4", "FP", "VBP", "VDD", "VDD", *dimensions("source"), "folding source, 40 uA")
sheet.pmos("M5", "OUTN", "VBPC", "FN", "VDD", *dimensions("pmos_cascode"),
           "cascode, 15 uA, wide for a low saturation voltage")
sheet.pmos("M6", "OUTP", "VBPC", "FP", "VDD", *dimensions("pmos_cascode"),
           "cascode, 15 uA, wide for a low saturation voltage")

# ----------------------------------------------------------------------------
# Output sinks
# ----------------------------------------------------------------------------
sheet.section("NMOS cascodes and sinks (CMC sets the sinks)")
sheet.nmos("M7", "OUTN", "VBNC", "SN", "VSS", *dimensions("nmos_cascode"), "cascode, 15 uA")
sheet.nmos("M8", "OUTP", "VBNC", "SP", "VSS", *dimensions("nmos_cascode"), "cascode, 15 uA")
sheet.nmos("M9", "SN", "CMC", "VSS", "VSS", *dimensions("sink"), "sink, 15 uA, three units of the VBN reference")
sheet.nmos("M10", "SP", "CMC", "VSS", "VSS", *dimensions("sink"), "sink, 15 uA, three units of the VBN reference")

sheet.write(folder)
