# Block bench figures

Each block has a bench in `benches/blocks/` that prints the budget figures of its
block. `make BENCH CORNER=slow` runs one at one corner (for example `make
edge_block CORNER=slow`), and `signoff sim signoff/umbraedge.toml BENCH --corner
slow --at temp=85` the slow corner at 85 C. Corners: typical is tt, 1.2 V, 27 C;
slow is ss, 1.08 V, -40 C; fast is ff, 1.32 V, 85 C. "slow 85" is ss, 1.08 V,
85 C, where the mismatch row is also judged.

Every figure here comes from the schematic with junction areas and estimated
wire loads, except where a table says that the drawn core's extraction was
simulated. The runs were made on 2026-12-20 while building commit bbab41d; each
table says which state of the cells it ran on where that differs.

## Edge stage and receptors (`edge_block`)

The bench places three receptors and both edge stages as in the channel and
measures stage ab. Theta is abs(VA - VB) where E rises (and, "off", where it
falls back) on slow ramps of each sign. The peak is the largest abs(VA - VB) of a
40 % edge at 100 pA and 100 us transit, each receptor ramping over 20 us; the
margin is the peak less theta of that sign. C_PH comes from A's dark step at
60 pA. The stage in use has smaller pair inputs and larger mirrors than any
in this table, and its figures are the means of the mismatch runs below. "Now"
in this table is the stage of commits 07ada34 to 5798f83: the first landed stage
with five tail units instead of four (theta about 0.8 of before) and its pMOS
loads and copies (120 um2) and nMOS copy stacks (2u x 40u) twice as large. "Before" is the first
landed stage; "after" is the stage of commit bbab41d (pair inputs of 20 um2,
larger mirrors and threshold sink), all on this bench. The "after" stage was
taken out again because its longer mirror stacks made every channel deck about
a third slower and CI would not have finished in its two hours
(`doc/failures.md`); its figures stay here as the record of that attempt. The
"now" figures come from `signoff sim offline/umbraedge_offline.toml edge_block`
runs of commit 07ada34 at slow, slow
85 and fast; typical was not run.

| figure (mV, fF) | slow | slow 85 | typical | fast |
|---|---|---|---|---|
| theta, neg / pos, now | 5.46 / 5.36 | 8.02 / 7.87 | | 7.08 / 6.89 |
| theta off, neg / pos, now | 4.09 / 4.16 | 5.98 / 6.07 | | 5.13 / 5.22 |
| peak bright / dark, now | 11.81 / 10.14 | 13.15 / 11.55 | | 10.92 / 9.91 |
| margin bright / dark, now | 6.35 / 4.78 | 5.13 / 3.68 | | 3.84 / 3.02 |
| C_PH, now | 401 | 396 | | 425 |
| theta, neg / pos, before | 6.56 / 6.48 | 9.77 / 9.66 | 8.26 / 8.16 | 9.15 / 9.01 |
| theta, neg / pos, after | 6.09 / 5.96 | 9.24 / 9.08 | 7.85 / 7.71 | 9.17 / 9.01 |
| theta off, neg / pos, after | 4.28 / 4.36 | 6.71 / 6.81 | 5.63 / 5.72 | 6.84 / 6.92 |
| peak bright / dark, before | 12.16 / 10.40 | 13.58 / 11.88 | 13.04 / 11.26 | 11.46 / 10.36 |
| peak bright / dark, after | 14.54 / 12.49 | 16.76 / 14.58 | 16.04 / 13.78 | 14.62 / 13.07 |
| margin bright / dark, after | 8.45 / 6.53 | 7.52 / 5.50 | 8.19 / 6.07 | 5.45 / 4.06 |
| C_PH, before / after | 389 / 284 | 385 / 285 | 384 / 283 | 410 / 301 |

The "after" stage draws 157 nA at typical (154 before), its load's V_SG at fast, 60 pA
is 149 mV (4 U_T is 123 mV), the tail's V_DS at slow, 1.4 nA is 318 mV, and the
pair's V_DS at fast, 60 pA is 172 mV.

