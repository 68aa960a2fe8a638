# Verilog-A model of the channel

`model/ue_channel.va` is the channel as a handful of state equations. It has the
pins of `ue_channel` in the same order, so a deck can place either one, and it is
compiled by OpenVAF (`make model`) and loaded by ngspice as an OSDI device. It
runs in continuous time only, so there is no `cross`, `timer`, `transition`,
`idtmod` or `absdelay` anywhere. A four-edge run takes a few CPU seconds where
the transistor channel takes about eight CPU minutes, which is what lets the
model sweep transit and background in CI.

We do not type in any of its parameters. `model/params.tcl` simulates two block
benches on the extracted core and the receptor and edge-stage schematics at the
corner where the model is about to run, and hands the model what they measure.

## Equations

Each receptor is its node capacitance and the diode-connected load,

    C_own dV/dt = I_ref exp((V_SG - V_SG,ref) / nU_T) - I_photo

where `C_own` is the measured node capacitance less the bench's 100 fF
photodiode, and `V_SG,ref` is the load's measured V_SG at `I_ref`. RST_PR closes a
1 uS conductance between neighbouring receptors.

Each edge stage is a latch `s` on the absolute receptor difference
`d = |V_1 - V_2|`,

    ds/dt = (L(d - theta_on) (1 - s) - L(theta_off - d) s) / tau_e

where `L` is a logistic step whose 10 to 90 % width is `0.8 VDDA / edge_gain`, and
`tau_e = t_edge / ln 2`. Between the two thresholds both terms vanish and `s` holds.
E is a sharp step of `s` at one half, so it comes `t_edge` after the threshold
but switches within a few hundred ns, as the stage's output does. EB is `1 - E`.
PD forces `s` to 0.

The ON-set pulse is E times a copy of not E that relaxes with `t_k / ln 2`, so it
stays above one half for `t_k` after E rises and never fires on a falling E.
During its own pulse the ON memory X is charged to `x_peak`. The other location's
pulse empties it with a time constant that clears it in `t_clear`, and the
saturated sink otherwise discharges it at the constant rate that takes it from
`x_peak` to the stack threshold `y_th` in `w_on`.

The OFF memory Y follows EB through its coupling capacitor, so a rise of EB lifts
it by `y_peak`. The sink then brings it down at the constant rate that takes it
to `y_th` in `w_off`. A falling EB pushes Y below VSSA, where the junction holds
it at `y_dip` and the reversed sink returns it in `t_y_rec`.

Each correlation cell is its motion node M with 10 fF, pulled up by `i_r` and
pulled down by a stack that sinks up to ten times `i_r` while both of its gates
are above `y_th`. The stack's current leaves by SR or SL, so the charge read
there is what the transistor benches read. The squaring inverter is a logistic
step of M at half the supply behind 10 kOhm. The right cell is gated by Y_AB and
X_BC, the left one by Y_BC and X_AB. EN_DET low clamps X and Y to VSSA and M to
VDDA.

## Parameters

| parameter | meaning | taken from |
|---|---|---|
| n_ut | receptor log slope | V_PH at 0.6 and 1.4 times the background |
| v_ph, i_ref | receptor level and the background where it was read | V_PH at the background |
| c_ph | receptor node capacitance with the photodiode | relaxation after a 10 % step of A alone, inside theta: `1 - exp((V - V_final)/nU_T)` decays with `C nU_T / I` |
| theta_on, theta_off | edge-stage thresholds up and back | slow ramps of the receptor difference, both signs |
| edge_gain | the stage's gain at its switching point | difference between E at 10 and 90 % on the slow ramp |
| t_edge | stage delay | a 40 % edge at 100 us: difference crossing theta_on to E at half the supply |
| w_off, i_r, y_peak, y_th | OFF pulse width, pull-up current, Y's jump and the stack threshold | a preferred right edge on the extracted core, driven by two edge stages |
| w_on, x_peak, t_k, t_clear | ON memory width, X's level, ON-set pulse, clearing | the same bench |
| y_dip, t_y_rec | Y below VSSA and its return | the same bench, as E_AB rises |

The detector and correlation parameters come from the AB half of the core
(OFF at AB, ON at BC, the right cell), and the model gives both halves the same
figures. The core is drawn in common centroid, with the two halves' memory
capacitors interleaved in one array. An asymmetric slip in the core therefore shows up as disagreement on the
left edges, which is what the planted fault `model_off_capacitor` checks.

