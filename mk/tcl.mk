# ----------------------------------------------------------------------------
# tcl.mk : tcltest cases of the measurement package
# ----------------------------------------------------------------------------
TCLSH   ?= tclsh
TCL_DIR := build/tcl

tcl-test: $(MODEL_DIR)/frames.vvp
	@mkdir -p $(TCL_DIR)
	@$(TCLSH) tests/tcl/all.tcl -tmpdir $(TCL_DIR) >$(TCL_DIR)/tcltest.log 2>&1; \
	status=$$?; cat $(TCL_DIR)/tcltest.log; exit $$status

.PHONY: tcl-test
