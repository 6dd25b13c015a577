# ----------------------------------------------------------------------------
# layout.mk : drawn cells from their Magic scripts, and their extraction
# ----------------------------------------------------------------------------
MAGIC        ?= magic
MAGIC_RC     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_DIR   := build/layout
LAYOUT_CELLS ?= $(basename $(notdir $(wildcard layout/*.tcl)))
LAYOUT_VIEWS := $(LAYOUT_CELLS:%=$(LAYOUT_DIR)/%.mag)
PYTHON       ?= $(or $(PYTHON_EXE),python3)

# Each script draws its cell in the current folder and writes every cell it
# made with `writeall force`; Magic runs in the layout folder so the
# generated device cells land beside the top cell.
# The old view goes first, because `load` would open it and the script would
# draw over it.
$(LAYOUT_DIR)/%.mag: layout/%.tcl
	@mkdir -p $(LAYOUT_DIR)
	@rm -f $@
	cd $(LAYOUT_DIR) && MAGTYPE=mag $(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) \
	  $(CURDIR)/$< >$*.log 2>&1 </dev/null \
	  || { cat $*.log; echo "layout of $* failed"; exit 1; }
	@test -f $@ || { cat $(LAYOUT_DIR)/$*.log; echo "layout of $* wrote no $@"; exit 1; }

layout: $(LAYOUT_VIEWS)

# Extracted netlists in build/extracted, through the match of each cell's
# own configuration, and the same with each transistor's fingers merged for
# the channel's transients. Ends with the size of each cell.
pex: layout netlists
	@for cell in $(LAYOUT_CELLS); do \
	  signoff extract signoff/$$cell.toml $$cell || exit 1; \
	  tclsh tcl/merge_parallel.tcl build/extracted/$$cell.spice build/extracted/$$cell.merged.spice || exit 1; \
	done
	@$(PYTHON) tools/layout_size.py $(LAYOUT_CELLS:%=build/extracted/%.gds)

.PHONY: layout pex
