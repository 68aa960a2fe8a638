# Umbraedge motion channel datasheet

Umbraedge tells which way an edge moves across three photodiodes in a row, A, B
and C, on IHP SG13G2 with sg13_lv devices only. It is meant for belt-slip and
web-direction checks. Every edge that passes the three receptors gives one pulse
on MOT_R if it moves from A to C, or on MOT_L if it moves from C to A, whether
the edge is bright or dark. The host can power the channel down and wake it
with a counted sequence, so the channel can be duty-cycled.

Each photodiode feeds a logarithmic receptor. Two edge stages compare A with B
and B with C, and each one is high while its two receptors differ by more than
its threshold. At each stage an ON detector keeps a long memory of the stage's
rise, and an OFF detector gives a short pulse when it falls. The right
correlation cell conducts while the OFF pulse at AB overlaps the ON memory at
BC, and the left cell does the same with BC and AB, so only the cell of the true
direction conducts. Each ON-set also clears the other location's memory, so null
rejection does not depend on the order in which the two stages fall back. The
charge that a conducting cell sinks leaves by SR or SL. On the drawn core alone
(`core_pair`, run I2) it was at least 1.47 pC an edge at every corner.

The macro is the analog top `ue_channel` and the wake-up sequencer `ue_seq`,
which is synthesized from SystemVerilog. Only the detectors and correlation
cells (`ue_core`) are drawn so far.

## Pins

PD, RST_PR, EN_DET, MR, ML, VALID, MOT_R and MOT_L are active high. RST_PR,
EN_DET, MR and ML connect `ue_seq` to `ue_channel` and are not used by the host.

| pin | block | direction | level | connection |
|---|---|---|---|---|
| VDDA | ue_channel | supply | 1.08 to 1.32 V | analog supply |
| VSSA | ue_channel | supply | 0 V | analog ground |
| VDDD | ue_seq | supply | equal to VDDA in every run | logic supply |
| PHA, PHB, PHC | ue_channel | analog | receptor node | cathode of photodiode A, B or C, anode to VSSA |
| IREF | ue_channel | analog | | the host sinks 10 nA from this pin and decouples it with 10 pF to VSSA |
| SR, SL | ue_channel | analog | held at 0 V | return of the right and left cell's stack current, to VSSA or to a charge integrator's input |
| PD | both | input | VDDD logic | power-down; asynchronous, clears the sequencer. The host holds PD high while the supplies come up, because the sequencer has no power-on reset and only PD defines its state. |
| CLK | ue_seq | input | VDDD logic, 100 kHz | counts the wake-up |
| RST_PR | both | ue_seq to ue_channel | VDDD logic | receptor reset |
| EN_DET | both | ue_seq to ue_channel | VDDD logic | enables the detectors and correlation cells |
| MR, ML | both | ue_channel to ue_seq | VDDA levels, read at VDDD/2 | ungated motion pulses |
| VALID | ue_seq | output | VDDD logic | high once the channel reports motion |
| MOT_R, MOT_L | ue_seq | output | VDDD logic | MR and ML gated by VALID |

In the benches the host drives PD and CLK through 1 kOhm, and each sequencer
output drives its channel input through 1 kOhm. The photodiode is modelled as
100 fF with a dark current of 0.1 pA at 27 C that doubles every 8 C.

## Operating conditions

The rows of the specification are judged at three corners: typical (tt, 1.2 V,
27 C), slow (ss, 1.08 V, -40 C, resistors and capacitors at wcs) and fast (ff,
1.32 V, 85 C, bcs). The mismatch row is judged at slow at -40 C and at 85 C.
The conditions below are those that the benches ran. The channel's rows were not
run at the crossed corners (ss or ff at the other supply or temperature).

| condition | range run |
|---|---|
| supply VDDA, VDDD | 1.08 to 1.32 V, VDDD equal to VDDA |
| temperature | -40 to 85 C |
| reference | 10 nA sunk from IREF, 10 pF on the pin |
| clock | 100 kHz |
| background photocurrent per receptor | 100 pA (500 us and 100 us transit) to 1 nA (20 us and 100 us transit) |
| transit between neighbouring receptors | 20 us to 500 us |
| edge contrast | 40 %; at 20 % (typical only) the direction is right at 1 nA but not at 100 pA |
| edges | each receptor ramps over a fifth of the transit |

The host may stop the clock once VALID is high. The sequencer keeps its state,
and the gating of MOT_R and MOT_L does not use the clock.

## Wake-up

