# ----------------------------------------------------------------------------
# gain_corners.gp : gain error at tt, ss and ff
# ----------------------------------------------------------------------------
# Called by corners.sh with data, output and design set.
limit_pct = 0.5
goal_pct  = 0.1

set terminal pngcairo size 800,500 font 'sans,9' linewidth 1
set output output
set title sprintf("gain bench, extracted core (ota, cmfb, osa drawn), signoff sim at each corner, design %s", design) noenhanced

set xrange [-0.5:2.5]
set xtics ('tt, 1.2 V, 27 C' 0, 'ss, 1.08 V, -40 C, cap wcs' 1, 'ff, 1.32 V, 85 C, cap bcs' 2)
set yrange [-0.6:0.6]
set ytics 0.1
set ylabel 'gain error (%)'
set grid ytics lc rgb '#dddddd'
set key at graph 0.5, graph 0.28 center box opaque

plot limit_pct  with lines lc rgb '#c0392b' dt 2 title 'specification, within 0.5 %', \
     -limit_pct with lines lc rgb '#c0392b' dt 2 notitle, \
     goal_pct   with lines lc rgb '#e67e22' dt 3 title 'stretch goal, within 0.1 %', \
     -goal_pct  with lines lc rgb '#e67e22' dt 3 notitle, \
     0 with lines lc rgb '#555555' notitle, \
     data using 1:3 with points pt 7 ps 1.4 lc rgb '#1f4e9a' title 'gain error, +55 fF and -55 fF, three steps', \
     data using 1:3:(sprintf('%+.3f %%', $3)) with labels offset 0,-1.3 notitle