### Mismatch of the threshold

The stage in use has pair inputs of 30.6 um2, pMOS loads and copies of 238 um2,
nMOS copy stacks of 4u x 40u and a threshold of four VBN units against a 1:10
rectifier ("Thin dark margin at 85 C" in `doc/failures.md`). Its 40 fixed seeds
at slow, -40 C and 85 C come from `signoff sim offline/umbraedge_offline.toml
edge_block --corner slow --samples 40`, run on 2026-12-22 on the cells of commit
f872bc7 with two differences: S1 carried 11 fF and the deck ran gear of order 2,
which was tried for its cost and not kept (Cost of a channel run). A 1 us later
E moves theta on these ramps by about 0.03 mV, and the receptors' peaks do not
depend on it. The 40 samples at fast and a run of the final cells with backward
Euler were started and stopped unfinished, for lack of machine time.

| figure | -40 C | 85 C |
|---|---|---|
| theta pos / neg, mean (mV) | 5.30 / 5.67 | 7.79 / 8.21 |
| sigma of theta, pos / neg (mV) | 1.05 / 1.05 | 1.04 / 1.05 |
| theta off pos / neg, mean (mV) | 3.95 / 4.10 | 5.65 / 5.76 |
| stage offset, sigma (mV) | 0.91 | 0.91 |
| peak dark, mean and sigma (mV) | 10.77, 0.61 | 12.61, 0.58 |
| peak bright, mean and sigma (mV) | 12.48, 0.71 | 14.50, 0.60 |
| dark margin (peak less theta pos), mean and sigma (mV) | 5.46, 1.16 | 4.82, 1.14 |
| dark margin, least of 40 (mV) | 3.12 | 2.63 |
| mean dark margin over sigma of theta | 5.2 | 4.6 |
| mean dark margin over its own sigma | 4.7 | 4.2 |
| bright margin, mean and least (mV) | 6.82, 4.62 | 6.28, 3.98 |
| stages high at rest, of 80 | 0 | 0 |

The dark peak at slow, 85 C rose from 11.2 to 12.6 mV and the sigma of theta
fell from 1.19 to 1.04 mV, so the dark margin went from 2.4 to 4.2 sigma. A dark
edge moving the other way meets the other sign's theta, which is 0.4 mV higher
on average. Against it the dark margin at 85 C is 4.4 mV, about 3.7 sigma, and
that is the side on which `mc_dir` lost one edge of 40 samples at 85 C in runs
I and I2 (sample 24, stage BC, its peak 11.4 mV). Before this change, 24
samples of the stage with the present pair and mirrors but without its
power-down changes, with backward Euler and no capacitor on S1, gave a dark
margin of 5.07 mV with a sigma of 1.18 mV at slow, 85 C.

A second set of 40 seeds of `mc_dir` at slow, 85 C (`signoff sim
signoff/umbraedge.toml mc_dir --corner slow --at temp=85 --samples 40 --seed
1000`, commit 6442253, 2026-12-22) gave 40 of 40 right, against 39 of 40 on
CI's seeds.

### The channel's mismatch at ff, 85 C, 1.08 V

`make mc_fast` runs `mc_dir`'s 40 samples at ff, 1.08 V, 85 C with bcs
capacitors. Run on 2026-12-22 on commit a4f2c90, started at nice 19 while run
I2 shared the machine: 31 of 37 samples were right on all four edges and 6
were not, and 3 samples (1, 4 and 5) were stopped by signoff's 30-minute limit,
starved by the CI run, so they have no figure. The aim is at least 38 of 40.
Unlike the lost edges at slow, most misses here report an edge the wrong way,
with both cells pulsing: samples 8 (right dark), 20, 26 and 40 (left dark)
and 35 (right bright, 1.51 against 1.57 pC). Sample 38 pulsed both cells on
both right edges (null ratio 0.105) and lost both left edges. Why was not
studied; a second ON-set of one stage after the far stage's (the review's case
24) would give such a pattern.

