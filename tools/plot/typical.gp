# ----------------------------------------------------------------------------
# typical.gp : channel outputs and OSA steps of the typical run
# ----------------------------------------------------------------------------
# Called by typical.sh with waves, steps, output and design set.
load steps.'.gp'

half    = 0.6
ph1n(c) = column(5) > half ? c : NaN
ph2(c)  = column(6) > half ? c : NaN
error_mv = '(($2 - $3) - ideal_v) * 1e3'

set terminal pngcairo size 800,560 font 'sans,9' linewidth 1
set output output
set multiplot title sprintf("typical bench at tt (1.2 V, 27 C), extracted core (ota, cmfb, osa drawn), design %s: +1 g, 0 g and -1 g frames", design) noenhanced

# ----------------------------------------------------------------------------
# Outputs over the run
# ----------------------------------------------------------------------------
set lmargin at screen 0.09
set rmargin at screen 0.97
set tmargin at screen 0.92
set bmargin at screen 0.58
set xlabel 'time (us)' offset 0,0.5
set ylabel 'output (V)'
set xrange [0:*]
set autoscale xfix
set yrange [0:1.2]
set ytics 0.2
set grid lc rgb '#dddddd'
set key bottom right horizontal
# Frames before the +1 g frame settle the common mode and get no label
do for [k = 0:frame_count - 1] {
    t = value(sprintf('valid_us_%d', k))
    g = value(sprintf('g_%d', k))
    if (t > frame_end_us - 0.01) {
        set arrow from t, graph 0 to t, graph 1 nohead lc rgb '#999999' dt 2
        set label (g == 0 ? '0 g' : sprintf('%+d g', g)) at t - 2.0, graph 0.93 center
    }
}
plot waves using ($1 * 1e6):2 with lines lc rgb '#1f4e9a' title 'OUTP', \
     waves using ($1 * 1e6):3 with lines lc rgb '#c0392b' title 'OUTN', \
     NaN with lines lc rgb '#999999' dt 2 title 'output sample (end of VALID)'

# ----------------------------------------------------------------------------
# OSA steps of the +1 g frame
# ----------------------------------------------------------------------------
unset arrow
unset label
set tmargin at screen 0.46
set bmargin at screen 0.08
set title sprintf('+1 g frame, OUTP - OUTN minus the ideal %.4f V (C_F %.1f fF), during PH1N and PH2 of steps 0, 1, 2', \
                  ideal_v, cf_ff) offset 0,-0.6
unset autoscale x
set xrange [frame_start_us + 0.25:frame_end_us + 0.05]
set yrange [*:*]
stats steps.'.dat' using (($3 - ideal_v) * 1e3) nooutput
set yrange [floor(1.2 * STATS_min - 2):(STATS_max > 2 ? ceil(1.2 * STATS_max + 2) : 5)]
set ytics autofreq
set ylabel 'vod error (mV)'
set key at graph 0.02, graph 0.58 left top vertical Left reverse
tclk_us = 0.0625
do for [step = 0:2] {
    set label sprintf('step %d', step) at frame_start_us + (16 + 20 * step) * tclk_us, graph 0.93 center
}
plot waves using ($1 * 1e6):(ph1n(@error_mv)) with lines lw 1.5 lc rgb '#8e44ad' title 'PH1N (held output)', \
     waves using ($1 * 1e6):(ph2(@error_mv))  with lines lw 1.5 lc rgb '#27ae60' title 'PH2 (transfer)', \
     steps.'.dat' using 2:(($3 - ideal_v) * 1e3) with points pt 7 ps 0.8 lc rgb 'black' title 'end of PH2', \
     steps.'.dat' using 2:(($3 - ideal_v) * 1e3):(sprintf('%+.2f %%', $4)) with labels offset 0,1.0 notitle, \
     0 with lines lc rgb '#555555' dt 2 notitle

unset multiplot
