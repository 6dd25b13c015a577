# ----------------------------------------------------------------------------
# model_sweep.gp : model output against acceleration, and its nonlinearity
# ----------------------------------------------------------------------------
# Called with data, output and run set (mk/plot.mk, target model-plot).
header_wanted = '# accel_g dc_ff vod_v ideal_v'
minimum_rows  = 21
goal_pct      = 0.2

# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------
if (!exists('data') || !exists('output') || !exists('run')) {
    exit error 'model_sweep.gp: set data, output and run with -e'
}
header = system(sprintf("head -n 1 '%s' 2>/dev/null", data))
if (header ne header_wanted) {
    exit error sprintf("model_sweep.gp: %s does not start with '%s'", data, header_wanted)
}

# Every data row must hold exactly four numbers. Rows that gnuplot would
# skip on its own (a missing column, a word) are counted as invalid here.
row_ok(dummy) = valid(1) && valid(2) && valid(3) && valid(4) && !valid(5)
stats data using 0:(row_ok(0) ? 1 : NaN) nooutput
if (STATS_invalid > 0) {
    exit error sprintf('model_sweep.gp: %s has %d rows that are not four numbers', data, STATS_invalid)
}
if (STATS_records < minimum_rows) {
    exit error sprintf('model_sweep.gp: %s has %d rows, at least %d are needed', data, STATS_records, minimum_rows)
}

# ----------------------------------------------------------------------------
# Straight line and full scale
# ----------------------------------------------------------------------------
# Least-squares line of vod against acceleration. Full scale is the span of
# the ideal output over the sweep, as the model bench takes it for inl_pct.
stats data using 4 nooutput
full_scale = STATS_max - STATS_min
stats data using 1:3 nooutput
slope     = STATS_slope
intercept = STATS_intercept
g_low     = STATS_min_x
g_high    = STATS_max_x
line(g)   = slope * g + intercept
deviation_pct(g, vod) = 100.0 * (vod - line(g)) / full_scale

stats data using (deviation_pct($1, $3)) nooutput
peak_pct = abs(STATS_min) > abs(STATS_max) ? abs(STATS_min) : abs(STATS_max)
print sprintf('model_sweep.gp: %d rows, slope %.6f V/g, full scale %.5f V, peak deviation %.4f %% of full scale', \
              STATS_records, slope, full_scale, peak_pct)

# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------
set terminal pngcairo size 800,500 font 'sans,9' linewidth 1
set output output
set multiplot title sprintf('real-number model: %s', run) noenhanced

set lmargin at screen 0.10
set rmargin at screen 0.97
set grid lc rgb '#dddddd'
set xrange [g_low:g_high]
set offsets graph 0.02, graph 0.02, 0, 0

# Output and the ideal
set tmargin at screen 0.90
set bmargin at screen 0.50
set format x ''
set ylabel 'OUTP - OUTN (V)'
set key top left Left reverse
plot data using 1:4 with lines lw 3 lc rgb '#bbbbbb' title 'ideal, 2 VDD dC / C_F' noenhanced, \
     data using 1:3 with linespoints pt 7 ps 0.6 lc rgb '#1f4e9a' title 'model'

# Deviation from the straight line
set tmargin at screen 0.44
set bmargin at screen 0.10
set format x '%g'
set xlabel 'acceleration (g)' offset 0,0.5
set ylabel 'deviation (% of full scale)'
set title sprintf('deviation of the model from its least-squares line, peak %.4f %% of %.4f V', \
                  peak_pct, full_scale) offset 0,-0.6
set key bottom right horizontal
set offsets graph 0.02, graph 0.02, graph 0.08, graph 0.08
plot data using 1:(deviation_pct($1, $3)) with linespoints pt 7 ps 0.6 lc rgb '#c0392b' title 'model', \
     goal_pct with lines lc rgb '#555555' dt 2 title sprintf('stretch goal, %.1f %%', goal_pct), \
     -goal_pct with lines lc rgb '#555555' dt 2 notitle

unset multiplot