The host holds PD high while the supplies come up, because `ue_seq` has no
power-on reset and only PD defines its state. While PD is high every output of
`ue_seq` is low, the bias lines are off and the receptors' reset bus is clamped
to VSSA. The host's 10 nA keeps flowing into IREF in power-down, so the pin
stays at its level and the bias lines come up from it at release without a
kick.

After PD falls, a two-stage synchroniser passes the release to the counter. The
counter asserts RST_PR for 10 clock cycles, which pulls every receptor to the
bright side so that each one settles upward whatever light it had in power-down.
The receptors then settle for 50 cycles, EN_DET rises, and VALID follows 5
cycles later. The table counts rising clock edges after the release.

| event | clock edge | at 100 kHz, first edge 2.5 us after release |
|---|---|---|
| RST_PR rises | 3 | 22.5 us |
| RST_PR falls | 13 | 122.5 us |
| EN_DET rises | 63 | 622.5 us |
| VALID rises | 68 | 672.5 us |

Release to VALID is 67 clock periods plus the time to the first rising edge,
670 to 680 us at 100 kHz, against the row's 1 ms. The `wake` bench gave 672.5 us
at every corner in run I2, with no motion pulse after VALID.

![Wake-up sequence](wake_sequence.png)

The diagram is generated by `make datasheet_plots` from the cycle counts in
`rtl/ue_seq.sv`, so it follows the RTL.

## Results

The figures below come from run I2, `.ci/run` on a clean clone of commit
f1166bb on 2026-12-22, as recorded in the Results section of the project's
README. The source column says what was simulated:

- channel: `ue_channel` with `ue_core` from its extraction, the receptors, edge
  stages and bias generator from the schematic with junction areas and estimated
  wire loads, and `ue_seq` in Icarus through ngspice's `d_cosim`. The `mc_dir`
  bench has no sequencer and starts awake.
- core: the extraction of `ue_core` alone, with `ue_bias` from the schematic and
  kit inverters as edge stages.
- RTL: `ue_seq` in Icarus.
- routed: `ue_seq` after OpenROAD-flow-scripts, timed at the kit's Liberty
  corners (ss 1.08 V 125 C and ff 1.32 V -40 C).
- model: the Verilog-A model of the channel, with its parameters from block
  benches at the same corner. For model_agree, the channel ran without the
  sequencer, started awake, on the same four edges as the model.

A dash marks a corner at which the row is not judged. Transit, background and
contrast are given with each row. The null ratio is the largest null-direction
charge over the preferred-direction charge of the row's edges.

| row | limit | typical | slow | fast | source | run | status |
|---|---|---|---|---|---|---|---|
| func_typ: edges right of 4 (100 us, 1 nA, 40 %) | at least 4 | 4 | - | - | channel | I2 | met |
| func_typ: null ratio | at most 0.10 | 0.0004 | - | - | channel | I2 | met |
| dir_slow: edges right of 4 (500 us, 100 pA, 40 %) | at least 4 | 4 | 4 | 4 | channel | I2 | met |
| dir_slow: null ratio | at most 0.10 | 0.0001 | 0.0002 | 0.0054 | channel | I2 | met |
| dir_fast: edges right of 4 (20 us, 1 nA, 40 %) | at least 4 | 4 | 4 | 4 | channel | I2 | met |
| dir_fast: null ratio | at most 0.10 | 0.0005 | 0.0005 | 0.0027 | channel | I2 | met |
| mc_dir: share of 40 mismatch samples right on all 4 edges (100 us, 100 pA, 40 %) | at least 0.95 | - | 1.0 (40 of 40) at -40 C, 0.975 (39 of 40) at 85 C | - | channel | I2 | met |
| wake: PD release to VALID, static scene, 100 pA (us) | at most 1000 | 672.5 | 672.5 | 672.5 | channel | I2 | met |
| wake: motion pulses after VALID | at most 0 | 0 | 0 | 0 | channel | I2 | met |
| pd_current: I(VDDA) in power-down, dark (nA) | at most 100 | 11.8 | 10.5 | 54.0 | channel | I2 | met |
| active_current: I(VDDA), valid, 1 nA static scene (uA) | at most 1.5 | 0.433 | - | - | channel | I2 | met |
| model_agree: model against transistors, preferred charge (%) | at most 15 | 3.74 | 8.64 | 2.00 | model and channel | I2 | met |
| mark: edges right of 4, two-edge mark at 2T + 100 us (20 us, 1 nA, 40 %) | at least 4 | 4 (null 0.0008) | 4 (null 0.0006) | 4 (null 0.0028) | channel | I2 | met |
| offset_dir: edges right of 4, stages 3.5 mV apart (100 us, 100 pA, 40 %) | at least 4 | - | 4 (null 0.0004) | - | channel | I2 | met |
| c20 (stretch): edges right of 4 at 20 %, 1 nA and 100 pA, 100 us | at least 4 | not measured | - | - | channel | I2 | not measured |
| model_2ms (stretch): both directions right at 2 ms, 100 pA | at least 1 | 1 | 1 | 1 | model | I2 | met |
| seq_tb: failures of the sequencer's testbench | at most 0 | 0 | - | - | RTL | I2 | met |
| seq_tb: outputs unknown after reset | at most 0 | 0 | - | - | RTL | I2 | met |
| seq_flow: worst setup slack, 5 % derate (ns) | at least 0 | 2999.3 | - | - | routed | I2 | met |
| seq_flow: worst hold slack, 5 % derate (ns) | at least 0 | 0.094 | - | - | routed | I2 | met |
| seq_flow: violations after detailed routing | at most 0 | 0 | - | - | routed | I2 | met |
| core_pair: least preferred charge (pC) | at least 1 | 1.98 | 1.47 | 2.20 | core | I2 | met |
| core_pair: null ratio | at most 0.1 | 0.0004 | 0.0004 | 0.0035 | core | I2 | met |
| core_pair: Y's lowest value as EB falls (V) | at least -0.3 | -0.13 | -0.13 | -0.14 | core | I2 | met |

