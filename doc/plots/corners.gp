# Power-down current and preferred charge at the three corners: gnuplot -c corners.gp DATA PNG
data = ARG1
set terminal pngcairo size 640,400 font "Sans,9" noenhanced
set output ARG2

set multiplot layout 1,2 margins 0.1, 0.97, 0.14, 0.9 spacing 0.12
set style fill solid 0.7 border -1
set boxwidth 0.5
set xrange [-0.6:2.6]
set key top left
set grid ytics lc rgb "#dddddd"

# Power-down current against the row and the architecture's budget
set title "pd_current (channel)"
set ylabel "I(VDDA) in power-down (nA)"
set yrange [0:120]
plot data using 0:2:xtic(1) with boxes lc rgb "#1f4e79" notitle, \
     '' using 0:($2 + 4):(sprintf("%.1f", $2)) with labels notitle, \
     100 with lines dt 2 lw 2 lc rgb "#c00000" title "row: 100 nA", \
     50 with lines dt 3 lw 2 lc rgb "#e08000" title "plan budget: 50 nA"

# Least preferred charge of the drawn core against its row
set title "core_pair (drawn core alone)"
set label "run I2; make datasheet_plots (doc/plots/corners.gp)" at screen 0.99, screen 0.02 right font "Sans,7" tc rgb "#888888"
set ylabel "least preferred charge (pC)"
set yrange [0:3]
plot data using 0:3:xtic(1) with boxes lc rgb "#1f4e79" notitle, \
     '' using 0:($3 + 0.1):(sprintf("%.2f", $3)) with labels notitle, \
     1 with lines dt 2 lw 2 lc rgb "#c00000" title "row: 1 pC"

unset multiplot
