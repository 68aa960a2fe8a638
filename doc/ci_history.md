# CI time

CI (`.ci/run`) builds everything, runs `make test` and then `signoff run` on both
configurations side by side. Its limit is 120 minutes and the specification aims
at 30. Nearly all of the time goes into the channel's transistor decks, and most of
that into `mc_dir`: 80 runs of the whole channel, eight at a time on 8 cores.

## Runs

Each run below is `.ci/run` on a clean clone with an empty HOME and CI=true, on a
developer's machine with 8 cores, unless it is named a landing. The landing
machine has run 7 to 11 % slower than the developers' machines.

| run | commit | minutes | what changed before it |
|---|---|---|---|
| D | 33b8fbe | 103 | the clock stops once VALID is up; the two configurations run side by side |
| E | c6bddf5 | 115 | VBN_OFF at 3.5 nA; its planted fault's rerun took 613 s, and two block benches shared the machine for about 20 minutes |
| landing | b3823b2 | over 120 | the same design as run E: CI did not finish |
| F | 7450cf9 | 83 | `mc_dir` starts awake from its operating point; the IREF branch stays on in power-down |
| landing | 65e7a17 and later | 89 (5332 s) | as run F |
| G | f14cd75 | 112 | the Verilog-A model, its parameter benches and its planted fault (about 70 CPU minutes); about 6 minutes of a side job |
| landing | 5798f83 | 93 (5557 s) | as run G, without loading the compiled model into the transistor decks |
| H | d722fe2 | stopped after 73 | parallel units merged, EB's fall starved, the ON sink's foot and the stack's bleed: the core's configuration passed, ``mc_dir`` gave 37 of 40 at 85 C, and the run was stopped before the channel's last benches and faults |
| landing | 200d74d | 116 (6978 s) | the circuits of commit 5798f83 |
| I | f872bc7 | 82 (4940 s) | this design: the edge stage with the smaller pair and larger mirrors, the wake-up changes, and the cells of run H; the core's configuration passed, the channel's failed only at `model_agree` at fast, whose parameter bench stopped, and its planted fault with it; offline block benches at nice 19 shared the machine throughout and finished almost nothing |
| I2 | f1166bb | 81 (4838 s) | the model's parameter bench mended |

## Where the time goes

In run G the channel's configuration took 6119 s, its planted faults 601 s. A
mismatch sample took 6 to 9 minutes, so `mc_dir` was about two thirds of the run.
The model's two benches add about 70 CPU minutes, because each corner runs the
parameter benches and, for `model_agree`, the transistor channel, and the planted
fault in the core's capacitor array runs `model_agree` again at every corner.

What a channel run spends its time on, and what was changed to cut it, is in
"Cost of a channel run" (`doc/simulation_cost.md`).