A few values are structural and not measured: the 10 fF of M, a stack ten
times stronger than its pull-up, 0.2 us to charge X, 1 us for the enable clamps,
and the widths of the logistic steps. In model runs at typical, twice the
capacitance of M raised the preferred charge by 0.6 % and half the stack's
strength lowered it by 0.7 %. The others were not varied.

## What the model leaves out

The model has no mismatch, no bias generator (IREF sees a 50 MOhm load to VDDA
so that the host's sink has a path) and no wake-up dynamics beyond PD and
EN_DET's clamps. The receptors' dark current and the pair's gate tunnelling are
not in it, so its receptors run slightly faster than the transistors' at
100 pA and below. Its supply current is that of the receptors and the pull-ups
only.

## Benches

| bench | what it runs | figure |
|---|---|---|
| model_agree | the parameter benches, then the transistor channel and the model on the same four 40 % edges at 100 us and 1 nA, each started awake | `charge_err_pct`, the worst difference of the four preferred charges in percent of the transistors' |
| model_sweep | the parameter benches, then the model alone at transits of 20 us to 2 ms against backgrounds of 100 pA to 10 nA, three points a decade, both directions and polarities | `correct_2ms`, 1 if all four edges at 2 ms and 100 pA are right |

Both run the four edges as two decks side by side, the right-moving pair and
the left-moving pair (`model/edges.sp`), and score them with
`meas/direction.tcl`. `make model_agree CORNER=slow` runs the first at one
corner, and `make model_sweep` records the sweep at typical in
`doc/data/model_sweep_typical.csv` for the datasheet.

## Results

Run I2: `.ci/run` on a clean clone of commit f1166bb on 2026-12-22, whose
channel configuration runs `model_agree` and `model_sweep` at each corner. The
transistor side is the channel with `ue_core` from its extraction and the
receptors, edge stages and bias generator from the schematic, started awake.

| edge (100 us, 1 nA, 40 %) | typical, transistors / model (pC) | slow | fast |
|---|---|---|---|
| right, bright | 1.974 / 2.048 | 1.468 / 1.594 | 2.210 / 2.254 |
| right, dark | 1.974 / 2.047 | 1.469 / 1.595 | 2.209 / 2.253 |
| left, bright | 1.980 / 2.047 | 1.477 / 1.593 | 2.215 / 2.253 |
| left, dark | 1.979 / 2.048 | 1.477 / 1.595 | 2.213 / 2.254 |
| charge_err_pct | 3.743 | 8.641 | 2.003 |

Every edge was reported in the right direction by both. The model runs high at
every corner, most at slow (8.6 %, against 1.9 % before the edge stage and
detectors changed in this run); why it grew at slow was not studied.

The parameters of the same runs:

| parameter | typical | slow | fast |
|---|---|---|---|
| n_ut (mV) | 41.10 | 33.92 | 45.42 |
| v_ph (V) | 0.855 | 0.646 | 1.077 |
| c_ph (fF) | 442 | 455 | 455 |
| theta_on / theta_off (mV) | 7.04 / 5.16 | 5.58 / 4.18 | 5.95 / 3.93 |
| edge_gain (1/V) | 1.88e+05 | 2.62e+05 | 1.03e+05 |
| t_edge (us) | 7.57 | 6.63 | 7.78 |
| w_off (us) | 60.1 | 52.0 | 52.1 |
| i_r (nA) | 32.8 | 28.2 | 42.4 |
| y_peak / y_th (V) | 1.070 / 0.390 | 0.972 / 0.520 | 1.162 / 0.270 |
| w_on (us) | 2202 | 3119 | 988 |
| x_peak (V) | 1.215 | 1.093 | 1.330 |
| t_k (us) | 4.38 | 4.57 | 3.48 |
| t_clear (ns) | 17.8 | 30.0 | 10.7 |
| y_dip (V) / t_y_rec (us) | -0.113 / 11.38 | -0.090 / 12.14 | -0.137 / 9.06 |

The sweep at typical and model_2ms are in the datasheet. In run I2 model_2ms
read 1 at all three corners: with the ON sink's foot, W_on' at fast is 988 us,
above the 550 us that the plan asks of the model at 2 ms. With the planted fault
`model_off_capacitor` (two of the BC OFF capacitor's six units drawn as
dummies), model_agree read 209 % at typical, 250 % at slow and 190 % at fast in
run I2: at typical the transistors' left edges fell to 0.665 pC while the
model, which takes its detectors from the AB half, stayed at 2.06 pC.