The mark, offset_dir and core_pair rows are the project's own, and the others
are the specification's. The seq_flow figures are listed under typical because
the flow times its own Liberty corners. In run I2 the drawn core's DRC (the kit's
KLayout deck) was clean and its LVS matched.

At 85 C, sample 24 of `mc_dir` lost its left dark edge: stage BC did not rise.
Neither output pulsed, so the edge was missed rather than reported the wrong
way. Y, the OFF detectors' far plate, stayed above -0.15 V in every channel
bench, the wake-up included (run I).

## Supply current

| figure | typical | slow | fast | source, run |
|---|---|---|---|---|
| I(VDDA) in power-down, dark (nA) | 11.8 | 10.5 | 54.0 | channel, I2 |
| I(VDDA) valid, static scene of 1 nA per receptor (uA) | 0.433 | not run | not run | channel, I2 |

Both figures include the host's 10 nA reference, which flows from VDDA through
the IREF diode in power-down as well. At fast the power-down current is above
the plan's budget of 50 nA at that corner, though well inside the row. The plan
change that kept the IREF branch on restated that budget as 55 nA, 10 nA of it
the reference. The current of `ue_seq` on VDDD was not simulated, since the
sequencer runs in Icarus.

![Power-down current and preferred charge at the three corners](corners.png)

The plot shows the figures of run I2 from the table above and is generated by
`make datasheet_plots` from `doc/data/corners_run_i2.dat`.

## Edge spacing of a narrow mark

A mark (a bar or a gap) passes as two edges of opposite polarity. If the second
edge comes too soon, it correlates with the OFF pulse that the first edge left
at the far location, and the null cell fires. The two edges of a mark must be at
least 2T + 100 us apart, where T is the transit between neighbouring receptors.
For example, at a transit of 20 us a mark must be at least 140 us wide in time.

This spacing is shown only at 20 us transit and 1 nA: the `mark` bench (a mark
in each direction, 40 %) gave 4 of 4 edges right at every corner in run I2, with
null ratios of 0.0008 at typical, 0.0006 at slow and 0.0028 at fast. With slower
receptors the receptor's settling tail adds to the spacing, and no transistor
run has measured it. In the design review's timing model (case 23), at 500 us
transit, edges 0.6 to 1.1 ms apart gave null charge near the preferred charge.
That range reaches 2T + 100 us itself, so at long transits marks must be wider
than the rule gives, by a margin that is not known yet.

## Model sweep

The Verilog-A model of the channel (`doc/model.md`) was run at typical over a
grid of 7 transits from 20 us to 2 ms and 7 backgrounds from 100 pA to 10 nA,
three points a decade. At each point it ran four 40 % edges, bright and dark in
both directions, and recorded each edge's preferred and null charge and whether
the direction was reported right. Its parameters came from block benches on the
drawn core's extraction, simulated at typical in the same run. The figures below
are from the model, in the run of `make model_sweep` on 2026-12-22 (commit ce000cf) recorded in
`doc/data/model_sweep_typical.csv`.

![Preferred charge of the model against transit](model_sweep_charge.png)

![Points of the sweep right in both directions and both polarities](model_sweep_map.png)

