# ----------------------------------------------------------------------------
# plot.mk : plots of doc/plots from bench runs
# ----------------------------------------------------------------------------
PLOT_TOOL   := tools/plot
MODEL_SWEEP ?= build/model/sweep.txt
MODEL_RUN   ?= $(MODEL_SWEEP)

# Needs gnuplot and KLayout's Python module, which CI does not install. The
# typical bench runs twice (signoff, then its copy with waveforms), about
# five minutes of one core. The gain bench at three corners runs 15
# whole-channel transients and the noise bench three operating points, on
# two cores for about 20 minutes.
plots: build pex
	$(PLOT_TOOL)/typical.sh
	$(PLOT_TOOL)/corners.sh
	@test -n "$(PYTHON_EXE)" || { echo "plots: PYTHON_EXE is not set"; exit 1; }
	for cell in $(LAYOUT_CELLS); do \
	  $(PYTHON_EXE) $(PLOT_TOOL)/layout_png.py build/extracted/$$cell.gds doc/plots/$${cell}_layout.png || exit 1; \
	done

# Output of the real-number model against acceleration, from the sweep file
# that the model bench writes (MODEL_SWEEP) and the name of its run
# (MODEL_RUN, printed in the title).
model-plot:
	@command -v gnuplot >/dev/null || { echo "model-plot: gnuplot not found"; exit 1; }
	@test -f $(MODEL_SWEEP) || { echo "model-plot: no sweep file $(MODEL_SWEEP)"; exit 1; }
	gnuplot -e "data='$(MODEL_SWEEP)'; output='doc/plots/model_sweep.png'; run='$(MODEL_RUN)'" \
	  $(PLOT_TOOL)/model_sweep.gp

.PHONY: plots model-plot
