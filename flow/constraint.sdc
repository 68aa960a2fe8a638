# ue_seq: 100 kHz host clock, times in ns and loads in pF

current_design ue_seq

set clk_period 10000.0
set io_budget [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# 5 % derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# MR and ML are the correlation cells' pulses, microseconds long and unrelated to
# clk, and their only path is the AND gate to MOT_R and MOT_L. A fifth of the
# period on each side, as for every other port, keeps that feed-through short.
set_input_delay -max $io_budget -clock clk [get_ports {mr ml}]
set_input_delay -min 0.0 -clock clk [get_ports {mr ml}]

# RST_PR, EN_DET and VALID drive switches and gates in the channel, which settle in
# microseconds, and MOT_R and MOT_L go to the host's logic.
set_output_delay -max $io_budget -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# PD is asynchronous. It clears every register at once, and after its release only
# the synchroniser's first stage changes until awake rises two clocks later, so a
# release close to a clock edge is harmless. Half a period bounds the reset tree,
# and removal is not checked.
set_max_delay [expr {0.5 * $clk_period}] -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]