The stage of commits 07ada34 to 5798f83, 40 fixed seeds of `edge_block` at slow,
at -40 C and at 85 C ("now" above): `signoff sim offline/umbraedge_offline.toml edge_block --corner
slow --samples 40`, the second with `--at temp=85`, run on 2026-12-20 on the
cells of this change (the edge stage is that of commit 07ada34). The bench
feeds the stages from its own reference devices, so VBN_OFF plays no part.
Sigma is the sample standard deviation over the 40 seeds.

| figure | -40 C | 85 C |
|---|---|---|
| theta pos / neg, mean (mV) | 5.35 / 5.81 | 7.83 / 8.36 |
| sigma of theta, pos / neg (mV) | 1.19 / 1.19 | 1.19 / 1.19 |
| peak dark, mean and sigma (mV) | 9.78, 0.58 | 11.20, 0.56 |
| dark margin (peak less theta), mean and sigma (mV) | 4.43, 1.45 | 3.37, 1.43 |
| dark margin, least of 40 (mV) | 1.30 | 0.18 |
| mean dark margin over sigma of theta | 3.7 | 2.8 |
| mean dark margin over its own sigma | 3.1 | 2.4 |
| bright margin, mean and least (mV) | 5.48, 2.84 | 4.36, 1.81 |
| E rose on both edges | 40 of 40 | 40 of 40 |
| E fell back after both theta ramps | 39 of 40 | 40 of 40 |

At -40 C, seed 31's offset (theta pos 2.8 mV) kept E high after the positive
theta ramp, so the run found no falling threshold of that sign. At 85 C the
least dark margin, 0.18 mV, is a sample that E still crossed; the dark margin
at 85 C is the tightest figure of the stage, as the plan's timing budget
expected. In the channel, `mc_dir` gave 40 of 40 samples at -40 C and at 85 C
(runs D and E in the README). The run below is of the "after" stage.

40 fixed seeds of `edge_block` at slow, at -40 C and at 85 C
(`signoff sim signoff/umbraedge.toml edge_block --corner slow --samples 40`, the
second with `--at temp=85`), on the "after" stage of commit bbab41d:

| figure | -40 C | 85 C |
|---|---|---|
| sigma of theta, pos / neg (mV) | 1.75 / 1.65 | 1.78 / 1.66 |
| of which stage offset / common (mV) | 1.64 / 0.44 | 1.66 / 0.45 |
| margin of the dark peak over theta, in sigma | 3.84 | 3.18 |
| margin of the bright peak over theta, in sigma | 5.03 | 4.47 |
| theta over sigma at rest, pos / neg | 3.28 / 3.79 | 4.99 / 5.66 |
| theta off over sigma, pos / neg | 2.60 / 2.93 | 3.78 / 4.09 |
| E rose on both edges | 40 of 40 | 40 of 40 |

In 2 samples of 40 at -40 C (seeds 12 and 35) the stage's offset, about 3.9 mV,
kept E high after the theta ramp, so at -40 C the rest side now sets the margin.
For the first landed stage the review's run gave a sigma of 1.3 and 1.5 mV at
-40 C; on this bench its dark margin was about 3.0 sigma at -40 C and 1.6 sigma
at 85 C. A study that moved one group's threshold voltage at a time put the
spread of the first stage at 0.85 mV from the pair, 0.67 from the pMOS loads and
copies, 0.67 from the nMOS copies, 0.47 from the threshold sink, 0.21 from the
rectifier mirrors and 0.20 from the tail.

The bench carries 2 pF on VBN and VBP. With the lines' 20 fF alone, half of the
mismatch samples stopped with "timestep too small" at node vbn as E switched;
the lines carry DC, and theta moved by less than 1 uV.

## Detectors (`det_block`)

A single ON cell and a single OFF cell, each driven through a kit inverter and
loaded by a real `ue_corr`, with the memory nodes' wiring as extracted from the
drawn core. W_on' and W_off' run from the input's edge until the loaded cell's
MR falls. The pulse width is the time the ON-set pulse K stays above VDDA/2.
The VBN_OFF dip is how far the line falls below its rest when an OFF detector's
Y is pushed below VSSA.

