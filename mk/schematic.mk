# ----------------------------------------------------------------------------
# schematic.mk : leaf-cell schematics from their generator scripts
# ----------------------------------------------------------------------------
PYTHON3          ?= python3
SCHEMATIC_TOOL   := tools/schematic
SCHEMATIC_DIR    := build/schematic
SCHEMATIC_CELLS   = $(CELLS)

# Bytecode would land in tools/schematic, inside the source tree.
SCHEMATIC_PYTHON := PYTHONDONTWRITEBYTECODE=1 $(PYTHON3)

schematics:
	@test -n "$(SCHEMATIC_CELLS)" || { echo "CELLS names no cell"; exit 1; }
	@for cell in $(SCHEMATIC_CELLS); do \
	  $(SCHEMATIC_PYTHON) $(SCHEMATIC_TOOL)/$$cell.py cells || exit 1; \
	  echo "cells/$$cell.sch written by $(SCHEMATIC_TOOL)/$$cell.py"; \
	done

schematic-check:
	@test -n "$(SCHEMATIC_CELLS)" || { echo "CELLS names no cell"; exit 1; }
	@mkdir -p $(SCHEMATIC_DIR)
	@status=0; \
	for cell in $(SCHEMATIC_CELLS); do \
	  $(SCHEMATIC_PYTHON) $(SCHEMATIC_TOOL)/$$cell.py $(SCHEMATIC_DIR) \
	    || { echo "$(SCHEMATIC_TOOL)/$$cell.py did not run"; exit 1; }; \
	  if cmp -s $(SCHEMATIC_DIR)/$$cell.sch cells/$$cell.sch; then \
	    echo "cells/$$cell.sch matches $(SCHEMATIC_TOOL)/$$cell.py"; \
	  else \
	    echo "cells/$$cell.sch differs from $(SCHEMATIC_TOOL)/$$cell.py (see $(SCHEMATIC_DIR)/$$cell.sch)"; \
	    status=1; \
	  fi; \
	done; \
	exit $$status

.PHONY: schematics schematic-check
