# Cost of a channel run

A channel deck simulates the whole channel, about 250 PSP transistors and 60 MIM
capacitors on 1,032 equations, for 2.4 to 5 ms. CI runs it 80 times for `mc_dir`
alone, so the cost of one run sets CI's time. The figures below come from
ngspice's own account (`rusage all` after `run`) of one `mc_dir` sample at the
slow corner and 85 C.

## Where the time went at commit 5798f83

Sample 1 of `signoff sim signoff/umbraedge.toml mc_dir --corner slow --at temp=85
--samples 2`, on the schematic front end and the extracted core:

| item | value |
|---|---|
| analysis time | 405 s |
| device loading | 361 s (89 %) |
| factoring and solving | 29 s |
| time points, accepted | 19,850 |
| time points, rejected | 16,687 (46 %) |
| Newton iterations | 104,138 |

Nearly all of the accepted points sit in bursts around the logic events of the
four edges. Between the events the step stays at its 1 us limit, which accounts
for about 2,700 points. Each event, one edge stage's E rising or falling with
what it sets off in the core, takes about 1,000 to 1,300 accepted points within
about 10 us, and each edge has four such events. One E rise at AB, read from the
saved waveforms of the same deck (time points counted per 40):

| span | what moves | step |
|---|---|---|
| 10 us | CMP creeps up to the first inverter's trip | 40 to 250 ns |
| 0.5 us | S1 falls, starved at 10 nA | 2 to 10 ns |
| 90 ns | E rises, KB falls and K rises (the ON-set pulse) | 0.03 to 0.5 ns |
| 100 ns | X fills, S2 rises, EB falls and pushes Y to -0.78 V | 0.03 to 0.5 ns |
| 0.8 us | Y returns through the reversed OFF sink | 2 to 7 ns |
| 3 us | D falls through the NAND's trip, K falls | 0.06 to 20 ns |
| 6 us | D's tail | 10 to 50 ns |

The steps are this short because backward Euler's truncation error is first
order: a transition of a fraction of a nanosecond on a node of a few fF needs
tens of points at reltol = 1e-4. The rejected steps are rejected by the
truncation-error check, not by Newton's method: the run took 2.85 Newton
iterations for each point it tried, and a point on which Newton's method fails
costs itl4 = 100 iterations before the step is cut, so at most a few hundred of
the 16,687 rejections can be failures to converge. ngspice doubles the step after
each accepted point, and within an event the next transition begins before the
grown step is accepted, so about every second step is tried twice.

## What was changed, and what it gave

Parallel units that share all four nets are one instance with m: the edge
stage's tail units, its rectifier mirrors, its threshold sink and its two bias
units, and the two VBN sinks of VBP_M in the bias generator. The kit draws the
mismatch of such an instance with a sigma over sqrt(m W L), as for the separate
units. The series stacks stay, because their devices are already at the kit's
longest length of 10 um. EB's fall is starved, which removes Y's slam below
VSSA and its recovery from every ON-set.

| block | MOS devices at commit 5798f83 | now |
|---|---|---|
| receptor (three) | 12 | 12 |
| edge stage (two) | 71 | 58 |
| bias generator | 17 | 17 |
| ON detector (two) | 20 | 21 |
| OFF detector (two) | 5 | 5 |
| correlation cell (two) | 13 | 13 |
| channel | 271 | 247 |

The two decks below are sample 1 of `mc_dir` at slow, 85 C (seed 1), one from
commit 5798f83 and one from this design, each with `rusage all` after `run`,
run side by side by ngspice on the same machine on 2026-12-22. They do not
have the same draws, because the draws follow the device list. A third deck,
this design with 11 fF on S1, ran beside them.

| deck | CPU time | time points | rejected | Newton iterations | right charge |
|---|---|---|---|---|---|
| commit 5798f83 | 439 s | 36,537 | 16,687 (46 %) | 104,138 | 3.57 pC |
| this design | 368 s | 33,508 | 15,287 (46 %) | 95,704 | 4.36 pC |
| this design, 11 fF on S1 | 390 s | 36,839 | 16,919 (46 %) | 103,339 | 4.24 pC |

A sample now costs 0.84 of commit 5798f83's, against the aim of 0.4. The
points still come in bursts at the logic events, and about every second step
is still rejected by the truncation check, because the events' fast
transitions (E, KB, K and the pulse's D) set the step, not the slam of Y.

The larger lever is the integration method. With gear of order 2 a sample at
slow, 85 C took about a quarter of the time points, once S1 carried 11 fF.
At slow, -40 C it stalled in 32 of 40 `mc_dir` samples, and in other decks
without the capacitor, always naming the IREF pin or VBN, so every deck keeps
backward Euler ("Second-order integration in mc_dir (attempt 2)" in
`doc/failures.md`). The capacitor alone only adds time points under backward
Euler, so it is not in the design.
