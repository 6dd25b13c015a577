# Plots

Both plots come from the schematic at tt (1.2 V, 27 C) and are written by `make plots`, which runs tools/plot/typical.sh on the run `signoff sim signoff/linosa.toml typical --corner tt --out build/plots/typical` and on a copy of its deck that writes out the waveforms, and draws them with gnuplot (tools/plot/typical.gp and tools/plot/gain_steps.gp). The plot typical.png shows OUTP and OUTN over the whole run with its +1 g, 0 g and -1 g frames, and below them the error of OUTP - OUTN through PH1N and PH2 of the three steps of the +1 g frame. The plot gain_steps.png gives OUTP - OUTN at the end of each PH2 of that frame against the ideal 2·VDD·ΔC/C_F, with C_F from the drawn units at the typical capacitor corner.

The layout plots ota_layout.png, cmfb_layout.png and osa_layout.png show the drawn cells as Magic writes them. Each is written by tools/plot/layout_png.py from the GDS that `signoff extract signoff/CELL.toml CELL` leaves in build/extracted (run `make pex` first), for example `$PYTHON_EXE tools/plot/layout_png.py build/extracted/ota.gds doc/plots/ota_layout.png`.