| figure | slow | slow 85 | typical | fast |
|---|---|---|---|---|
| W_on' (us) | 2374 | 1603 | 1606 | 359 |
| W_off' (us) | 82.7 | 92.3 | 84.1 | 61.7 |
| ON-set pulse (us) | 5.1 | 4.0 | 3.7 | 2.6 |
| E rise into the detector (ns) | 40 | 56 | 63 | 104 |
| VBN_OFF dip (mV) | 230 | 103 | 254 | 218 |

Slow ran on the cells of commit bbab41d; typical and fast on the same cells
before the pulse's switches moved to the rails; slow 85 on the cells of commit
736721f with the core section still in the bench.

With VBN_OFF at 3.5 nA instead of 2.5 nA (the narrow mark's fix, see
`doc/failures.md`), `signoff sim offline/umbraedge_offline.toml det_block`
gave the figures below. The bench places the detector and correlation
schematics with the memory nodes' wiring from the drawn core's extraction as
lumped capacitors, not the extraction itself. The model's parameter bench
(`doc/model.md`) measures W_off' on the extraction: 51.3, 59.3 and 51.3 us.

| figure | slow | typical | fast |
|---|---|---|---|
| W_on' (us) | 2373 | 1606 | 359 |
| W_off' (us) | 51.6 | 59.6 | 51.9 |
| ON-set pulse (us) | 3.2 | 3.0 | 2.4 |
| VBN_OFF dip (mV) | 224 | 251 | 216 |

At slow the run first stopped with "timestep too small" at node iref 1.3 us
after the input edges, twice (with and without gmin stepping for the operating
point). The bench now limits its steps to 0.1 us instead of 0.25 us, and the
slow column comes from that deck; typical and fast ran with 0.25 us steps.

### With the ON sink's foot

