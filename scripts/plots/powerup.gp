# powerup.gp - the datasheet's timing diagram of the power-up, from the table that
# scripts/curves.tcl powerup writes (tab, tab.marks, tab.codes).
#   gnuplot -e "tab='build/curves/powerup.tab'; png='doc/curve_powerup.png'; run='...'" scripts/plots/powerup.gp
# Lanes from the top: vdd, en, VREF (analog, on the corner's supply scale), ok, clk, strobe,
# cal_en, code (a bus, each value written where it starts), done. Time from the supply
# passing 1.08 V.
set terminal pngcairo size 640,400 font "sans,8" noenhanced
set output png
marks = tab.'.marks'
codes = tab.'.codes'
stats tab using 2 nooutput
vs = STATS_max
stats marks using (strcol(2) eq "en" ? $1 : NaN) nooutput
ten = STATS_max
stats marks using (strcol(2) eq "done" ? $1 : NaN) nooutput
tdone = STATS_max

h = 0.7          # lane height
dy = 1.0         # lane pitch
lane(k) = (8 - k) * dy
set xrange [-3:84]
set yrange [-0.3:10.5]
set xlabel sprintf("time from the supply passing 1.08 V (us)\n%s", run)
set ytics ("vdd" lane(0)+h/2, "en" lane(1)+h/2, "VREF" lane(2)+h/2, "ok" lane(3)+h/2, \
           "clk" lane(4)+h/2, "strobe" lane(5)+h/2, "cal_en" lane(6)+h/2, "code" lane(7)+h/2, \
           "done" lane(8)+h/2) scale 0
set xtics 10 nomirror
set mxtics 2
set border 1
unset key
set style arrow 1 heads size 1,20 lc rgb "#b00000" lw 1.2
set arrow 1 from ten, 9.25 to tdone, 9.25 arrowstyle 1
set label 1 "VREF valid from en rising until done" at (ten+tdone)/2, 9.5 center tc rgb "#b00000"
plot tab using 1:(lane(0) + h*$2/vs) with lines lc rgb "black", \
     tab using 1:(lane(1) + h*$3/vs) with lines lc rgb "black", \
     tab using 1:(lane(2) + h*$4/vs) with lines lc rgb "black", \
     tab using 1:(lane(3) + h*$5) with lines lc rgb "black", \
     tab using 1:(lane(4) + h*$6) with lines lc rgb "#404040" lw 0.5, \
     tab using 1:(lane(5) + h*$7) with lines lc rgb "black", \
     tab using 1:(lane(6) + h*$8) with lines lc rgb "black", \
     tab using 1:(lane(7)) with lines lc rgb "black", \
     tab using 1:(lane(7) + h) with lines lc rgb "black", \
     codes using 1:(lane(7)):(0):(h) with vectors nohead lc rgb "black", \
     codes using ($1+0.6):(lane(7)+h/2):(sprintf("%d", $2)) with labels left font "sans,7", \
     tab using 1:(lane(8) + h*$9) with lines lc rgb "black", \
     marks using 1:(strcol(2) eq "ok" ? NaN : -0.3):(0):(strcol(2) eq "en" || strcol(2) eq "done" ? 9.55 : strcol(2) eq "sleep" ? 9.0 : 10.2) \
           with vectors nohead dt 2 lc rgb "#0050b0", \
     marks using ($1+0.5):(strcol(2) eq "strobe1" || strcol(2) eq "done" ? 10.1 : NaN):3 \
           with labels left font "sans,7" tc rgb "#0050b0", \
     marks using ($1-0.5):(strcol(2) eq "sleep" ? lane(2)+0.5 : strcol(2) eq "calen" ? 10.1 : NaN):3 \
           with labels right font "sans,7" tc rgb "#0050b0"
