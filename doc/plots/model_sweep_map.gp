# Points of the model's sweep that are right in both directions and both polarities: gnuplot -c model_sweep_map.gp DATA PNG
data = ARG1
set terminal pngcairo size 640,400 font "Sans,9" noenhanced
set output ARG2

set logscale xy
stats data using 1:2 nooutput
set xrange [STATS_min_x / 1.4:STATS_max_x * 1.4]
set yrange [STATS_min_y / 1.6:STATS_max_y * 2.2]
set xtics ("20 us" 2e-5, "50 us" 5e-5, "100 us" 1e-4, "200 us" 2e-4, "500 us" 5e-4, "1 ms" 1e-3, "2 ms" 2e-3)
set format y "%.0s %cA"
set xlabel "transit between neighbouring receptors"
set ylabel "background photocurrent"
set grid lc rgb "#dddddd"
set key outside top center horizontal
set bmargin 4.5
set label "model, typical; make datasheet_plots (doc/plots/model_sweep_map.gp)" at screen 0.99, screen 0.02 right font "Sans,7" tc rgb "#888888"

# Each point is labelled with its edges right of 4
plot data using 1:($3 == 4 ? $2 : NaN) with points pt 5 ps 2.5 lc rgb "#2e7d32" title "all four edges right", \
     data using 1:($3 < 4 ? $2 : NaN) with points pt 4 ps 2.5 lw 2 lc rgb "#c00000" title "an edge wrong or lost", \
     data using 1:2:(sprintf("%d", $3)) with labels offset 0, 1.4 font "Sans,7" notitle
