# ----------------------------------------------------------------------------
# logic.mk : sequencer builds and its Icarus testbench
# ----------------------------------------------------------------------------
IVERILOG  ?= iverilog
VVP       ?= vvp
RTL_DIR   := build/rtl
RTL_SRC   := rtl/sequencer.sv
COSIM_SRC := rtl/sequencer_cosim.sv
TB_SRC    := tb/tb_sequencer.sv
TB_MODEL  := model/linosa_model.sv
TB_LOG    := $(RTL_DIR)/tb_sequencer.log

# ----------------------------------------------------------------------------
# Builds
# ----------------------------------------------------------------------------
$(RTL_DIR)/sequencer.vvp: $(COSIM_SRC) $(RTL_SRC)
	@mkdir -p $(RTL_DIR)
	$(IVERILOG) -g2012 -o $@ $(COSIM_SRC) $(RTL_SRC)

$(RTL_DIR)/tb_sequencer.vvp: $(TB_SRC) $(TB_MODEL) $(RTL_SRC)
	@mkdir -p $(RTL_DIR)
	$(IVERILOG) -g2012 -o $@ $(TB_SRC) $(TB_MODEL) $(RTL_SRC)

# ----------------------------------------------------------------------------
# Testbench runs
# ----------------------------------------------------------------------------
# Runs the testbench into TB_LOG and fails unless both figure lines are there.
define run_sequencer_tb
	@$(VVP) -n $(RTL_DIR)/tb_sequencer.vvp >$(TB_LOG) 2>&1 \
	  || { cat $(TB_LOG); echo "sequencer testbench did not run"; exit 1; }
	@for figure in failures unknown_outputs; do \
	  grep -Eq "^$$figure = [0-9]+$$" $(TB_LOG) \
	    || { cat $(TB_LOG); echo "sequencer testbench printed no $$figure"; exit 1; }; \
	done
endef

logic-bench: $(RTL_DIR)/tb_sequencer.vvp
	$(run_sequencer_tb)
	@grep -E '^(failures|unknown_outputs) = [0-9]+$$' $(TB_LOG)

logic-test: $(RTL_DIR)/tb_sequencer.vvp
	$(run_sequencer_tb)
	@grep -E '^(mismatch|timeout)' $(TB_LOG) || true
	@grep -E '^(failures|unknown_outputs) = [0-9]+$$' $(TB_LOG)
	@! grep -Eq '^(failures|unknown_outputs) = [0-9]*[1-9][0-9]*$$' $(TB_LOG)

.PHONY: logic-bench logic-test
