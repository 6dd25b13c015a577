# Plots

`make plots` writes every plot of this folder except model_sweep.png, from
fresh bench runs and the layouts that `make pex` draws and extracts. It needs
gnuplot and KLayout's Python module ($PYTHON_EXE), which CI does not install,
and takes about 25 minutes on two cores. typical.png, gain_steps.png and the
three layout plots were made by `make plots` on commit 05cadd3, whose
circuits and layouts are those of commit 354f330. gain_corners.png and
noise_terms.png were made again by tools/plot/corners.sh, the second half of
`make plots`, on commit 36eb113, whose circuits and benches are those of the
sign-off run of commit 354f330, after the noise bench took the drawn
sensing units and C_IC into C_X. Each plot title names the commit of its
run. The
channel benches simulate the extracted core (ota, cmfb and osa from their
layouts, bias and caparray from their schematics).

The table below lists every plot with its generator in tools/plot, the run
that feeds it and the netlist it comes from.

| plot | generator | run | netlist |
|---|---|---|---|
| typical.png | typical.sh, steps.tcl, typical.gp | `signoff sim signoff/linosa.toml typical --corner tt --out build/plots/typical`, and a copy of its deck that writes the waveforms | extracted core |
| gain_steps.png | typical.sh, steps.tcl, gain_steps.gp | the same run as typical.png | extracted core |
| gain_corners.png | corners.sh, corners.tcl, gain_corners.gp | `signoff sim signoff/linosa.toml gain --corner C --samples 0 -j 1 --out build/plots/gain_C` for C = tt, ss, ff | extracted core |
| noise_terms.png | corners.sh, corners.tcl, noise_terms.gp | `signoff sim signoff/linosa.toml noise --corner C --samples 0 -j 1 --out build/plots/noise_C` for C = tt, ss, ff, all at 85 C | extracted core |
| ota_layout.png, cmfb_layout.png, osa_layout.png | layout_png.py | the GDS that `signoff extract signoff/CELL.toml CELL` writes in `make pex` | drawn layout |
| model_sweep.png | model_sweep.gp | `make model-plot MODEL_SWEEP=FILE MODEL_RUN=NAME` on the sweep file of the model bench | model |

The plot typical.png shows OUTP and OUTN over the whole typical run with its
+1 g, 0 g and -1 g frames, and below them the error of OUTP - OUTN during
PH1N and PH2 of the three steps of the +1 g frame. The plot gain_steps.png
gives OUTP - OUTN at the end of each PH2 of that frame against the ideal
2·VDD·ΔC/C_F, with C_F taken from the extracted osa at tt (units and the
wiring between F and X).

The plot gain_corners.png gives the gain error of row gain_error at tt, ss
and ff against the specification's ±0.5% and the stretch goal of ±0.1%. The
gain bench also runs the project's review cases at each corner in the same
command, which the plot leaves out. The plot noise_terms.png gives the noise
terms that the noise bench prints at 85 C and their root sum of squares
against 300 aF. The terms are an estimate from .noise of the calibrate and
transfer configurations.

The plot model_sweep.png shows OUTP - OUTN of the real-number model over
21 points from -1 g to +1 g at tt, with the ideal 2·VDD·ΔC/C_F, and below
them the deviation from the least-squares line in % of full scale, where full
scale is the span of the ideal output over the sweep, as the model bench
takes it for row nonlinearity. It comes from the model, with its parameters
from block runs on the extracted core, and is drawn by `make model-plot`
(tools/plot/model_sweep.gp) from the sweep file sweep.txt of
`signoff sim signoff/linosa.toml model --corner tt` on commit 0f0d631, whose
model figures equal those of the sign-off run of commit 354f330. The
generator reads a text file whose first line is `# accel_g dc_ff vod_v
ideal_v`, followed by at least 21 rows of four numbers (acceleration in g,
sensor ΔC in fF, OUTP - OUTN of the model in V, and the ideal in V), and
stops on a wrong header, a row that is not four numbers or fewer than 21
rows. tests/cases/model_sweep_synthetic.txt is a synthetic input for it,
whose peak deviation is 0.0201% of full scale at -1 g.
