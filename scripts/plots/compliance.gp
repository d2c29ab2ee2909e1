# compliance.gp - the datasheet's curve of a sink's current against its voltage, from the tables
# that scripts/curves.tcl compliance writes, one a corner (dir/compliance_CORNER.tab: the sink
# voltage, four sinks in uA, their changes from the 0.6 V value in %). Sink 0 is drawn; the
# other three lie within 0.002 % of it in the runs behind the datasheet (no mismatch there).
#   gnuplot -e "dir='build/curves/tab'; png='doc/curve_compliance.png'; run='...'" scripts/plots/compliance.gp
set terminal pngcairo size 640,400 font "sans,9" noenhanced
set output png
corners = "tt slow_cold fast_hot"
colour(i) = word("#000000 #0050b0 #c03000", i)
f(i) = sprintf("%s/compliance_%s.tab", dir, word(corners, i))
do for [i=1:3] {
    stats f(i) using (abs($1 - 0.6) < 0.002 ? $2 : NaN) nooutput
    eval sprintf("k%d = STATS_mean", i)
}
k(i) = i == 1 ? k1 : i == 2 ? k2 : k3
set xlabel "sink voltage (V)"
set ylabel "change from the 0.6 V value (%)"
set title sprintf("Sink current against its voltage at the held code\n%s", run)
set xrange [0.35:0.8]
set grid
set key right bottom
plot for [i=1:3] f(i) using 1:6 with lines lw 1.5 lc rgb colour(i) \
        title sprintf("%s: isnk0, %.3f uA at 0.6 V", word(corners, i), k(i))
