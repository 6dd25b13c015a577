# ----------------------------------------------------------------------------
# Makefile : netlists, benches and checks of the LINOSA channel
# ----------------------------------------------------------------------------
SHELL    := /bin/bash
CONFIG   := signoff/linosa.toml
CELLS    := bias ota cmfb osa caparray
NETLISTS := $(CELLS:%=build/netlist/%.spice)
export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2

BENCH  ?= typical
CORNER ?= tt
STEPS  ?= 3
AT     := $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))

.PHONY: all netlists build typical sim test trim check layout pex model logic flow
all: build

include mk/logic.mk mk/tcl.mk mk/schematic.mk

# ----------------------------------------------------------------------------
# Netlists from the schematics
# ----------------------------------------------------------------------------
# xschem comments out the top cell's .subckt and .ends, so they are restored
# here and the files serve ngspice as they are.
build/netlist/%.spice: cells/%.sch xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile xschemrc -n -s -q -x --tcl 'set undo_type memory' -o build/netlist $< >build/netlist/$*.log 2>&1
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

netlists: $(NETLISTS)

build: netlists build/rtl/sequencer.vvp

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
typical: build
	signoff sim $(CONFIG) typical --corner tt

sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) $(AT)

test: build
	@case "$(STEPS)" in 1) single=1 ;; 3) single=0 ;; *) echo "STEPS is 1 or 3"; exit 2 ;; esac; \
	mkdir -p build/test; \
	signoff sim $(CONFIG) test --corner $(CORNER) --samples 0 --at single_step=$$single $(AT) | tee build/test/steps$(STEPS).log; \
	status=$${PIPESTATUS[0]}; \
	tclsh tcl/test_report.tcl build/test; \
	exit $$status

trim: build
	signoff sim $(CONFIG) trim --corner tt --samples 0

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------
check: build schematic-check tcl-test logic-test
	@start=$$(date +%s); \
	signoff run $(CONFIG) -j $$(nproc) | tee build/signoff.log; \
	echo "signoff run took $$(( $$(date +%s) - start )) s"; \
	echo "Pending items (signoff/pending):"; cat signoff/pending; \
	tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)$$'

# ----------------------------------------------------------------------------
# Parts not built yet
# ----------------------------------------------------------------------------
layout pex model logic flow:
	@echo "make $@: this part of LINOSA is not built yet (listed in signoff/pending)"; exit 1