The ON sink now stands on a 0.3/0.13 um foot, as does VBN_ON's reference, and
each detector's pull-up switch sits above its feed. `signoff sim
offline/umbraedge_offline.toml det_block` at every corner of that configuration,
run on 2026-12-22 on the cells of commit f872bc7, gave:

| corner | VBN_ON at rest (mV) | W_on' (us) | W_off' (us) | ON-set pulse (us) | Y pushed below VSSA (V) |
|---|---|---|---|---|---|
| slow | 346 | 2920 | 52.8 | 3.2 | -0.09 |
| typical | 186 | 2108 | 60.8 | 3.0 | -0.11 |
| fast | 63.7 | 988 | 53.0 | 2.4 | -0.14 |
| ss, -40 C, 1.32 V | 346 | 4117 | 75.4 | 3.9 | -0.09 |
| ss, 85 C, 1.08 V | 175 | 3008 | 61.2 | 3.3 | -0.13 |
| ff, 85 C, 1.08 V | 62.6 | 789 | 41.8 | 2.0 | -0.15 |
| ff, -40 C, 1.32 V | 235 | 785 | 47.3 | 2.2 | -0.10 |
| ss, bcs capacitors | 346 | 2463 | 43.0 | 2.7 | -0.10 |
| ff, wcs capacitors | 63.7 | 1171 | 64.0 | 2.9 | -0.14 |

At fast VBN_ON rests at 64 mV instead of 14 mV, so the sink runs at its line
current and W_on' is 988 us instead of 359 us. Y's push below VSSA is the
starved EB fall of the bench's stand-in. W_off' stays below the plan's 60 us at
slow, fast and three crossed corners (`signoff/pending`).

## Core's inhibit cases (`core_block`, outside CI)

The drawn core's extraction, driven by four edge-stage stand-ins: right and left
edges at 100 us, the same with the first stage falling back 40 us after the
second, and a right edge at 20 us. It stalls at slow ("timestep too small",
`doc/failures.md`), so it runs by `make core_block` and not in CI. The same cases
run in the channel as `offset_dir`, which is in CI.

| figure | typical | fast | slow |
|---|---|---|---|
| least preferred charge (pC) | 2.68 | 2.58 | 2.27 (commit 736721f) |
| largest null charge (pC) | 0.0014 | 0.034 | 0.0007 (commit 736721f) |
| null charge of the late-fall cases (pC) | 0.0012 | 0.034 | 0.0007 (commit 736721f) |

Typical and fast ran on the cells of commit bbab41d before the pulse's switches
moved to the rails.

## Correlation cell (`corr_block`)

| figure | slow | slow 85 | typical | fast |
|---|---|---|---|---|
| I_R (nA) | 26.2 | 28.9 | 30.4 | 39.3 |
| stack leakage, one gate group high (pA) | 0.23 | 1.2 | 3.6 | 96 |
| stack current over I_R at M = VDDA/2 | 206 | 188 | 361 | 398 |
| X at which MR switches (V) | 0.54 | 0.45 | 0.41 | 0.29 |

With the bleed inside the Y group in place of the fourth Y device, the standing
current out of S with X and Y at rest is 1.25 pA at fast and 1.23 pA at ff,
85 C, 1.08 V, against 31.4 and 31.2 pA before (`corr_block`, 2026-12-22,
commit f872bc7).

## Bias generator (`bias_block`)

Each line drives one unit load held at 0.6 V.

| line (nA) | design | slow | typical | fast |
|---|---|---|---|---|
| VBN | 10 | 12.9 | 13.7 | 16.7 |
| VBP | 10 | 10.0 | 10.1 | 10.1 |
| VBN_ON | 0.25 | 0.15 | 0.31 | 1.72 |
| VBN_OFF, before | 2.5 | 2.34 | 3.24 | 5.36 |
| VBN_OFF, now | 3.5 | 3.80 | 4.63 | 6.45 |
| VBP_M | 20 | 26.1 | 30.4 | 39.3 |
| supply in power-down | | 0.02 | 0.07 | 1.37 |
| supply, active | | 84.6 | 93.9 | 114 |

The nMOS lines run above their design currents because the unit loads sit at a
V_DS of 0.6 V while each reference diode sits at its own V_GS (0.05 to 0.25 V),
and long sg13_lv nMOS gain current with V_DS. VBP_M copies two VBN units and
doubles the excess; the pMOS line VBP is within 1 %. At fast, VBN_ON is set by
the unit's own floor at V_GS of a few mV (1.3 nA at V_GS = 0). Every budget that
a line sets (theta, W_on', W_off', I_R) is measured on its own block, at its own
V_DS, in the tables above. The typical column is the first landing's run; since
then only VBN_OFF's source has changed (0.35 um wide instead of 0.25 um), and
its "now" row and the supply currents below come from a `signoff sim` run of
that change: in power-down 0.02, 0.07 and 1.37 nA, active 86.5, 95.9 and
116 nA at slow, typical and fast.

## Crossed corners

`make crossed` runs every block bench at ss -40 C 1.32 V, ss 85 C 1.08 V,
ff 85 C 1.08 V, ff -40 C 1.32 V, ss with the capacitors at bcs and ff with the
capacitors at wcs (configuration `offline/umbraedge_offline.toml`). The tables
below come from `signoff sim` runs of that configuration on 2026-12-20: the
receptor, edge stage and correlation cell on the cells of commit 1c8dec4 (the
edge stage in use, with five tail units), the bias generator and the detectors
again after VBN_OFF was raised to 3.5 nA. The detectors and correlation cell
are their schematics with the memory nodes' wiring from the drawn core's
extraction as lumped capacitors, and the rest is schematic.

| bias, detectors, correlation | ss cold high | ss hot low | ff hot low | ff cold high | ss cap bcs | ff cap wcs |
|---|---|---|---|---|---|---|
| VBN_ON (nA) | 0.15 | 0.24 | 1.72 | 0.89 | 0.15 | 1.72 |
| VBN_OFF (nA) | 3.82 | 3.99 | 6.41 | 6.45 | 3.80 | 6.45 |
| VBP_M (nA) | 29.8 | 29.0 | 36.2 | 32.6 | 26.3 | 39.7 |
| I_R (nA) | 29.5 | 28.9 | 36.1 | 32.2 | 26.2 | 39.3 |
| stack leakage (pA) | 1.0 | 1.2 | 75 | 8.6 | 0.23 | 96 |
| stack over I_R | 432 | 188 | 255 | 572 | 206 | 398 |
| W_on' (us) | 3276 | 1842 | 287 | 630 | 2003 | 425 |
| W_off' (us) | 74.2 | 59.7 | 40.7 | 46.5 | 41.9 | 62.8 |
| ON-set pulse (us) | 3.9 | 3.3 | 2.0 | 2.2 | 2.7 | 2.9 |

`det_block` at ss cap bcs first stopped with "timestep too small" at node iref
0.4 us after its input edges, as at slow; its column comes from the deck with
0.1 us steps, the other columns from the deck with 0.25 us steps.

Budgets missed at crossed corners: W_off' is below the plan's 60 us at ff,
85 C, 1.08 V (40.7 us), at ss with bcs capacitors (41.9 us), at ff, -40 C,
1.32 V (46.5 us) and, just, at ss, 85 C, 1.08 V (59.7 us), and W_on' is below the plan's 300 us at ff, 85 C, 1.08 V
(287 us): the fast sinks at low supply swing their nodes less, and the OFF pulse
is shorter by design since VBN_OFF was raised. W_off' at ss, -40 C, 1.32 V is
74.2 us, inside the 100 us that the narrow mark's spacing allows (it was 115 us
before VBN_OFF was raised). An OFF pulse needs to outlast only the gap when a
stage falls before the far stage rises, and an ON memory only the time to the
far OFF-set. The channel's rows were not run at crossed corners. These misses are
listed in `signoff/pending`.

With VBN_OFF at 2.65 nA (attempt 3 at the W_off' budget, not taken, see
`doc/failures.md`), the same bench gave W_off' of 108.8, 85.0, 47.1, 52.6, 61.5
and 72.7 us and W_on' of 3283, 1846, 287, 631, 2007 and 426 us at these six
corners in order, and `mark` at ss, -40 C, 1.32 V gave 2 of 4.

| receptor and edge stage | ss cold high | ss hot low | ff hot low | ff cold high | ss cap bcs | ff cap wcs |
|---|---|---|---|---|---|---|
| theta neg / pos (mV) | 5.46 / 5.35 | 8.02 / 7.87 | 7.22 / 7.05 | 5.44 / 5.33 | 5.46 / 5.36 | 7.08 / 6.89 |
| theta off neg / pos (mV) | 3.95 / 4.03 | 5.98 / 6.07 | 5.40 / 5.48 | 3.98 / 4.05 | 4.09 / 4.16 | 5.13 / 5.22 |
| peak bright / dark (mV) | 11.7 / 10.1 | 13.2 / 11.6 | 11.2 / 10.1 | 10.6 / 9.3 | 11.8 / 10.1 | 10.9 / 9.9 |
| dark margin over theta (mV) | 4.73 | 3.68 | 3.09 | 4.01 | 4.78 | 3.02 |
| C_PH (fF) | 395 | 396 | 426 | 414 | 401 | 425 |
| load V_SG at 60 pA (mV) | 360 | 252 | 152 | 256 | 363 | 155 |
| stage ab supply, idle (nA) | 183 | 198 | 220 | 186 | 180 | 223 |
| B settled after reset (us) | 265 | 414 | 314 | 229 | 249 | 289 |
| receptor in power-down (nA) | 0.04 | 0.59 | 7.6 | 0.17 | 0.20 | 10.7 |

The edge stage works at every crossed corner; its nominal dark margin is
smallest at ff, 85 C with wcs capacitors (3.0 mV) and at ff, 85 C, 1.08 V
(3.1 mV), as at the fast corner (3.0 mV).

