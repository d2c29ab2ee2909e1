# Output (isnk0) against the trim code at three corners: the model fitted at each corner (lines),
# the transistors at codes 0 and 31 and at their calibrated code (points), and the calibration
# target VREF / (2 R_cal) (dashed). Data: build/yield/CORNER/curve.dat (make yield).
#   gnuplot -e "dir='build/yield'; png='doc/curve_code.png'; run='...'" scripts/plots/code.gp
set terminal pngcairo size 640,400 font ",10" noenhanced
set output png
set datafile missing "-"
set xlabel "trim code"
set title sprintf("Output against the trim code\n%s", run)
set ylabel "isnk0 (uA)"
set xrange [-0.5:31.5]
set xtics 0,4,31
set grid
set key top right
plot \
  dir.'/tt/curve.dat'        using 1:2 with lines lw 2 lc rgb "#1f77b4" title "tt, model", \
  dir.'/tt/curve.dat'        using 1:3 with points pt 7 ps 1.2 lc rgb "#1f77b4" title "tt, transistors", \
  dir.'/tt/curve.dat'        using 1:4 with lines dt 2 lc rgb "#1f77b4" notitle, \
  dir.'/slow_cold/curve.dat' using 1:2 with lines lw 2 lc rgb "#2ca02c" title "slow_cold, model", \
  dir.'/slow_cold/curve.dat' using 1:3 with points pt 5 ps 1.2 lc rgb "#2ca02c" title "slow_cold, transistors", \
  dir.'/slow_cold/curve.dat' using 1:4 with lines dt 2 lc rgb "#2ca02c" notitle, \
  dir.'/fast_hot/curve.dat'  using 1:2 with lines lw 2 lc rgb "#d62728" title "fast_hot, model", \
  dir.'/fast_hot/curve.dat'  using 1:3 with points pt 9 ps 1.4 lc rgb "#d62728" title "fast_hot, transistors", \
  dir.'/fast_hot/curve.dat'  using 1:4 with lines dt 2 lc rgb "#d62728" notitle