The model reported all four edges right at 46 of the 49 points. It lost every
edge at 20 us with 100 pA and 215 pA, and at 43 us with 100 pA, where the
receptors' time constant (about 300 us at 60 pA) leaves the peak difference of
two neighbours below the threshold. Wherever an edge was seen, the preferred
charge was 2.04 to 2.05 pC, because the OFF pulse then overlaps the ON memory
over its whole width. The stretch row model_2ms (2 ms, 100 pA, limit 1) read 1
here and at all three corners in run I2, where the ON memory lasts 988 us at
fast against the 550 us that the plan asks of the model at 2 ms.
Both plots are generated by `make datasheet_plots` from
`doc/data/model_sweep_typical.csv`, and the charge plot marks with an open
circle each point at which an edge was reported wrong or lost.

The model leaves out the receptors' dark current and the edge stages' gate
tunnelling, so at 100 pA, and most at fast and 85 C, its receptors run slightly
faster than the transistors'. On the transistors, 500 us at 100 pA and 20 us
at 1 nA were right at every corner (dir_slow and dir_fast), as the model has
them at typical. Against the transistors at 100 us and 1 nA the model's
preferred charge was within 8.7 % at every corner, 3.7 % at typical
(model_agree, run I2).

## Layout

![ue_core layout](ue_core_layout.png)

The drawn core `ue_core` holds the two ON and two OFF detectors and both
correlation cells. One nMOS row and one pMOS row are mirrored about the centre,
and the memory capacitors are 60 fF units in two rows that share one centroid.
Its area is 10,131 um2 (`ue_core.area_um2`) with 584 fF of extracted wiring
capacitance (run I2). Every port is labelled on Metal3. The picture is made by
`make layout_picture`.

The receptors, edge stages, bias generator and sequencer are not drawn yet, so
the area of the whole macro is not known. Their wiring loads in the simulations
are estimates.

## Open items

These are the items in the project's list of open items, and the budgets that
the results above miss or only just meet.

- The model's detector parameters are taken from the AB half of the core and
  given to both halves. A slip that makes the halves differ shows only as
  disagreement in model_agree, which is what the planted fault
  `model_off_capacitor` checks (two of the BC OFF capacitor's six units drawn as
  dummies gave 201 % at typical, with the transistors still reporting every
  direction right).
- W_off' is 52.8 us at slow, 60.8 us at typical and 53.0 us at fast (the
  `det_block` bench, detector schematics with the extracted wiring of their
  memory nodes), below the plan's 60 us at slow and fast. It was shortened so
  that a narrow mark passes at 2T + 100 us. The preferred charge stays above
  1 pC and every direction row passed in run I2. A third attempt, VBN_OFF at
  2.65 nA, met 60 us at the three corners (60.04 us at fast) and the mark there,
  but lost the mark at ss, -40 C, 1.32 V, where W_off' grew to 109 us
  (`doc/failures.md`), so it was not taken.
- At the crossed corners W_off' is 41.8 us (ff, 85 C, 1.08 V), 43.0 us (ss with
  bcs capacitors) and 47.3 us (ff, -40 C, 1.32 V), below the plan's 60 us
  (`make crossed`, detector schematics with extracted memory wiring, in the
  block bench notes). W_on' is 785 us or more at every crossed corner. The
  channel's rows were not run at these corners.
- pd_current at fast is 54.0 nA, above the architecture's 50 nA budget, though
  it meets the row of 100 nA. Of it, 10 nA is the host's reference.
- mc_dir at 85 C gave 39 of 40 samples. A dark edge moving from C to A has a
  margin of about 3.7 sigma over the threshold at slow, 85 C.
- At ff, 85 C, 1.08 V, mismatch is not yet under control: 31 of 37 measured
  samples of `mc_dir` were right (`make mc_fast`, outside CI), and most misses
  reported an edge the wrong way.
- One `mc_dir` sample costs about 6 minutes of CPU, and CI takes about 80
  minutes on 8 cores, against the aim of 30.
- c20 (stretch) was not measured in run I2: ngspice stopped on signal 11 at the
  start of that deck's transient. In run G it gave 4 of 4 at 1 nA and 0 of 4
  at 100 pA, where at 20 % contrast the receptor difference peaks below the
  threshold, as the design review expected.
- A re-rise (chatter) of an edge stage just after it falls would fire a second
  ON-set and give a full pulse in the wrong direction (design review, case 24).
  The stage has no hysteresis, and E can toggle several times as its input
  rises slowly through theta. A re-rise after a fall has not been shown or
  excluded on transistors.
- The narrow-mark spacing at transits above 20 us has not been simulated (see
  Edge spacing of a narrow mark).
