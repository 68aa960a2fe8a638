# Model's preferred charge against transit, one curve a background: gnuplot -c model_sweep_charge.gp DATA PNG
data = ARG1
set terminal pngcairo size 640,400 font "Sans,9" noenhanced
set output ARG2

stats data using 1 nooutput
blocks = STATS_blocks
set xrange [STATS_min / 1.4:STATS_max * 1.4]

set logscale x
set xtics ("20 us" 2e-5, "50 us" 5e-5, "100 us" 1e-4, "200 us" 2e-4, "500 us" 5e-4, "1 ms" 1e-3, "2 ms" 2e-3)
set xlabel "transit between neighbouring receptors"
set ylabel "least preferred charge of the four edges (pC)"
set yrange [0:*]
set grid lc rgb "#dddddd"
set key outside right top title "background"
set offsets 0, 0, graph 0.08, 0
set bmargin 4.5
set label "model, typical; make datasheet_plots (doc/plots/model_sweep_charge.gp)" at screen 0.99, screen 0.02 right font "Sans,7" tc rgb "#888888"

# Open markers where an edge of the point was reported wrong
plot for [block = 0:blocks - 1] data index block using 1:2 with lines lw 2 lc block + 1 title columnheader(1), \
     for [block = 0:blocks - 1] data index block using 1:($4 == 4 ? $2 : NaN) with points pt 7 ps 0.8 lc block + 1 notitle, \
     for [block = 0:blocks - 1] data index block using 1:($4 < 4 ? $2 : NaN) with points pt 6 ps 1.2 lc block + 1 notitle, \
     NaN with points pt 6 ps 1.2 lc rgb "#555555" title "an edge wrong"
