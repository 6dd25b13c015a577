# ----------------------------------------------------------------------------
# plot.mk : README plots from the typical bench
# ----------------------------------------------------------------------------
PLOT_TOOL := tools/plot

# Runs the typical bench twice (signoff, then its copy with waveforms), about
# five minutes of one core. Needs gnuplot, which CI does not install.
plots: build
	$(PLOT_TOOL)/typical.sh

.PHONY: plots
