# startup.gp - the datasheet's start-up curves: the core current against time from the supply
# passing 1.08 V, on a 1 us and a 1 ms ramp, from the tables that scripts/curves.tcl startup
# writes (dir/startup_CORNER_RAMP.tab: time in us, the current in uA and over the started
# copy's final current).
#   gnuplot -e "dir='build/curves/tab'; png='doc/curve_startup.png'; run='...'" scripts/plots/startup.gp
set terminal pngcairo size 640,400 font "sans,9" noenhanced
set output png
corners = "tt slow_cold fast_hot"
colour(i) = word("#000000 #0050b0 #c03000", i)
f(i, r) = sprintf("%s/startup_%s_%s.tab", dir, word(corners, i), r)
set multiplot layout 1,2 title sprintf("Core current from the supply passing 1.08 V\n%s", run)
set grid
set ylabel "core current / final"
set yrange [0:1.2]
set key right bottom
set arrow 1 from graph 0, first 0.95 to graph 1, first 0.95 nohead dt 3 lc rgb "#808080"
set arrow 2 from graph 0, first 1.05 to graph 1, first 1.05 nohead dt 3 lc rgb "#808080"
set xlabel "time (us), 1 us ramp"
set xrange [-1:8]
plot for [i=1:3] f(i, "1us") using 1:3 with lines lw 1.5 lc rgb colour(i) title word(corners, i)
set xlabel "time (us), 1 ms ramp"
set xrange [-1000:20]
unset ylabel
plot for [i=1:3] f(i, "1ms") using 1:3 with lines lw 1.5 lc rgb colour(i) title word(corners, i)
unset multiplot
