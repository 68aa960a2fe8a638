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

Run M: `signoff sim signoff/umbraedge.toml model_agree --corner C` at each
corner and `make model_sweep` at typical, on 2026-12-21, on the model and the
parameter benches as first committed. The transistor side is the channel with
`ue_core` from its extraction and the receptors, edge stages and bias generator
from the schematic, started awake.

| edge (100 us, 1 nA, 40 %) | typical, transistors / model (pC) | slow | fast |
|---|---|---|---|
| right, bright | 1.938 / 1.971 | 1.440 / 1.467 | 2.224 / 2.232 |
| right, dark | 1.937 / 1.971 | 1.440 / 1.467 | 2.223 / 2.232 |
| left, bright | 1.950 / 1.971 | 1.452 / 1.467 | 2.232 / 2.232 |
| left, dark | 1.949 / 1.971 | 1.451 / 1.467 | 2.231 / 2.232 |
| charge_err_pct | 1.73 | 1.87 | 0.42 |

Every edge was reported in the right direction by both. The model runs about
1.5 % high at typical and slow. Its own pulse carries about 1.3 % more than
i_r times w_off (the swing of M's 10 fF and the stack's turn-off), and the
parameter bench's pulse (q_pref, 1.945 pC at typical) carries 0.4 % more than a
right edge of the channel.

The parameters of the same runs:

| parameter | typical | slow | fast |
|---|---|---|---|
| n_ut (mV) | 41.07 | 33.92 | 45.22 |
| v_ph (V) | 0.855 | 0.646 | 1.095 |
| c_ph (fF) | 495 | 510 | 526 |
| theta_on / theta_off (mV) | 6.83 / 5.14 | 5.42 / 4.14 | 6.90 / 5.14 |
| edge_gain (1/V) | 1.76e5 | 2.51e5 | 6.10e4 |
| t_edge (us) | 5.91 | 5.39 | 6.42 |
| w_off (us) | 59.3 | 51.3 | 51.3 |
| i_r (nA) | 32.8 | 28.2 | 43.0 |
| y_peak / y_th (V) | 1.074 / 0.401 | 0.975 / 0.528 | 1.168 / 0.285 |
| w_on (us) | 1650 | 2469 | 360 |
| x_peak (V) | 1.210 | 1.090 | 1.323 |
| t_k (us) | 3.04 | 3.13 | 2.56 |
| t_clear (ns) | 17.7 | 30.4 | 8.2 |
| y_dip (V) / t_y_rec (us) | -0.876 / 0.95 | -0.887 / 0.76 | -0.792 / 1.12 |

The sweep at typical gave all four edges right at 46 of 49 points, and
model_2ms reads 1; the datasheet plots it. CI's run G (`.ci/run` on commit
f14cd75) gave the same model_agree figures, and model_2ms read 1 at typical and
slow and 0 at fast, where W_on' is 360 us, short of the 550 us that the plan
asks of the model at 2 ms. In run G the planted fault gave 201 % at typical,
230 % at slow and 177 % at fast. With the planted fault
`model_off_capacitor` (two of the BC OFF capacitor's six units drawn as
dummies), model_agree at typical read 201 %: the transistors' left edges fell
to 0.655 pC while the model, which takes its detectors from the AB half, stayed
at 1.97 pC.
