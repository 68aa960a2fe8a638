# Sequencer flow

The wake-up sequencer `ue_seq` (`rtl/ue_seq.sv`) is taken through the stock
OpenROAD-flow-scripts (ORFS) on the ihp-sg13g2 platform, from synthesis to a routed
layout with extracted parasitics. It is a small design of 12 registers and about 50
other cells. One script, `flow/seq_flow.tcl`, runs the flow and reads its reports,
and signoff runs that script as the bench `seq_flow` for the rows `seq_setup`,
`seq_hold` and `seq_route`.

## Running it

ORFS must be installed with `FLOW_HOME` pointing at its `flow` folder, and
`openroad`, `yosys` and `klayout` must be on the path. From the project's root:

    make flow
    signoff sim signoff/umbraedge.toml seq_flow --out build/signoff/seq_flow

`make flow` runs the script alone, in `build/seq_flow`. Under signoff the flow runs
in `$SIGNOFF_DIR/seq_flow`. The script empties its work folder first, calls the
ORFS Makefile there with `DESIGN_CONFIG=flow/config.mk`, and copies nothing of ORFS
into the repository. It uses two cores (`--cores 1` gives one), and `--work DIR`
moves the work folder. With `--reports DIR --logs DIR` it reads a finished run
without running the flow, which is how `tests/seq_flow.test` feeds it the excerpts
in `tests/cases/seq_flow/`.

The script prints the worst slack of each corner and the violation counts as
comment lines, then the three figures:

    setup_slack_ns = 2999.3472
    hold_slack_ns = 0.0938
    route_violations = 0

## Flow settings

The flow runs to its `finish` target, which includes the GDS merge. Metal fill
(`USE_FILL`) stays off, and nothing is iterated beyond the stock steps.

| setting (`flow/config.mk`) | value | reason |
|---|---|---|
| `SYNTH_HDL_FRONTEND` | `slang` | the RTL is SystemVerilog; Yosys's `read_slang` is built in |
| `CORNERS` | `slow fast` | timing repair and reports at both Liberty corners |
| `SLOW_LIB_FILES` | `sg13g2_stdcell_slow_1p08V_125C.lib` | |
| `FAST_LIB_FILES` | `sg13g2_stdcell_fast_1p32V_m40C.lib` | |
| `HOLD_SLACK_MARGIN` | 0.1 ns | hold repair aims above zero |
| `CORE_UTILIZATION` | 20 % | |
| `MAKE_TRACKS` | `flow/tracks.tcl` | tracks on the cells' grid, 0.48 um across and 0.42 um up on Metal1 to Metal5 |
| `FASTROUTE_TCL`, `ROUTING_LAYER_ADJUSTMENT` | empty, 0.3 | global routing's layer adjustment of 0.3 in place of the platform's script |
| `CTS_CLUSTER_SIZE`, `CTS_BUF_DISTANCE` | 8, 100 um | Liberty's fanout limit of 8 also binds the clock tree |
| `FILL_CELLS` | `sg13g2_fill_1 sg13g2_fill_2` | fillers without decap cells |
| `POST_FINAL_REPORT_TCL` | `flow/corner_checks.tcl` | worst setup and hold path at each corner |

ORFS's default front end (`read_verilog -sv`) also reads `ue_seq.sv` in this
Yosys, but slang is the complete SystemVerilog front end, so we use it. In a trial
run of the settings of commit cfaec4e with the platform's own tracks and global
routing script, detailed routing needed 27 iterations and 196 s to clear one
spacing violation between VDD and `rst_pr`. With the settings above it needs 3
iterations and about 14 s (run below).

Note that the Liberty corners are not the channel's. The kit ships the standard
cells at ss, 1.08 V, 125 C and at ff, 1.32 V, -40 C, while the channel's slow and
fast corners are at -40 C and 85 C. The final report extracts the routed wires with
the platform's OpenRCX rules at one process corner, so both corners time the same
parasitics.

## Constraints

`flow/constraint.sdc` has times in ns and loads in pF. Every input is driven by an
`sg13g2_buf_4`, and a 5 % derate applies early and late to cells and nets.

