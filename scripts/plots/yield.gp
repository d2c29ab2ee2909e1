# Calibration yield on the model: histogram of the worst output's error after calibration, 1000
# draws a corner over mismatch and temperature (-40..85 C). Data: build/yield/CORNER/hist.dat
# (make yield); the limit (4 %) and the stretch (3 %) as vertical lines.
#   gnuplot -e "dir='build/yield'; png='doc/curve_yield.png'; run='...'" scripts/plots/yield.gp
set terminal pngcairo size 640,400 font ",10" noenhanced
set output png
set xlabel "worst output error after calibration (%)"
set title sprintf("Calibration yield on the model, 1000 draws a corner\n%s", run)
set ylabel "draws per 0.25 % bin"
set xrange [0:4.5]
set yrange [0:*]
set grid
set key top center
set style fill transparent solid 0.35 noborder
set arrow 1 from 4,graph 0 to 4,graph 1 nohead lw 2 lc rgb "black"
set arrow 2 from 3,graph 0 to 3,graph 1 nohead dt 2 lc rgb "black"
set label 1 "limit 4 %" at 4.05,graph 0.6
set label 2 "3 %" at 3.05,graph 0.6
plot \
  dir.'/tt/hist.dat'        using ($1+0.125):2 with boxes lc rgb "#1f77b4" title "tt", \
  dir.'/slow_cold/hist.dat' using ($1+0.125):2 with boxes lc rgb "#2ca02c" title "slow_cold", \
  dir.'/fast_hot/hist.dat'  using ($1+0.125):2 with boxes lc rgb "#d62728" title "fast_hot"
