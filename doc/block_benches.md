# Block bench figures at typical

Each block has a bench in `benches/blocks/` that prints the budget figures of its
block. `make BENCH CORNER=typical` runs one (for example `make edge_block
CORNER=typical`). The figures below are what these runs printed at the typical
corner (tt, 1.2 V, 27 C) on 2026-12-19. They come from the schematic, with
junction areas and estimated wire loads; no block is drawn yet. The plan's
budgets that are set at slow or fast are checked by running the same targets with
`CORNER=slow` or `CORNER=fast`, which these tables do not record.

## Photoreceptor (`pr_block`)

Three receptors on one reset bus, loaded by both edge stages, wake from a dark
power-down with the light returning at release (A 140 pA, B and C 60 pA).

| figure | value | meaning |
|---|---|---|
| vsg_60p_mv | 253.7 | load V_SG at 60 pA |
| vsg_1n4_mv | 359.2 | load V_SG at 1.4 nA |
| settle_b_us | 352 | B within 2 mV of its final level, after RST_PR falls |
| settle_b_nosink_us | 1636 | the same with the reset sink held off, so that reset only joins the nodes |
| leak_pa | 0.002 | current leaving PH through the off reset switch |
| ipd_na | 0.36 | one receptor's supply current in power-down, dark, RST_PR low |

## Edge stage (`edge_block`)

| figure | value | meaning |
|---|---|---|
| theta_pos_mv, theta_neg_mv | 7.82, 7.88 | abs(VA - VB) at which E rises, either sign |
| theta_pos_off_mv, theta_neg_off_mv | 6.73, 6.67 | the same as E falls |
| e_rise_us, e_fall_us | 0.137, 0.093 | E edges, 10 to 90 %, into the detector load |
| vds_tail_mv | 587 | tail with its cascode, receptors at 1.4 nA |
| vds_pair_mv | 242 | pair device, receptors at 60 pA |
| vsg_pr_mv | 253 | receptor load at 60 pA |
| ivdda_na | 154 | stage supply current, receptors at 1 nA |
| ipd_na | 0.055 | stage supply current in power-down |
| e_pd_mv | 0.00001 | E in power-down |

## Bias generator (`bias_block`)

Each line drives one unit load held at 0.6 V.

| line | current (nA) | target (nA) |
|---|---|---|
| VBN | 13.7 | 10 |
| VBP | 10.1 | 10 |
| VBN_ON | 0.31 | 0.25 |
| VBN_OFF | 3.24 | 2.5 |
| VBP_M | 30.4 | 20 |

The supply current is 0.073 nA in power-down and 93.9 nA active, the unit loads
included. VBN_ON reaches 90 % of its final value 5.5 us after the release.

## Detectors (`det_block`)

Driven through a kit inverter, each detector loaded by a real `ue_corr`.

| figure | value | meaning |
|---|---|---|
| w_on_us | 1406 | W_on': ON memory that keeps the stack sinking I_R |
| w_off_us | 84.3 | W_off': OFF pulse that keeps the stack sinking I_R |
| x_peak_v, y_peak_v | 1.181, 1.169 | memory node just after its input rises |
| x_push_v, y_push_v | -0.061, -0.315 | memory node just after its input falls while live |
| q_pref_pc | 2.72 | stack charge of a right-cell pulse, 100 us transit |
| null_ratio | 0.0002 | null over preferred charge, the same pulse reversed |

## Correlation cell (`corr_block`)

| figure | value | meaning |
|---|---|---|
| m_min_v | 0.00077 | M at its lowest with X and Y high |
| stack_leak_pa | 3.6 | stack current with one gate group high, the other low |
| i_stack_half_na | 10950 | stack current at M = VDDA/2, X and Y high |
| i_r_na | 30.4 | pull-up current I_R |
| stack_ratio | 360 | stack over I_R |
| x_th_v | 0.41 | X at which MR switches with Y high |
| mr_swing_v | 1.20 | MR swing |
| i_idle_pa | 69 | cell supply current at rest |
