# ----------------------------------------------------------------------------
# layout_size.py : width, height and area of drawn cells from their GDS
# ----------------------------------------------------------------------------
# Usage: $PYTHON_EXE tools/layout_size.py build/extracted/ota.gds ...
# Prints one line per cell and fails on a GDS without exactly one top cell.
import os
import sys

import klayout.db as db

status = 0
for path in sys.argv[1:]:
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        print(f"{path}: {error}")
        status = 1
        continue
    tops = layout.top_cells()
    if len(tops) != 1:
        print(f"{path}: {len(tops)} top cells, expected one")
        status = 1
        continue
    box = tops[0].dbbox()
    name = os.path.splitext(os.path.basename(path))[0]
    print(f"{name}: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")
if len(sys.argv) < 2:
    print("layout_size.py: no GDS given")
    status = 1
sys.exit(status)
