# Wake-up diagram: gnuplot -c wake_sequence.gp DATA PNG
data = ARG1
set terminal pngcairo size 640,400 font "Sans,9" noenhanced
set output ARG2

# Rows from the top: PD, RST_PR, EN_DET, VALID
names = "PD RST_PR EN_DET VALID"
pitch = 2.0
high = 1.2
base(row) = (3 - row) * pitch

set xrange [-5:110]
set yrange [-0.6:4 * pitch]
set xlabel "clock cycles (10 us) after PD's release"
set x2label "us after PD's release"
set link x2 via x * 10 inverse x / 10
set xtics 10 nomirror
set x2tics 100
unset ytics
do for [row = 0:3] {
    set label word(names, row + 1) at graph -0.01, first base(row) + high / 2 right
}
set lmargin 10
set bmargin 4.5
set grid x2tics lc rgb "#dddddd"
set key off

# Limit of the wake_valid row
set arrow from 100, graph 0 to 100, graph 1 nohead dt 2 lc rgb "#c00000"
set label "1 ms limit" at 99, graph 0.95 right tc rgb "#c00000"

set label "make datasheet_plots (doc/plots/wake_sequence.gp)" at screen 0.99, screen 0.02 right font "Sans,7" tc rgb "#888888"

plot for [row = 0:3] data index row using 1:(base(row) + high * $2) with lines lw 2 lc rgb "#1f4e79", \
     data index 4 using 1:(base($2) + high + 0.3):3 with labels font "Sans,8" tc rgb "#333333"