| port | constraint | reason |
|---|---|---|
| `clk` | 10 us period (100 kHz), 0.1 ns uncertainty | the host's clock |
| `mr`, `ml` | input delay 2 us max, 0 min | pulses of the correlation cells, unrelated to the clock, whose only path is the AND gate to `mot_r` and `mot_l` |
| `rst_pr`, `en_det`, `valid`, `mot_r`, `mot_l` | output delay 2 us max, 0 min, 10 fF load | the channel's switches settle in microseconds, and the motion outputs go to the host's logic |
| `pd` | max delay 5 us from the port, no hold or removal check | asynchronous power-down |

PD clears every register at once. After its release only the synchroniser's first
stage changes until `awake` rises two clocks later, so a release close to a clock
edge is harmless and the port needs no clock relation. Half a period bounds the
reset tree. The worst setup path is this bound (PD to the reset pin of `count[2]`).

Because the minimum input delay of MR and ML is zero, their feed-through gets a
hold check against the clock's uncertainty. The flow repairs hold with six
`sg13g2_dlygate4sd3_1` cells of about 0.6 ns, on MR, on ML, after each synchroniser
stage and on two other paths. At a 10 us period this costs nothing, and the delay
after the synchroniser's first stage takes 0.6 ns from its settling time.

## What the script reads

The reports and logs lie in `reports/ihp-sg13g2/ue_seq/base` and
`logs/ihp-sg13g2/ue_seq/base` of the work folder.

| figure | source |
|---|---|
| `setup_slack_ns` | least slack of the max paths of both corners in `6_corner_checks.rpt` |
| `hold_slack_ns` | least slack of the min paths of both corners in `6_corner_checks.rpt` |
| `route_violations` | detailed route's last count in `5_2_route.log` (which `5_route_drc.rpt` must list), plus the nets that the last antenna check in `5_2_route.log` finds, plus the max slew, max capacitance and max fanout violation counts in `6_finish.rpt` |

`6_corner_checks.rpt` is written by `flow/corner_checks.tcl` in the flow's final
report, after the parasitics are read. It holds `report_units` and, under a heading
for each corner, OpenSTA's worst path of each path group at that corner. The time
unit is read from it, so a report in ps gives the same figures. The worst slacks
must agree with the flow's own metrics in `6_report.json` within 1 ps (plus the
metric's rounding to six digits). A missing file, a corner without a setup or a
hold path, an unknown corner, a slack that contradicts its MET or VIOLATED mark or
a line that cannot be read stops the script with an error and no figure.
`drt_antennas.log` is only required to exist. The antenna count is taken from the
log because the report is empty on a clean run.

The kit's KLayout DRC (`make drc` in the work folder) is not part of the script and
not counted. One trial run of it on the GDS of the run below gave 15 results, all
global density or coverage rules (for example `M1.j/k`, Metal1 density of 35 to
60 %), which a block this small without metal fill cannot meet, and none of width,
spacing or enclosure. The flow's `make lvs` fails as installed and was not run.

## Results

The figures come from run F, the `.ci/run` of commit 7450cf9 on a clean clone on
2026-12-21, with an empty HOME, on this machine. They are timed on the routed
layout with parasitics extracted by OpenRCX. Since that commit the sequencer's
outputs are also gated by PD's level, so PD now reaches RST_PR, EN_DET and VALID
through a gate, and the worst setup path is PD's, bounded by half a period.

| corner | Liberty | worst setup slack (ns) | worst hold slack (ns) |
|---|---|---|---|
| slow | ss, 1.08 V, 125 C | 2999.3472 | 0.3774 |
| fast | ff, 1.32 V, -40 C | 2999.7395 | 0.0938 |

| row | figure | limit | value | status |
|---|---|---|---|---|
| seq_setup | `seq_flow.setup_slack_ns` | at least 0 ns | 2999.3472 | met |
| seq_hold | `seq_flow.hold_slack_ns` | at least 0 ns | 0.0938 | met |
| seq_route | `seq_flow.route_violations` | at most 0 | 0 | met |

In run F the detailed route, the antenna check and the finish report counted no
violation. In an earlier run, of commit b9ea84c before the PD gating, detailed
routing ended with 0 violations after 3 iterations, and the design had 64 cells (1,127 um2, 12 of them registers) on a core of
4,411 um2 in a die of 10,819 um2, with its worst hold path from `count[0]` to
itself at fast. That flow took 105 s of wall time and 124 s of CPU time on two cores. The whole
`signoff sim` took 107 s and 126 s of CPU.
