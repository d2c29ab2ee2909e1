# supply.gp - the datasheet's curve of the outputs against the supply at the held code, from the
# tables that scripts/curves.tcl supply writes, one a corner (dir/supply_CORNER.tab: vdd, six
# currents in uA, six changes in % of the 1.08 V value).
#   gnuplot -e "dir='build/curves/tab'; png='doc/curve_supply.png'; run='...'" scripts/plots/supply.gp
set terminal pngcairo size 640,400 font "sans,9" noenhanced
set output png
corners = "tt slow_cold fast_hot"
colour(i) = word("#000000 #0050b0 #c03000", i)
f(i) = sprintf("%s/supply_%s.tab", dir, word(corners, i))
do for [i=1:3] {
    stats f(i) using 2 every ::0::0 nooutput
    eval sprintf("k%d = STATS_min", i)
    stats f(i) using 6 every ::0::0 nooutput
    eval sprintf("s%d = STATS_min", i)
}
k(i) = i == 1 ? k1 : i == 2 ? k2 : k3
s(i) = i == 1 ? s1 : i == 2 ? s2 : s3
set xlabel "supply (V)"
set ylabel "change from the 1.08 V value (%)"
set title sprintf("Outputs against supply at the held code\n%s", run)
set xrange [1.08:1.32]
set xtics 0.04
set grid
set key left top
plot for [i=1:3] f(i) using 1:8 with linespoints pt 7 ps 0.6 lc rgb colour(i) \
        title sprintf("%s: isnk0 (%.3f uA at 1.08 V)", word(corners, i), k(i)), \
     for [i=1:3] f(i) using 1:12 with linespoints pt 6 ps 0.6 dt 2 lc rgb colour(i) \
        title sprintf("%s: isrc0 (%.3f uA)", word(corners, i), s(i))
