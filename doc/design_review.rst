LINOSA design review
====================

1 Findings
----------

The plan of LINOSA was reviewed before any circuit existed, and a second
review of the plan followed. Each finding below was worked out by hand from a
concrete case, and each is covered in this repository by a row, a test or a
run. The table gives the failing case, its severity, the fix, what covers it
and its result so far. Figures come from the schematic (transistor netlists
from xschem, with estimated wire loads), not from a layout, and each names the
run that made it.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 20 20 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result so far
R1_ROW
R2_ROW
R3_ROW
R4_ROW
R5_ROW
R6_ROW
R7_ROW
R8_ROW
R9_ROW
C1_ROW

2 Runs named above
------------------

The runs were made on the design machine with the commands below, from a clean
build (``make build``). ``signoff sim`` prints the figures of one bench and
is not a sign-off. The sign-off run is ``signoff run signoff/linosa.toml``,
which ``make check`` starts.

RUNS_TABLE
