# drift.gp - the datasheet's curve of the output against temperature at the held code, from the
# tables that scripts/curves.tcl drift writes, one a corner (dir/drift_CORNER.tab: temperature,
# isrc0 and isnk0 in uA, their changes from 27 C in %, the T/R(T) line through the 27 C value in
# uA, the rhigh unit in kOhm). Each corner's code is the one its trim search found at the
# corner's own temperature (tt 27 C, slow_cold -40 C, fast_hot 85 C), marked by a square.
#   gnuplot -e "dir='build/curves/tab'; png='doc/curve_drift.png'; run='...'" scripts/plots/drift.gp
set terminal pngcairo size 640,400 font "sans,9" noenhanced
set output png
corners = "tt slow_cold fast_hot"
colour(i) = word("#000000 #0050b0 #c03000", i)
f(i) = sprintf("%s/drift_%s.tab", dir, word(corners, i))
set xlabel "temperature (C)"
set ylabel "isrc0 (uA)"
set title sprintf("Output against temperature at the held code\n%s", run)
set xrange [-40:85]
set xtics 20
set grid
set key left top
tcal = "27 -40 85"
plot for [i=1:3] f(i) using 1:2 with linespoints pt 7 ps 0.6 lc rgb colour(i) \
        title sprintf("%s, calibrated at %s C (square)", word(corners, i), word(tcal, i)), \
     for [i=1:3] f(i) using 1:(abs($1 - word(tcal, i)) < 0.5 ? $2 : NaN) with points pt 4 ps 2 \
        lc rgb colour(i) notitle, \
     for [i=1:3] f(i) using 1:6 with lines dt 2 lc rgb colour(i) \
        title (i == 1 ? "dashed: I(27 C) (T/T27) (R27/R(T)), T in K" : "")
