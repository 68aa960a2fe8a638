# Verilog-A model of the channel

`model/ue_channel.va` is the channel as a handful of state equations. It has the
pins of `ue_channel` in the same order, so a deck can place either one, and it is
compiled by OpenVAF (`make model`) and loaded by ngspice as an OSDI device. It
runs in continuous time only, so there is no `cross`, `timer`, `transition`,
`idtmod` or `absdelay` anywhere. A four-edge run takes a few seconds where the
transistor channel takes about four minutes, which is what lets the model sweep
transit and background in CI.

We do not type in any of its parameters. `model/params.tcl` simulates two block
benches on the extracted core and the receptor and edge-stage schematics at the
corner where the model is about to run, and hands the model what they measure.

## Equations

Each receptor is its node capacitance and the diode-connected load,

    C_own dV/dt = I_ref exp((V_SG - V_SG,ref) / nU_T) - I_photo

where `C_own` is the measured node capacitance less the bench's 100 fF
photodiode, and `V_SG,ref` is the load's measured V_SG at `I_ref`. RST_PR closes a
1 uS conductance between neighbouring receptors.

Each edge stage is a latch `s` (0 or 1, E is `s`, EB is `1 - s`) on the absolute
receptor difference `d = |V_1 - V_2|`,

    ds/dt = (L(d - theta_on) (1 - s) - L(theta_off - d) s) / tau_e

where `L` is a logistic step whose 10 to 90 % width is `0.8 VDDA / edge_gain`, and
`tau_e = t_edge / ln 2`. Between the two thresholds both terms vanish and `s` holds.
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
| c_ph | receptor node capacitance with the photodiode | relaxation after a 40 % step: `exp((V - V_final)/nU_T) - 1` decays with `C nU_T / I` |
| theta_on, theta_off | edge-stage thresholds up and back | slow ramps of the receptor difference, both signs |
| edge_gain | the stage's gain at its switching point | difference between E at 10 and 90 % on the slow ramp |
| t_edge | stage delay | a 40 % edge at 100 us: difference crossing theta_on to E at half the supply |
| w_off, i_r, y_peak, y_th | OFF pulse width, pull-up current, Y's jump and the stack threshold | a preferred right edge on the extracted core, driven by two edge stages |
| w_on, x_peak, t_k, t_clear | ON memory width, X's level, ON-set pulse, clearing | the same bench |
| y_dip, t_y_rec | Y below VSSA and its return | the same bench, as E_AB rises |

The detector and correlation parameters come from the AB half of the core
(OFF at AB, ON at BC, the right cell), and the model gives both halves the same
figures. The core is drawn in common centroid, so the halves match to a few
fF. An asymmetric slip in the core therefore shows up as disagreement on the
left edges, which is what the planted fault `model_off_capacitor` checks.

A few values are structural and not measured: the 10 fF of M, a stack ten
times stronger than its pull-up, 0.2 us to charge X, 1 us for the enable clamps,
and the 5 mV and 20 mV widths of the logistic steps. Each of these moves the
preferred charge by well under 1 %.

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
