# Umbraedge

Umbraedge is an analog motion channel for IHP SG13G2, built from sg13_lv devices
only. Three logarithmic photoreceptors (A, B, C) watch a web or a conveyor belt,
and the channel reports the direction of every edge that passes them, bright or
dark. It is meant for belt-slip and web-direction checks, where a small image
sensor and a processor cost too much power. A host can power the channel down
and wake it with a counted sequence, so the channel can be duty-cycled.

The channel uses the correlation technique of the foveated tracking retina
(Etienne-Cummings et al., "A Foveated Silicon Retina for Two-Dimensional
Tracking", Section III-B). Two edge stages mark the locations AB and BC. When an
edge leaves AB, the OFF-set detector there fires a short pulse. When the same
edge arrives at BC, the ON-set detector there starts a longer memory. A ratioed
correlation cell pulls its motion node low only while both are active, so only
the cell for the true direction conducts. A mirrored cell serves the other
direction.

Each ON-set also clears the other location's memory, as the inhibit of the
facilitate-trigger-inhibit sensor does (Sarpeshkar et al., "Analog VLSI
Architectures for Motion Processing: From Fundamental Limits to System
Applications", Section IV). An edge moving from A to C fills
X_AB, then clears it as it reaches BC, so by the time it leaves BC (the OFF-set
that the left cell would take) X_AB is empty. A stage always rises before it
falls, so this holds whatever the order in which the two stages fall back on a
slow receptor tail.

```
 PHA --[ue_pr A]--+-----------------------+
                  |                       |
 PHB --[ue_pr B]--+--[ue_edge ab]-- E_AB, EB_AB --[ue_ondet]-- X_AB
                  |                       |     '-[ue_offdet]- Y_AB
 PHC --[ue_pr C]--+--[ue_edge bc]-- E_BC, EB_BC --[ue_ondet]-- X_BC
                  |   (reset bus EQ)            '-[ue_offdet]- Y_BC
                  |        K_AB clears X_BC, K_BC clears X_AB (ON-set pulses)
   right: Y_AB and X_BC --[ue_corr]-- M_R --> MR   (stack current out of SR)
   left:  Y_BC and X_AB --[ue_corr]-- M_L --> ML   (stack current out of SL)

 IREF, PD --[ue_bias]-- bias lines        CLK, PD --[ue_seq]-- RST_PR, EN_DET, VALID
                                          MR, ML  --[ue_seq]-- MOT_R, MOT_L
```

The detectors and the correlation cells form `ue_core`, the drawn part
(`layout/ue_core.tcl`). `ue_channel` is the analog top, and `ue_seq` is the wake-up sequencer in
SystemVerilog, which runs with the transistors through ngspice's `d_cosim`.

## Results

The figures below come from one run, I2: `.ci/run` on a clean clone of commit
f1166bb on 2026-12-22, with an empty HOME and CI=true, on 8 cores. Both
`signoff run signoff/ue_core.toml` and `signoff run signoff/umbraedge.toml`
ended SIGNOFF PASS: every row was met, the three planted faults of the channel
and the one of the core were caught, and `.ci/run` exited 0 after 81 minutes
(4838 s). The open items in `signoff/pending` are budgets of the plan
and the project's own aims, not rows. The run before it, I, on commit f872bc7
with the same circuits, gave the same figure on every transistor row; its
model's parameter bench stopped at fast, which commit f1166bb mended. The
commits after f1166bb change documents, plots, the recorded model sweep and one
comment, and were not run through `.ci/run` as a whole. The core
was simulated from its extraction (ue_core drawn); the receptors, edge stages
and bias generator from the schematic with junction areas and estimated wire
loads. Corners: typical is tt, 1.2 V, 27 C; slow is ss, 1.08 V, -40 C; fast is
ff, 1.32 V, 85 C.

| row | limit | typical | slow | fast | status |
|---|---|---|---|---|---|
| func_typ: edges right of 4 (100 us, 1 nA) | at least 4 | 4 | | | met |
| func_typ: null over preferred charge | at most 0.10 | 0.0004 | | | met |
| dir_slow: edges right of 4 (500 us, 100 pA) | at least 4 | 4 | 4 | 4 | met |
| dir_slow: null over preferred charge | at most 0.10 | 0.0001 | 0.0002 | 0.0054 | met |
| dir_fast: edges right of 4 (20 us, 1 nA) | at least 4 | 4 | 4 | 4 | met |
| dir_fast: null over preferred charge | at most 0.10 | 0.0005 | 0.0005 | 0.0027 | met |
| mc_dir: share of 40 samples right on all 4 edges (100 us, 100 pA) | at least 0.95 | | 1.0 (40 of 40) at -40 C and 0.975 (39 of 40) at 85 C | | met |
| wake: power-down release to VALID (us) | at most 1000 | 672.5 | 672.5 | 672.5 | met |
| wake: motion pulses after VALID | at most 0 | 0 | 0 | 0 | met |
| pd_current: supply current in power-down (nA) | at most 100 | 11.8 | 10.5 | 54.0 | met |
| active_current: supply current, valid, 1 nA (uA) | at most 1.5 | 0.433 | | | met |
| mark: edges right of 4, two-edge mark at 2T + 100 us (20 us, 1 nA) | at least 4 | 4 (null 0.0008) | 4 (null 0.0006) | 4 (null 0.0028) | met |
| offset_dir: edges right of 4, stages 3.5 mV apart (100 us, 100 pA) | at least 4 | | 4 (null 0.0004) | | met |
| c20 (stretch): edges right of 4 at 20 %, 1 nA and 100 pA | at least 4 | not measured | | | not measured: ngspice stopped on signal 11 |
| seq_tb: failures of the sequencer's testbench | at most 0 | 0 | | | met |
| seq_tb: outputs unknown after reset | at most 0 | 0 | | | met |
| seq_flow: worst setup slack, slow and fast Liberty, 5 % derate (ns) | at least 0 | 2999.3 | | | met |
| seq_flow: worst hold slack (ns) | at least 0 | 0.094 | | | met |
| seq_flow: violations after detailed routing | at most 0 | 0 | | | met |
| core_pair (drawn core alone): least preferred charge (pC) | at least 1 | 1.98 | 1.47 | 2.20 | met |
| core_pair: null over preferred charge | at most 0.1 | 0.0004 | 0.0004 | 0.0035 | met |
| core_pair: Y's lowest value as EB falls (V) | at least -0.3 | -0.13 | -0.13 | -0.14 | met |
| model_agree: model against transistors, preferred charge (%) | at most 15 | 3.74 | 8.64 | 2.00 | met |
| model_2ms (stretch): model, all four edges right at 2 ms, 100 pA | at least 1 | 1 | 1 | 1 | met |

Y's lowest value in the channel's direction, mark and offset benches, the burst
of E after the power-down release included, was -0.12 V at typical, -0.15 V at
slow and -0.14 V at fast (run I).

The model's rows compare the Verilog-A model with the transistor channel
(`doc/model.md`). With the ON sink's foot the model's ON memory lasts 988 us at
fast, so the 2 ms stretch row is now met at every corner. The c20 stretch rows
were not measured in runs I and I2: ngspice stopped on signal 11 at the start of
that deck's transient both times (`signoff/pending`). The mark, offset_dir and core_pair rows are the project's own; every other row is the specification's. The rows that are missed or not built are listed, with
their reasons, in `signoff/pending`. The block benches' figures at every corner,
the edge stage's mismatch run and the crossed corners are in
`doc/block_benches.md`. The sequencer's flow runs at the kit's Liberty corners
(ss 1.08 V 125 C and ff 1.32 V -40 C), which the analog corners do not set
(`doc/seq_flow.md`).

`mc_dir` starts from the channel's operating point. signoff notes that this
operating point, like those of the other channel benches, was reached only by
ngspice's fallback, so the first edge comes 0.3 ms after the start. Its draws
changed with the edge stage's new device list, so its samples are not those of
run G. At 85 C sample 24 missed the left dark edge: stage BC never rose, since
B - C rested at +1.1 mV and the edge took it only to -11.4 mV, short of that
stage's threshold on that side. Neither output pulsed, so the edge was lost
rather than reported the wrong way. The edge stage's mismatch is in
`doc/block_benches.md`. Outside CI, the same 40 samples at ff, 1.08 V, 85 C
(`make mc_fast`) gave only 31 of 37 measured samples right, most misses with
both cells pulsing; this is open (`signoff/pending`).

The drawn core measures 10,131 um2 (`ue_core.area_um2`) and carries 584 fF of
extracted wiring capacitance (`ue_core.wiring_fF`). DRC (the kit's KLayout
deck) is clean and LVS matches (run I2).

CI's time, run by run, and what a channel run spends it on are in `doc/ci_history.md`
and `doc/simulation_cost.md`.

## Setting up

The machine needs ngspice 45 with its Icarus co-simulation libraries, Icarus
Verilog, Tcl 8.6 with tcllib, GNU make, Magic, OpenVAF, the IHP SG13G2 kit under `$PDK_ROOT`,
OpenROAD-flow-scripts under `$FLOW_HOME` with `openroad`, `yosys` and `klayout`,
and `signoff`, the sign-off command, which this project needs and does not
contain. `.ci/run` installs the Debian packages that are missing and checks for
the rest.

ngspice 45 writes 24 bytes past the end of a block at the start of every
transient of a channel deck (XSPICE logic bridges with backward Euler), and now
and then a run aborts on it. `.ci/run` and the Makefile set
`MALLOC_MMAP_THRESHOLD_=32768` for ngspice, which makes the overrun land in
unused page space; set it too when calling `signoff` on the channel
configuration by hand (`doc/failures.md`).

Run the channel's main bench at typical (four 40 % edges, 100 us transit, 1 nA):

    make func_typ CORNER=typical

It builds the sequencer and draws the core first, then simulates the whole
channel once, which takes about 7 to 8 minutes on one core here. Its last lines
give each figure that the bench printed, then each row against its limit, and
last the netlists that were simulated. With `CORNER=slow` they read:

    func_typ slow: y_ab_min=-0.13019, y_bc_min=-0.13786, y_min_v=-0.13786, correct=4, null_ratio=0.00042422
    row func_typ_correct, met on the schematic: 4 edges (at least 4) at slow
    row func_typ_null, met on the schematic: 0.000424222 (at most 0.1) at slow
    Not a sign-off. Schematic of ue_bias, ue_pr, ue_edge; runs in build/signoff/umbraedge.sim.func_typ/spec

The channel's direction benches also print Y's lowest value (`y_min_v`), which
includes the burst of E after the power-down release.
"On the schematic" means that the receptors, edge stages and bias generator are
simulated from their schematics; the core always comes from its extraction.

Run the tests of the measurements and the sequencer (the last line reads
`N passed, N failed`):

    make test

`make seq_tb` runs the sequencer's self-checking testbench and reset test in
Icarus, and `make flow` takes the sequencer through OpenROAD-flow-scripts on
ihp-sg13g2 (`doc/seq_flow.md`).

`make model` compiles the Verilog-A model of the channel with OpenVAF
(`doc/model.md`). `make model_agree CORNER=slow` compares it with the
transistors at one corner, and `make model_sweep` runs it over transit and
background at typical and records the sweep in `doc/data/` for the datasheet
(`doc/datasheet.md`). `make datasheet_plots` renews the datasheet's plots with
gnuplot (Debian's `gnuplot-nox`, which CI does not need).

`make edge_block CORNER=slow` and the like run one block bench at one corner;
the block benches are not part of CI.
`make layout` draws the core into `build/layout/` and `make layout_picture`
renews its picture. Two runs stay outside CI, in `offline/`: `make crossed` runs
every block bench at the crossed corners, and `make core_block CORNER=slow` the
drawn core's inhibit cases. `make mc_fast` runs the 40 mismatch samples of
`mc_dir` at ff, 1.08 V, 85 C (about 30 minutes on 8 cores), and `make
edge_margin` the edge stage's 40 mismatch samples at slow, -40 C and 85 C, and at
fast (`doc/block_benches.md`).
`signoff run signoff/umbraedge.toml` runs every bench at every corner and judges
each figure against the specification. Only `SIGNOFF PASS` on its last line is
signed off. `SIGNOFF OPEN` means that everything that failed is listed, with its
reason, in `signoff/pending`.

## Blocks and pins

Each block is one subcircuit in `cells/`, with its ports in this order. RST,
RST_PR, EN, EN_DET, PD, MR and ML are active high; M_R and M_L rest high.

| block | ports | function |
|---|---|---|
| ue_channel | VDDA VSSA PD IREF PHA PHB PHC RST_PR EN_DET MR ML SR SL | analog top of one channel |
| ue_pr | VDDA VSSA PH RST EQ VBN | logarithmic receptor: pMOS diode load on PH, reset switch to the bus EQ, reset sink on EQ |
| ue_edge | VDDA VSSA PD INP INN IND E EB VBN VBP | E high while abs(INP - INN) exceeds theta (about 5.5 mV at slow and 8.0 mV at slow and 85 C, means of 40 mismatch samples); IND is a dummy gate that evens the receptors' loads |
| ue_ondet | VDDA VSSA E X K CLR VBN_ON VBN_OFF EN VBP_M | ON-set memory: a pulse of about 4 us on K from each rising E fills the 600 fF MIM capacitor X, one biased nMOS sink empties it and clamps it while EN is low, CLR (the other location's K) clears it |
| ue_offdet | VDDA VSSA EB Y VBN_OFF EN VBP_M | OFF-set pulse: the same on EB |
| ue_corr | VDDA VSSA X Y M S MR VBP_M EN | ratioed pull-up I_R on M, nMOS stack gated by X and Y returning to S, squaring inverter to MR |
| ue_core | E_AB EB_AB E_BC EB_BC M_R M_L MR ML SR SL EN VBN_ON VBN_OFF VBP_M VDDA VSSA | two ON and two OFF detectors and the two correlation cells |
| ue_bias | VDDA VSSA IREF PD VBN VBP VBN_ON VBN_OFF VBP_M | bias lines from IREF (10 nA sunk by the host), off in power-down; the IREF diode keeps the host's current, so the pin stays at its level |
| ue_seq (`rtl/ue_seq.sv`) | clk pd mr ml, rst_pr en_det valid mot_r mot_l | wake-up counter and output gating, on the logic supply |

Every bias line is the gate of a diode-connected reference device, and a block
takes its current by using exactly that device. In brackets is what one such
device draws at 0.6 V in `bias_block` at typical (schematic, 2026-12-22): the long nMOS
devices gain current from V_DS, which `ue_edge` cascodes away, and VBP_M takes
its current from two VBN devices.

| line | device | design current |
|---|---|---|
| VBN | nMOS 1/4 um | 10 nA (13.8 nA) |
| VBP | pMOS 1/4 um | 10 nA (10.2 nA) |
| VBN_ON | nMOS 0.3/10 um on a 0.3/0.13 um foot | 0.25 nA (0.25 nA) |
| VBN_OFF | nMOS 0.3/10 um | 3.5 nA (4.6 nA) |
| VBP_M | pMOS 0.5/4 um | 20 nA (30.6 nA) |

## Operation

After the host releases PD, `ue_seq` holds the receptors in reset for 10 clock
cycles (100 kHz), lets them settle for 50, enables the detectors and raises VALID
5 cycles later. During reset a sink on the shared reset bus pulls every receptor
to the bright side, so that each settles upward after a dark power-down, which a
logarithmic receptor does quickly. MOT_R and MOT_L are MR and ML gated by VALID.
The host may stop the clock once VALID is high: the sequencer keeps its state,
and the gating of MOT_R and MOT_L does not use the clock. The channel benches
stop it after 80 cycles to save simulation time. The mismatch bench `mc_dir`
starts awake, from the channel's operating point with PD and RST_PR low and
EN_DET high, and scores MR and ML at half the logic supply, as the sequencer's
input sees them.

The host sinks IREF (10 nA) and decouples the pin with 10 pF to VSSA; the
benches model it so, with 10 GOhm of leakage. The IREF diode keeps carrying the
host's current in power-down, so the pin stays at its operating level and the
bias lines come up from it at release without a kick ("Plan change: a quiet
wake-up", in `doc/`). The 10 nA then counts in the power-down current.

A pulse on MR means an edge moving from A to C, a pulse on ML one moving from C
to A. The charge that the correlation stack sinks during the pulse leaves by SR
or SL, about I_R (20 nA) times the overlap of the OFF pulse with the ON memory,
1 to 3 pC an edge. The null cell passes only its stack's leakage, about 1.2 pA
at fast and at ff, 85 C, 1.08 V before any edge (`corr_block`).

The two edges of a narrow mark must be far enough apart, or the trailing edge
correlates with the OFF pulse that the leading edge left at the far location,
and the null cell fires. The least spacing is about 2T + W_off', where T is the
transit time between neighbouring receptors, plus the receptors' settling tail
after the edge. W_off' is 52 us at slow and fast and 60 us at typical (the
model's parameter bench on the drawn core's extraction, run I2), and the `mark` bench checks a
two-edge mark at 2T + 100 us in both directions at 20 us, 1 nA. With slow
receptors the tail dominates: at 500 us transit, edges 0.6 to
1.1 ms apart gave null charge near the preferred in the review's timing model.

## Drawn core

`ue_core` is drawn by `layout/ue_core.tcl`, a Magic script that places the kit's
device generators and wires them (`make layout`). One nMOS row and one pMOS row
are mirrored about the centre: the two ON sinks sit side by side at the axis
with the OFF sinks beside them, and the two correlation cells are mirror images.
The memory capacitors are 60 fF units in two rows, the upper row the lower one
turned about the centre, so X_AB, X_BC, Y_AB and Y_BC share one centroid, with a
dummy column at each end. Each location's pulse gate and the other location's
clear stack sit at its own end, so K_AB and K_BC stay short.

The core is 163 um wide and 61 um high (10,020 um2), with every port and the
inner nets X_AB, X_BC, Y_AB, Y_BC, K_AB, K_BC, M_R and M_L labelled on Metal3.
`signoff/ue_core.toml` checks it alone: DRC, LVS, its extraction, and one bench
of its own (`core_pair`, a right and a left edge through kit inverters) at the
three corners. A planted missing via on one capacitor unit is caught by LVS.

![ue_core layout](doc/ue_core_layout.png)

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `cells/wires/` holds the estimated wire loads of the blocks not drawn yet |
| `layout/` | the core's Magic script and the generator of its picture |
| `rtl/` | `ue_seq` and its wrapper for `d_cosim`; `rtl/tb/` its testbench, reset test and behavioural channel |
| `flow/` | the sequencer's OpenROAD flow: configuration, constraints and the script that runs it |
| `benches/` | channel benches; `benches/blocks/` the block benches; `benches/lib/` the photodiode model, scenes, host pins, the sequencer's harness and the four-edge run |
| `model/` | the Verilog-A model of the channel, its parameter benches (`model/blocks/`), the four-edge deck that it shares with the transistor channel, and the model_agree and model_sweep commands |
| `meas/` | Tcl post scripts that turn a bench's waveforms into figures, and the runner of the sequencer's testbench |
| `tests/` | tcltest suites; `tests/cases/` their inputs; `tests/faults/` the planted faults |
| `signoff/` | the configurations (the channel, and the drawn core alone), the locked limits and the list of open items |
| `offline/` | the configuration of the runs outside CI |
| `doc/` | the datasheet and its plots (`doc/plots/` their generators, `doc/data/` the recorded data), design review, the plan changes (the inhibit, the quiet wake-up), block bench figures, the model, the sequencer's flow, design failures, the layout picture |
