# ----------------------------------------------------------------------------
# noise_terms.gp : noise terms of one output sample at 85 C
# ----------------------------------------------------------------------------
# Called by corners.sh with data, output and design set. Columns 2 to 5 are
# the terms, column 6 their root sum of squares.
limit_af = 300
condition(corner) = corner eq 'tt' ? 'tt, 1.2 V' : \
                    corner eq 'ss' ? 'ss, 1.08 V, cap wcs' : \
                    corner eq 'ff' ? 'ff, 1.32 V, cap bcs' : corner

set terminal pngcairo size 800,500 font 'sans,9' linewidth 1
set output output
set title sprintf("noise bench at 85 C, extracted core (ota, cmfb, osa drawn), estimate from .noise, design %s", design) noenhanced

set style data histograms
set style histogram clustered gap 1.5
set style fill solid 0.85 border lc rgb '#333333'
set boxwidth 0.9
set xtics nomirror
set yrange [0:360]
set ytics 50
set ylabel 'input-referred noise (aF rms)'
set grid ytics lc rgb '#dddddd'
set key top left horizontal maxcols 3 box opaque

plot data using 2:xtic(condition(strcol(1))) lc rgb '#7fa7d9' title 'X reset (kT C_X)', \
     ''   using 3 lc rgb '#9b59b6' title 'C_{OSA} sample without the OTA', \
     ''   using 4 lc rgb '#27ae60' title 'PH2 charge without the OTA', \
     ''   using 5 lc rgb '#e67e22' title 'OTA, CDS of C_{OSA} and PH2', \
     ''   using 6 lc rgb '#1f4e9a' title 'total, root sum of squares', \
     ''   using 0:6:(sprintf('%.1f', $6)) with labels offset 4.1,0.7 notitle, \
     limit_af with lines lc rgb '#c0392b' dt 2 lw 1.5 title 'specification, 300 aF'
