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
VDD_tt := 1.2
VDD_ss := 1.08
VDD_ff := 1.32
TEMP_tt := 27
TEMP_ss := -40
TEMP_ff := 85
CAP_tt := typ
CAP_ss := wcs
CAP_ff := bcs

.PHONY: all netlists build typical sim test trim check cpu-report crossings model logic flow
all: build

include mk/logic.mk mk/model.mk mk/flow.mk mk/tcl.mk mk/plot.mk mk/layout.mk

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

build: netlists build/rtl/sequencer.vvp build/model/frames.vvp

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
typical: build
	signoff sim $(CONFIG) typical --corner tt

sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) $(AT)

test: build
	@case "$(STEPS)" in 1) single=1 ;; 3) single=0 ;; *) echo "STEPS is 1 or 3"; exit 2 ;; esac; \
	mkdir -p build/test; rm -f build/test/steps$(STEPS).frames; \
	signoff sim $(CONFIG) test --corner $(CORNER) --samples 0 --at single_step=$$single $(AT); \
	status=$$?; \
	cp build/signoff/linosa.sim.test/spec/test/*/frames.txt build/test/steps$(STEPS).frames || exit 1; \
	cp build/signoff/linosa.sim.test/spec/test/*/cells.spice build/test/cells.spice || exit 1; \
	tclsh tcl/test_report.tcl build/test $(or $(VDD),$(VDD_$(CORNER))) build/test/cells.spice \
	  $(CAP_$(CORNER)) $(or $(TEMP),$(TEMP_$(CORNER))) && exit $$status

trim: build
	signoff sim $(CONFIG) trim --corner tt --samples 0

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------
# Every configuration in signoff/ in turn, the channel last. The drawn cells'
# own configurations must end in SIGNOFF PASS; the channel may end in
# SIGNOFF OPEN while signoff/pending lists what is missing.
CONFIGS := $(filter-out %.limits.toml $(CONFIG),$(wildcard signoff/*.toml)) $(CONFIG)

check: build pex tcl-test logic-test
	@status=0; total=$$(date +%s); cpu_total=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); start=$$(date +%s); \
	  /usr/bin/time -o build/signoff-$$name.cpu -f '%U %S' \
	    signoff run $$config -j $$(nproc) | tee build/signoff-$$name.log; \
	  cpu=$$(awk 'END { if (NF == 2) printf "%.0f", $$1 + $$2 }' build/signoff-$$name.cpu); \
	  [ -n "$$cpu" ] || { echo "make check: no CPU time for $$config"; cpu=0; status=1; }; \
	  cpu_total=$$(( cpu_total + cpu )); \
	  echo "signoff run $$config took $$(( $$(date +%s) - start )) s and $$cpu CPU s"; \
	  verdict=$$(tail -n 1 build/signoff-$$name.log); \
	  case "$$name:$$verdict" in \
	    *:"SIGNOFF PASS"*) ;; \
	    linosa:"SIGNOFF OPEN"*) ;; \
	    *) echo "make check: $$config ended in '$$verdict'"; status=1 ;; \
	  esac; \
	done; \
	echo "sign-off runs together took $$(( $$(date +%s) - total )) s on $$(nproc) cores (budget 1800 s on 8) and $$cpu_total CPU s"; \
	echo "Pending items (signoff/pending):"; cat signoff/pending; \
	$(MAKE) -s cpu-report || exit 1; \
	exit $$status

# CPU seconds of every ngspice run of the last sign-off run: the analysis
# time that ngspice prints after a deck's last analysis (the transient of a
# channel bench), and the command benches' own figures for their transients
# (two in trim, one in model).
cpu-report:
	@logs=$$(ls build/signoff/linosa/spec/*/*/run.log 2>/dev/null); \
	[ -n "$$logs" ] || { echo "cpu-report: no run logs in build/signoff/linosa/spec"; exit 1; }; \
	typical=$$(sed -n 's/^Total analysis time (seconds) = *//p' build/signoff/linosa/spec/typical/tt/run.log 2>/dev/null | tail -n 1); \
	echo "whole-channel transient, typical at tt: $${typical:-not printed} CPU s (budget 120 s)"; \
	echo "CPU seconds of each run (last analysis of a deck, transients of trim and model):"; \
	for log in $$logs; do \
	  seconds=$$(sed -n 's/^Total analysis time (seconds) = *//p' $$log | tail -n 1); \
	  printf '  %-48s %s\n' "$$(dirname $${log#build/signoff/linosa/spec/})" "$${seconds:-not printed}"; \
	done; \
	for log in build/signoff/linosa/spec/trim/*/command.log build/signoff/linosa/spec/model/*/command.log; do \
	  [ -f "$$log" ] || continue; \
	  printf '  %-48s %s\n' "$$(dirname $${log#build/signoff/linosa/spec/})" \
	    "$$(grep -E '^cpu_(trim|corner|channel)_s = ' $$log | tr '\n' ' ')"; \
	done

# ----------------------------------------------------------------------------
# Crossings of the ranges, outside CI
# ----------------------------------------------------------------------------
# Each block's shortest bench at the crossings; the results are recorded in
# doc/notes/crossings.md.
crossings: build
	signoff run crossings/crossings.toml -j $$(nproc) | tee build/crossings.log
