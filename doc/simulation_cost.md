# Cost of a channel run

A channel deck simulates the whole channel, about 270 PSP transistors and 60 MIM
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

Parallel units that share all four nets are now one instance with m: the edge
stage's five tail units, its rectifier mirrors of two and five units a side and
its two bias units, and the two VBN sinks of VBP_M in the bias generator. The kit
draws the mismatch of such an instance with a sigma over sqrt(m W L), as for the
separate units. An edge stage has 56 devices instead of 71. The series stacks stay
as they are, because their devices are already at the kit's longest length of
10 um. The first line below is sample 1 of the run above; the other two are the
same deck with the new cells swapped in, run by ngspice alone while other runs
shared the machine. They do not have the same draws, because the draws follow
the device list.

| deck | analysis time | time points | rejected | Newton iterations | time a point |
|---|---|---|---|---|---|
| commit 5798f83 | 405 s | 36,537 | 16,687 | 104,138 | 11.1 ms |
| units merged | 360 s | 38,623 | 17,715 | 109,376 | 9.3 ms |
| units merged, EB's fall starved | 329 s | 35,301 | 16,098 | 99,789 | 9.3 ms |

A point costs about 16 % less, and the number of points depends more on the
draws than on these changes. The starved fall of EB removed the slam of Y below
VSSA and its recovery, but the events' other transitions still set the step.
Both changes redraw every mismatch sample, and with them ``mc_dir`` lost its
row at 85 C in run H (37 of 40), so they were taken out again until the edge
stage has more margin ("The mismatch row lost after the redraw" in
`doc/failures.md`). The cells are those of commit 5798f83 again.

The larger lever is the integration method. With gear of order 2 the same sample
took 88 s and 7,507 time points (1,629 rejected), the right cell's charge within
0.07 % of backward Euler's, once S1 carried 12 fF. At the slow corner the decks
still stalled at the edge stage's output inverters, so every deck keeps backward
Euler ("Second-order integration in the channel decks" in `doc/failures.md`).
With the merged units a sample cost about 0.8 of commit 5798f83's, against the
aim of 0.4; without them it costs what it did.
