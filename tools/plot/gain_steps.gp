# ----------------------------------------------------------------------------
# gain_steps.gp : output of each OSA step against the ideal
# ----------------------------------------------------------------------------
# Called by typical.sh with steps, output and design set.
load steps.'.gp'
data = steps.'.dat'

set terminal pngcairo size 800,420 font 'sans,9' linewidth 1
set output output
set multiplot layout 1,2 title sprintf("typical bench at tt (1.2 V, 27 C), extracted core, design %s: +1 g frame (+55 fF), output at the end of each PH2", design) noenhanced

set xrange [-0.4:2.6]
set xtics ('step 0' 0, 'step 1' 1, 'step 2' 2)
set grid lc rgb '#dddddd'
set key right center

# ----------------------------------------------------------------------------
# Output against the ideal
# ----------------------------------------------------------------------------
set title 'output against the ideal 2 VDD dC / C_F' noenhanced
set ylabel 'OUTP - OUTN (V)'
set yrange [*:*]
set offsets 0, 0, graph 0.1, graph 0.1
plot ideal_v with lines lc rgb '#555555' dt 2 title sprintf('ideal, %.4f V (C_F %.1f fF)', ideal_v, cf_ff) noenhanced, \
     data using 1:3 with linespoints pt 7 ps 1 lc rgb '#1f4e9a' title 'channel', \
     data using 1:3:(sprintf('%.4f V', $3)) with labels left offset 1.2,-0.6 notitle

# ----------------------------------------------------------------------------
# Error on a log scale
# ----------------------------------------------------------------------------
set title 'error of the output'
set ylabel '|error| (%)'
set logscale y
set yrange [*:*]
set offsets 0, 0, 0, 0
set key top right
plot data using 1:(abs($4)) with linespoints pt 7 ps 1 lc rgb '#c0392b' title '|vod - ideal| / ideal', \
     data using 1:(abs($4)):(sprintf('%+.2f %%', $4)) with labels left offset 1.2,0.6 notitle, \
     0.5 with lines lc rgb '#555555' dt 2 title 'specification, 0.5 %'

unset multiplot
