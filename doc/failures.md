# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures
are from schematic simulation unless an entry says otherwise.

## Detector sinks set by subthreshold current at fast, 85 C

- Failed: W_on' fell to 113 us and W_off' to 42 us at fast, far below the 300 us
  and 60 us that overlap needs, while both were long at typical.
- Cause: at ff, 85 C an sg13_lv nMOS of W = 0.3 um, L = 10 um conducts 1.3 nA at
  V_GS = 0. A 0.25 nA reference diode then sits at a few mV, and the sink copies
  1.6 nA (ON) and 3 nA (OFF) instead of its line's current.
- Fix: the OFF line was raised to 2.5 nA, well above that floor, and the OFF
  capacitor to 360 fF. The ON capacitor was sized for the current at fast
  (600 fF); the ON memory is then long at slow, which clearing makes harmless.
- Since then: the ON sink has a short foot that takes it off its floor (see
  "The ON sink at its floor at fast, 85 C").

## A series pair in the correlation stack leaks too much

- Failed: a stack with one gate low leaked 160 to 180 pA at fast, 85 C, against
  the 100 pA budget.
- Cause: narrow devices leak more per um than wide ones. At W = 0.15 um an off
  pair leaks about 1.1 nA/um, not the 0.4 nA/um measured on 1 um devices.
- Fix: four minimum devices in series for each gate, with the X group next to M.
  The stack leaks 96 pA at fast and still sinks over 200 times I_R at slow.

## Edge threshold collapsed at fast

- Failed: theta fell to 5.1 mV at fast, and the comparison node idled near mid-rail.
- Cause: long sg13_lv nMOS gain 10 to 50 % of their current from V_DS. The nMOS
  copies in the rectifier, at V_DS near 1.2 V, overshot their diodes by 8 to 13 %,
  so both branches carried current at balance, and the tail ran at 72 nA.
- Fix: every nMOS mirror output in ue_edge is cascoded from a local bias, VCN.
  Theta is 8.6 mV at fast.

## Receptor B offset by gate current at fast, 85 C

- Failed: PHB sat 3.7 mV above PHA and PHC at 60 pA.
- Cause: gate tunnelling. A pair input draws about 10 pA at ff, 85 C, but the first
  dummy gate (both devices on the tail node) drew 23 pA.
- Fix: one dummy device stays on the tail and the other sits on the stage's local
  supply, where its channel is depleted. The difference fell to 0.05 mV.

## Receptor load too wide for its length

- Failed: a 0.15/15 um load gave V_SG = 105 mV at fast, 85 C, 60 pA, below 4 U_T
  (123 mV).
- Cause: W/L of 0.01 was not low enough at that corner.
- Fix: six 0.5/10 um devices in series (W/L 0.0083). V_SG is 147 mV there.

## Reset sink leaked in power-down

- Failed: with RST_PR high during power-down, each receptor drew 13.5 nA at fast,
  85 C, about 40 nA for the channel.
- Cause: the reset sink's VBN device conducts about 5 nA/um at V_GS = 0 there, and
  with RST_PR high its path from the loads through the reset bus was open.
- Fix: ue_seq now holds RST_PR low in power-down and asserts it from the release
  on, so the reset bus is clamped to VSSA while PD is high.

## Power-down current in the bias generator

- Failed: ue_bias drew 11 nA in power-down at fast, 85 C.
- Cause: the two VBN sinks that set VBP_M conduct at V_GS = 0.
- Fix: a pMOS gated by PD opens their branch.

## Transient stalls at the edge stages' output transitions

- Failed: channel and block benches stopped with "timestep too small" at E
  transitions (6 us after the power-down release, and as edges passed), naming a
  different node each time (IREF, PD, or none).
- Cause: the stall followed the integration method, not one node. It stayed with
  the host's sink replaced by a voltage source, the kit's MIM capacitors replaced
  by plain ones and the co-simulation replaced by sources, and it moved with every
  change of abstol, gmin, rshunt, chgtol or itl4. Gear of order 2 rang at these
  switching points; backward Euler and damped trapezoidal runs went through.
- Fix: the configuration runs gear of order 1 (backward Euler) with itl4 = 100.
  The charge per edge at typical moved by under 0.5 % against a completed gear-2
  run of the same deck. On the way, ue_bias lost its series switch in the IREF
  branch (a header at the diode's source opens it now), and the host's sink
  became a current source behind a kit cascode.

## Operating point at -40 C

- Failed: at slow every channel bench's operating point failed (gmin and source
  stepping), ngspice fell back to a transient operating point, and then aborted
  in the co-simulation with "corrupted size vs. prev_size".
- Cause: at -40 C the nodes between off devices see femtoamps, so their voltages
  are barely defined for Newton's method.
- Fix: the configuration adds rshunt = 1e12 (1 pS on every node) and raises itl1
  and itl2. The operating point then converges at slow, and the abort did not
  recur.

## Digital time reversal in the co-simulation

- Failed: ngspice printed "time reversal" from the Icarus shim when it rejected a
  step just after a clock edge, and the run was voided.
- Cause: the shim reports any backward step of more than one Verilog time unit,
  which was 1 ns.
- Fix: the sequencer's time unit is 10 ns, so steps rejected within one unit pass
  silently. Its events move by at most 10 ns, against a 10 us clock.

## Mismatch yield of the first cut

- Failed: ``mc_dir`` at slow gave 33 of 40 samples right on all four edges at
  -40 C and 34 of 40 at 85 C, against 38.
- Cause: at 85 C the receptor difference of a 100 us, 100 pA edge peaks close to
  the threshold, so with the stage offsets some edges give no pulse at all. At
  -40 C some dark edges give no pulse, and some give a pulse in the null cell, as
  the order of the ON-set and the OFF-set turns round.
- Attempt 1 of the row: the inhibit between the ON detectors, so the null cell
  no longer depends on the order in which the stages fall back (kept), and an
  edge stage with pair inputs of 20 um2 (C_PH from about 390 to 285 fF) and
  larger mirrors and threshold sink (taken out again). ``mc_dir`` was not run
  to its end on either. With the resized stage, 6 samples at -40 C of a stopped
  CI run were all right; the stage's own mismatch run at -40 C showed 2 of 40
  stages keeping E high at rest, because the smaller pair's offset (sigma
  1.65 mV) nears theta's falling level (4.3 mV). The resized stage made each
  channel deck about a third slower, and CI would not have finished in two
  hours, so it went out; the row stays open with the first landing's figure.
  Next: the same matching with fewer, longer mirror devices, a pair of about
  28 um2, and a look at why theta's falling level is only 0.72 of its rising one
  at -40 C.
- Attempt 2 of the row (kept): five tail units instead of four, so theta falls
  to about 0.8 of its old value (5.4 mV at slow, 7.9 mV at slow, 85 C). That
  trades the margin to the rest offset at -40 C, which was wide, for the margin
  to the dark peak at 85 C, which was the narrowest (3.7 mV now in
  ``edge_block``). The pMOS loads and copies (120 um2) and the nMOS copy stacks
  (2u x 40u) have twice the area, the groups that set about 0.67 mV each of the
  spread without loading the receptors. No device was added to their stacks, so
  a deck costs what it did. Run D (``.ci/run`` of commit 33b8fbe) gave 40 of 40
  at -40 C and 40 of 40 at 85 C, so the row is met and left
  ``signoff/pending``. The lower theta cost the narrow mark its margin (next
  entry).

## A narrow mark at 2T + 100 us at slow

- Failed: at slow, 20 us transit, 1 nA, the trailing edge of a mark 2T + 100 us
  behind its leading edge gave a null pulse of 0.19 pC beside the right pulse.
- Cause: the OFF pulse at the far location starts only when the last receptor
  has caught up, a receptor lag that 2T + W_off' leaves out, and W_off' is
  longest at slow (87 us in ``det_block``).
- Fix (attempt 1 of the row): with the inhibit between the ON detectors, the
  leading edge's ON-set memories are cleared as it passes, so the trailing edge
  finds less to correlate with. ``mark`` now gives 4 of 4 at every corner on the
  extracted core, with null ratios of 0.068 (slow), 0.073 (typical) and 0.008
  (fast). The null charge is still close to a tenth of the preferred, so the
  least spacing keeps little margin at 2T + 100 us.
- Regressed: with the lower theta of ``mc_dir``'s attempt 2 (five tail units),
  run D gave 2 of 4 at typical (null ratio 0.138) and 3 of 4 at slow (0.129),
  both on the trailing dark edge, and 4 of 4 at fast. A lower theta keeps each
  stage high further down the leading edge's receptor tail, so its OFF-set
  comes later and overlaps the trailing edge's ON memory for longer. The row
  went back into ``signoff/pending``.
- Probed (``mark`` at slow and typical with X, Y, E and M saved, outside CI):
  on the trailing edge of the right-moving mark, E_BC had fallen 71 us after the
  leading edge at slow (73 us at typical), so Y_BC stayed above the stack's
  threshold until 156 us (about 160 us at typical); the trailing edge set X_AB
  at 151 us (153 us), and M_L was low for 5 to 8 us. The overlap was a few us
  of an 85 us OFF pulse, so a shorter OFF pulse mends it without a new path.
- Fix (attempt 2 of the row): the VBN_OFF line carries 3.5 nA instead of 2.5 nA
  (``ue_bias``: its source device 0.35 um wide instead of 0.25 um; the drawn
  core is unchanged). ``det_block`` gives W_off' of 51.6 us at slow (was
  82.7), 59.6 us at typical (was 84.1) and 51.9 us at fast (was 61.7); the
  ON-set pulse, whose delay node is discharged by two VBN_OFF units, shortens
  from 3.7 to 3.0 us at typical. ``mark`` then gave 4 of 4 at typical (null
  ratio 0.0008), slow (0.0006) and fast (0.0086) in ``signoff sim`` runs of
  this change; ``dir_slow`` at slow and ``dir_fast`` at fast still gave 4 of 4.
  W_off' is now below the plan's 60 us at every corner (``woff_budget`` in
  ``signoff/pending``); the preferred charge is still above 1 pC
  (``core_pair``: 1.39 pC at slow), and an OFF pulse only needs to outlast the
  gap when a stage falls before the far stage rises.

## Inhibit with the memory still coupled to E

- Failed: with the inhibit added but X still coupled to E through its capacitor,
  ``det_block`` at typical gave 0.55 fC of preferred charge (against 2.7 pC) on a
  right edge whose first stage falls back 40 us after the second.
- Cause: a falling E pushed its own X below VSSA, so X_BC was gone before the
  late OFF-set at AB. The inhibit had only moved the failure from the null cell
  to the preferred one.
- Fix: X is a capacitor to VSSA, filled by a pMOS during its own ON-set pulse and
  cleared only by the other location's pulse and its sink.

## ON-set pulse coupled from E

- Failed: the VBN_OFF line dipped by 180 mV at typical each time an E fell, and
  ``det_block`` stalled ("timestep too small") at slow.
- Cause: a capacitor from E to K pushed K below VSSA on the falling edge. The
  pulse's VBN_OFF sinks then conducted backwards, and their channels coupled the
  step into the line.
- Fix: the pulse is a NAND of E and a slowly falling copy of not E (D on 37 fF,
  emptied by two VBN_OFF units). A falling E now ends the pulse at once and no
  node goes below VSSA.

## Pulse fired by a falling E at fast

- Failed: at fast, in ``det_block``, a right edge whose first stage falls back
  late gave 0.04 pC of preferred charge and 1.0 pC in the null cell.
- Cause: D was refilled by a minimum pMOS as soon as E began to fall. At fast it
  was full before E had crossed the NAND's trip, so the NAND fired a second pulse
  on the falling edge, which filled X_AB and cleared X_BC.
- Fix: D is refilled through a VBP_M unit (20 nA), which takes 2 to 3 us, long
  after E has settled.

## Solver stalls at -40 C

- Failed: ``det_block`` stopped with "timestep too small" at the core's E edges,
  mostly at slow and -40 C crossed corners, always naming node iref. Each change
  to the bench or its options moved the stall to another edge rather than
  removing it: a looser reltol, a tighter trtol, a 0.1 us step limit, an ideal
  reference current, each passed one case and failed the next.
- Cause: not found. Forcing IREF from a voltage source removed the stall, so the
  reference node's solution is involved. The edges kick the bias lines (the OFF
  detector's Y swings below VSSA when EB falls, and VBN_OFF dips by 100 to
  190 mV), and those kicks reach IREF through the mirror devices.
- Fix, in part: the host model has its sink's output capacitance (1 pF), the
  pin's 10 pF decoupling and 10 GOhm of leakage; the pulse's switches in
  ``ue_ondet`` sit at the rails, so its bias devices no longer swing the supply;
  the edge-stage stand-ins are fed through 100k, giving edges of 40 to 60 ns as
  from the edge stage. ``det_block`` keeps only the single ON and OFF cells and
  ran at every corner; the core's inhibit cases moved to ``core_block``, which
  stays outside CI because it still stalled at slow after the last change to
  ``ue_ondet``. ``offset_dir`` covers the same cases in the channel.

## A looser truncation tolerance in the channel decks

- Failed: ngspice lowers trtol from 7 to 1 in any deck with XSPICE devices,
  which in ours are only the sequencer's bridges. Back at 7 (``set xtrtol=7``)
  ``func_typ`` took half the time points at typical, with its charges within
  0.03 %, but every ``mc_dir`` sample at slow, -40 C then stopped with
  "timestep too small" at the first edge, and ``func_typ`` at typical stopped
  at 2.25 ms. An xtrtol of 2 or 3, ``method=trap``, 1 pF and 0.5 pF on VBN,
  VBN_OFF and VBP_M, and a 1 fF shunt on every node (``cshunt``) each stalled
  the same sample too.
- Cause: with the looser tolerance the step stays at its 1 us limit while the
  edge stage's comparison node rises slowly into the trip of the starved first
  inverter. Newton's method diverges on that full step: a copy of the kit's
  PSP103 source, rebuilt with OpenVAF with only a print added, showed terminal
  voltages in both edge stages of about 100 V, then 1e37 V, and then NaN. The
  kit's PSP103 has no per-iteration voltage limiting, and ngspice retries the
  shorter steps from the diverged solution instead of the last accepted one, so
  every retry fails until the step reaches its floor ("timestep too small",
  naming no node or node iref). A step limit of 0.5 or 0.2 us and a tighter
  chgtol only moved the stall later in the run. This also explains why the
  stalls of the block benches moved with every setting.
- Fix: none in the decks. The channel decks keep trtol at 1, where the error
  control shortens the step before each edge. They stop the clock once VALID is
  up instead (80 cycles), since the sequencer holds its state, which saves
  about 20 time points a clock edge.

## Theta doubled by the cascode bias

- Failed: the first cut of the edge stage with five tail units also widened the
  VCN diode stack along with the nMOS copies (2u x 40u) and drew the threshold
  sink 2u/8u. ``edge_block`` then gave theta of 12.9 mV at slow and 14.3 mV at
  slow, 85 C, twice the intended value, and no crossing at all on the positive
  ramp at slow.
- Likely cause: the wider stack lowers VCN by about n U_T ln 2, which takes the
  headroom of every cascoded mirror, the tail's among them, and a 2u/8u device
  does not carry the 1u/4u unit's current at the same gate voltage. Both were
  undone together, so which did most was not separated.
- Fix: the VCN stack stays 1u wide, above the copies' own V_GS, and the
  threshold sink stays a VBN unit. Theta is then 5.5 mV at slow, 8.0 mV at slow,
  85 C and 7.1 mV at fast, about 0.8 of the four-unit stage's.

## Wake-up time counted from a dip of PD

- Failed: in run D, ``wake`` at slow gave 722.5 us against 672.5 us at typical
  and fast, five clock cycles more for a counted sequence.
- Cause: at slow, PD dips below its threshold for about 5 ns at the start of
  the run, and ``meas/wake.tcl`` took PD's first fall as the release.
- Fix: the release is PD's last fall before VALID rises; a test case with such
  a dip (``wake_pd_start.dat``) is added. On run D's waveform the script now
  gives 672.5 us at slow.

## Layout of the core

- Capacitor rows on top of each other: the upper row was placed from its outer
  edge as if it were its lower one. LVS saw the top plates shorted and MIMs of
  the wrong length. Fix: the upper row is placed from its top edge.
- Vias of the device generator on 0.15 um devices: about 470 DRC errors (M1.b,
  M1.d, M2.b, V1.b). Fix: the devices are drawn without the generator's vias, and
  each via1 sits on a Metal1 extension away from the gate.
- LU.a in the pMOS row: the two 10 um pull-ups were more than 20 um from a well
  tie. Fix: a tap at the centre end of each half-row.
- First extracted run of ``core_pair`` gave 0.0003 pC: each K net carried 50 fF
  of wiring, 15 fF of it to the other K, and the pulse never fired. Fix: each
  location's pulse gate and the other location's clear stack sit at its own end
  of the rows, with VSSA shields and a wider pitch. K now carries about 7 fF.
- Magic waits at its prompt after an error in a script, so ``make layout`` hung.
  Fix: the target closes its input and checks that the GDS was written.

## CI far over its time

- Failed: ``.ci/run`` on a clean clone of commit bbab41d would have taken about
  140 minutes, over CI's 120-minute limit; it was stopped during the channel's
  configuration. A channel deck took 9 to 16 minutes and an ``mc_dir`` sample 11,
  eight at a time on 8 cores.
- Cause: each time point costs about twice as much as in the first landing (the
  extracted core's nodes, the edge stage's eight-device mirror stacks), and the
  activity around each edge (the inhibit pulses, the larger core) takes twice the
  points. Shortening the decks did not make up for it.
- Fix, in part: a reltol of 3e-4 halved a deck's time, but 7 of the first 9
  ``mc_dir`` samples then stopped with "timestep too small", so reltol stays at
  1e-4. The resized edge stage went out again (each point about a quarter
  cheaper without it), ``mc_dir`` places its edges 0.6 ms apart (3.2 ms a
  run), and the block benches run outside CI. A 2 us step limit in ``mc_dir``
  did not make it faster. The landed commit d504ceb then passed CI in 114
  minutes.
- Since then: a looser truncation tolerance would halve the time points but
  stalls (see above). The channel benches stop the clock once VALID is up, and
  the two configurations run side by side. Run D (``.ci/run`` of commit 33b8fbe
  on a clean clone) took 103 minutes: 80 ``mc_dir`` runs of about 8 minutes,
  eight at a time, are four fifths of it. The 30-minute aim is still missed by
  far, and the margin to CI's 120-minute limit is small: run E (commit
  c6bddf5, VBN_OFF at 3.5 nA) took 115 minutes, its planted fault's rerun 613 s
  of it, with two single-thread block benches beside it for about 20 minutes.

## CI over its limit on the landing machine

- Failed: the landing's CI of commit b3823b2 did not finish within its 7200 s.
  Run E of the same design took 6875 s here, and the landing machine has run
  about a tenth slower than this one.
- Cause: each channel bench spent about a third of its CPU time in the
  wake-up. At PD's release the IREF pin, pulled below VSSA in power-down, took
  VBP down with it, every pMOS mirror ran far over its current, VBN overshot and
  both edge stages raised E for a few microseconds, and the reset's assertion and
  release fired them again. Each E transition fires the detectors' pulse
  generators, and each burst cost thousands of time points: a mismatch sample
  took 41,500 Newton iterations in its first 0.25 ms, of 154,000 in all.
- Fix: "Plan change: a quiet wake-up" (in this folder). The IREF branch stays
  on in power-down, which cut a mismatch sample's wake-up (release to 0.79 ms)
  to 36,000 Newton iterations, and ``mc_dir`` starts awake from the channel's
  operating point, with trtol=1 set for every deck: a sample from its operating
  point took 104,500 Newton iterations, against 154,000 with the wake-up.
  Holding the edge stages off until EN_DET cut the wake-up to 24,000 iterations,
  but the review showed a wrong direction for an edge that crosses B as EN_DET
  rises, so it was dropped. ``mc_dir`` with the release kept and RST_PR and
  EN_DET from the bench took as long as before in a CI run (about 480 s a
  sample at -40 C), which was stopped.
- On the way: the mismatch bench without the sequencer, and a bench that
  starts awake from its operating point, first stalled ("timestep too small",
  node iref) in 7 of 8 samples and in every case, at the first slow crossing
  of an edge stage's CMP. Without XSPICE bridges ngspice keeps trtol at 7 (see
  "A looser truncation tolerance in the channel decks"), so these decks took the
  step that the channel decks, with their bridges at trtol 1, never take. With
  trtol=1 both ran through (the bench without the sequencer in 4 of 4 samples
  with the hold, and the awake deck with a stack charge of 3.26626 pC against
  3.26637 pC in the same sample's channel deck).
- Also tried: a looser chgtol (3e-14 C) halved the time and halved a sample's
  stack charge (1.63 against 3.27 pC), so it was not used; 3e-15 C gave
  3.266 pC, within 0.01 % of the setting used.

## A heap overrun in ngspice with logic bridges and backward Euler

- Failed: after ``VBN_OFF`` was raised, ``func_typ`` at typical aborted about
  40 s into its run with "corrupted size vs. prev_size" (exit code -6), right
  after "Transient op finished successfully", every time it was rerun. The same
  abort, at the same point, had ended the planted fault's run of ``func_typ`` in
  the CI run of commit 1c8dec4, while the same faulted deck ran to its end here
  five times.
- Cause: valgrind's memcheck on the deck showed ngspice writing 24 bytes past
  the end of a 39,784-byte block at the start of the transient, whichever way
  the operating point was found (gmin stepping, source stepping, the transient
  operating point, or none with ``uic``). Small decks narrowed it down: an
  ``adc_bridge`` alone with ``maxord=1`` gives the overrun; the same deck with
  gear of order 2 or with the trapezoidal method does not, nor do the kit's
  transistors alone. valgrind was run on ``func_typ`` only, but every channel
  deck has the same bridges at ``maxord=1``, so each is expected to carry the
  overrun since the configuration moved to gear of order 1. Whether a run
  aborts depends on what glibc placed after the block, which changes with the
  netlist, the paths and the environment, so one run in some hundreds aborted.
- Tried: gear of order 2 and damped trapezoidal integration (``xmu=0.4``)
  both stalled with "timestep too small" at the edge stages' transitions again,
  in ``func_typ``, ``mark`` and ``dir_slow`` (see "Transient stalls at the edge
  stages' output transitions"). ``gminsteps=0`` kept the run from aborting but
  not the overrun.
- Fix: ngspice runs with ``MALLOC_MMAP_THRESHOLD_=32768`` in its environment
  (``.ci/run`` and the Makefile export it), so glibc maps blocks of 32 KiB and
  more on pages of their own, and the 24 bytes land in the unused end of the
  block's last page. The deck that aborted every time ran through with it. The
  integration method and every tolerance stay as they were. This is a defect of
  ngspice 45 with XSPICE bridges at ``maxord=1``, not of the design: the
  overrun is still there, and a deck whose block ends within 24 bytes of a page
  boundary would not be covered.

## The model's OFF pulse short by 6 %

- Failed: the first cut of the Verilog-A model gave 1.83 pC a preferred edge at
  typical against the transistors' 1.94 pC, although the parameter bench's own
  pulse carried 1.94 pC.
- Cause: the model's edge stage moved E with the latch's own time constant,
  t_edge over ln 2, about 8.5 us. The stage's measured t_edge is a delay, and
  its output switches in about 0.1 us. With a slow EB the sink was already
  discharging Y while the coupling lifted it, so Y peaked low and the OFF pulse
  ended early.
- Fix: E is a sharp step of the latch at one half, so it comes t_edge after the
  threshold and switches within a few hundred ns. The model then gave 1.97 pC
  against 1.94 pC at typical.

## The model's sweep stopped at 2 ms

- Failed: ngspice stopped with "breakpoint in the past" at the first point of
  2 ms transit.
- Cause: the photodiode's first ramp lasts a fifth of the transit, 400 us, and
  ended after the first edge's start at 0.3 ms, so the PWL times went back.
- Fix: the first edge starts at the later of 0.3 ms and a fifth of the transit
  plus 0.1 ms.

## Parameter benches as long as the channel

- Failed: the first parameter benches took 5.5 to 7 CPU minutes each at every
  corner, more than the transistor channel's four edges, and every model bench
  runs them again.
- Cause: the detector deck ran 3.8 ms at steps of at most 0.1 us, taken from
  the detector bench where a run at slow had stalled. In the receptor deck every
  transition of an edge stage cost 1,600 to 2,500 time points, and the
  capacitance step and its return switched stage ab three times on top of the
  threshold ramps and the edge.
- Fix: steps of at most 1 us in the detector deck and 2 us in the receptor deck
  (every deck now runs at trtol=1, which cured the stall), which moved the
  parameters by under 0.2 %. Receptors B and C now take A's 40 % step with it,
  so the stages stay low through it, and the capacitance is fitted on a 10 %
  step of A alone, which stays inside theta. The detector deck then took 101 to
  134 s and the receptor deck 220 to 323 s (typical, slow and fast).
- On the way: with all three receptors stepping together, the fitted
  capacitance fell from 479 to 367 fF at slow, because the pair's source then
  follows its gates. An edge moves one receptor against a still neighbour, so
  the capacitance is now taken from A's step alone (495 fF at typical, 510 fF at
  slow). The larger 40 % step of A alone had given 466 and 479 fF, because the
  receptor's time constant grows as it settles and that fit ran down to a tenth
  of the start.

## W_off' back to the plan's 60 us (attempt 3)

- Failed: with VBN_OFF at 2.65 nA (source device 0.265 um wide) ``det_block``
  gave W_off' of 75.6 us at slow, 79.1 us at typical and 60.04 us at fast, and
  ``mark`` gave 4 of 4 at all three (null ratios 0.039, 0.081 and 0.008). At the
  crossed corner ss, -40 C, 1.32 V W_off' grew to 108.8 us and ``mark`` gave 2 of
  4 (null ratio 0.166, both dark edges with a null pulse), where 3.5 nA gives 4 of
  4 (0.0135). W_off' stayed below 60 us at ff, 85 C, 1.08 V (47.1 us) and ff,
  -40 C, 1.32 V (52.6 us), and W_on' at 287 us at ff, 85 C, 1.08 V.
- Cause: W_off' goes as the inverse of the OFF sink's own current, not of the
  line current. At fast the sink's floor current weakens the line's hold on it
  (W_off' about the 0.5 power of the line current, against 1.4 at slow). The
  budget at fast needs 2.65 nA or less, and the mark at typical needs W_off' of
  about 80 us or less (its null charge grows by about 0.03 pC a microsecond),
  so only 2.6 to 2.65 nA meets both at the three corners, with no margin. Across
  the crossed corners W_off' spreads 2.3 to 1 (47 to 109 us at 2.65 nA), against
  a window of 60 to 80 us.
- Not taken: VBN_OFF stays at 3.5 nA. Meeting the budget and the mark at every
  corner needs an OFF sink whose width does not follow the process and
  temperature corner, not another line current. The figures come from
  ``signoff sim`` of ``det_block`` (offline configuration: detector schematics
  with the extracted wiring of their memory nodes) and ``mark`` (the extracted
  core) at each corner, one at a time; 0.275 um gave 58.9 us at fast.

## CI near its limit with the model

- Failed: run G (``.ci/run`` on commit f14cd75) passed in 6738 s, 112 minutes,
  which on the landing machine, about 7 % slower, would be close to CI's 120.
- Cause: the model's benches add about 70 CPU minutes and come after ``mc_dir``
  in the rows' order, so they and the narrow-mark and offset benches form a
  tail of about 15 minutes after the last mismatch sample. A side job held two
  of the eight cores for the run's first half hour (about 6 minutes), and every
  transistor deck also loaded the compiled model through ``[spice] osdi``,
  which a mismatch sample at 85 C took about 4 % longer with (386 against
  371 s in one comparison of two samples each).
- Fix: the configuration no longer lists the model under ``[spice] osdi``; the
  model's commands load it into their own runs. ``pd_current`` at typical ran
  with the new configuration and gave 11.956 nA as before. A full ``.ci/run``
  of this state was not made; it is expected at about 103 minutes here.

## Y below the substrate at every ON-set

- Failed: as EB fell at an ON-set, the 360 fF coupling capacitor pushed the OFF
  detector's Y to -0.78 to -0.97 V (-0.78 V in an ``mc_dir`` sample at slow,
  85 C). The OFF sink's drain junction then carried more current than its
  channel (7.7 uA at ff, 85 C and 21 uA at ss, -40 C in single-device runs), and
  VBN_OFF fell from about 0.11 V to 3 mV for a few microseconds. In the drawn
  core each OFF sink sits one tap from an ON sink, whose drain is a 600 fF memory
  with a 0.25 nA sink, and a capacitance-only extraction cannot show what the
  injected electrons do there.
- Cause: EB fell in about 10 ns, a displacement current of about 40 uA, and the
  only path to carry it at Y was the reversed OFF sink and its junction.
- Fix: taken out with the redraw ("The mismatch row lost after the redraw")
  and built again with the wider margin ("Thin dark margin at 85 C"). EB's pull-down in the edge stage is starved by VBN units, so EB falls
  over several microseconds and the reversed sink carries the coupled current.
  With eight units (80 nA) Y fell to -0.22 V in an ``mc_dir`` sample at slow,
  85 C and to -0.26 V in ``core_pair`` at fast, but to -0.345 V at typical in
  the wake-up burst just after the power-down release, when the OFF sink's gate
  is still near VSSA because VBP_M has not come up. Four units (40 nA, a fall of
  about 10 us) gave -0.26 V at typical in that burst, and ``dir_fast`` and
  ``mark`` still gave 4 of 4 at the three corners. The OFF-set, EB's rise, is
  as fast as before. The benches that drive the core from stand-ins starve EB's
  fall alike, ``core_pair`` prints Y's lowest value, held at -0.3 V or above by
  a row of the core's configuration, and the channel's direction benches print
  it too.
- Still open: in the wake-up burst at slow, -40 C, Y reaches -0.37 V
  (``func_typ`` and ``dir_fast``), because the OFF sink's gate is not yet
  driven. Other junctions also pass 0.3 V of forward bias in the wake-up
  (``signoff/pending``).

## Second-order integration in the channel decks

- Failed: with gear of order 2 in place of backward Euler, an ``mc_dir``
  sample at slow, 85 C stalled at the first E rise (372 us, "timestep too
  small", node iref). With 12 fF on S1, the first inverter's output in the edge
  stage, the same sample ran through in 88 s and 7,507 time points against
  329 s and 35,301 with backward Euler, its right cell's charge within 0.07 %.
  At the slow corner, -40 C, ``func_typ``, ``dir_fast`` and ``dir_slow`` still
  stalled, at S1's rise through the trip of the E and S2 inverters (steps of
  about 100 ns, the step then falling to 1e-18 s with no node named) and during
  the wake-up. Starving S1's pull-up with a VBP unit moved the stalls later
  (0.94 to 3.8 ms) without removing them; a 0.25 us step limit, abstol = 1e-14
  and itl4 = 10 did not move them.
- Cause: the E and S2 inverters are not starved and S2 carries about 1 fF, so
  each must flip within one step of the second-order method while S1 creeps
  through their trip. The kit's PSP103 has no limiting of the Newton update,
  and once Newton's method diverges ngspice's retries start from the diverged
  solution ("A looser truncation tolerance in the channel decks").
- Fix: none in this state. Every deck keeps backward Euler; the S1 capacitor
  and the starved pull-up were taken out again, since without the second-order
  method they only slow E.

## Standing current of the correlation stack at fast, 85 C

- Failed: with X and Y at rest and M high, each stack passed 31.4 pA out of S at
  fast and 31.2 pA at ff, 85 C, 1.08 V (`corr_block`). `dir_slow` integrates each
  cell over a 2 ms window, so at ff, 85 C, 1.08 V about 63 fC of the null cell's
  77.6 fC was this current alone (null ratio 0.046).
- Cause: eight off minimum devices in series still leak at ff, 85 C, and longer
  devices leak more, not less, because the halo raises the threshold of the
  0.13 um device. In a DC sweep at fast an off stack of eight 0.15 um devices
  passed 31 pA at L = 0.13 um, 108 pA at 0.2 um and 570 pA at 1 um, and a single
  0.15/10 um device 1.6 nA. More minimum devices help only slowly: eight pass
  31 pA where one passes 0.5 nA.
- Fix, built and taken out again (see "The mismatch row lost after the
  redraw"): a bleed, an off 0.15/1 um nMOS from N5 (under the first Y device) to
  VSSA. It takes what the devices above it leak, so the ones below see almost
  no V_DS. L = 1 um is the length that leaks most for its size. At slow and
  typical the bleed carries femtoamps. The bleed also cuts the leakage with X
  high and Y low, so the Y group keeps three devices instead of four and the
  cell has as many devices as before. `corr_block` gives 1.25 pA standing at fast
  and 1.23 pA at ff, 85 C, 1.08 V, 10.2 pA with X high and Y low (66.8 pA before)
  and 89.1 pA with Y high and X low (96.3 pA). The stack over I_R rose from 398
  to 452 at fast, and X's threshold did not move.
- Tried: the bleed with all four Y devices gave 0.84 pA standing and 6.8 pA with
  X high, for two devices more in the core. A bleed at N4, between the groups,
  does not cut the leakage with X high (92 pA in DC with three Y devices).
  Taking out an X device instead of a Y device keeps W_off' but leaks 124 pA
  with Y high (DC), over the stack's 100 pA budget.
- Cost: the weaker Y group's threshold is about 10 to 18 mV lower, so W_off' is
  0.7 to 1.6 us longer at every corner (`det_block`: 52.8, 60.8 and 53.0 us at
  slow, typical and fast). `mark` still gave 4 of 4 at typical (null ratio
  0.0011), slow (0.0006) and fast (0.0026). In `dir_slow` the null ratio fell
  from 0.0357 to 0.0053 at fast and from 0.0464 to 0.0063 at ff, 85 C, 1.08 V,
  and the preferred charge went from 2.27 to 2.23 pC and from 1.67 to 1.62 pC,
  about the 63 fC of standing current that the window used to count (extracted
  core, schematic receptors, edge stages and bias).

## The ON sink at its floor at fast, 85 C

- Failed: VBN_ON rested at 14 mV at fast (`det_block`), and the sink drew 1.72 nA
  into its unit load against its 0.25 nA line (`bias_block`). W_on' was 359 us at
  fast and 287 us at ff, 85 C, 1.08 V, against 2377 us at slow.
- Cause: the 0.3/10 um reference conducts 1.3 nA at V_GS = 0 at ff, 85 C. The
  reference diode, at its own V_DS of a few mV, carries the line anyway, while the
  sink at the full V_DS copies the floor. A longer or narrower device barely
  helps, because narrow devices leak more for their width. In DC at fast a
  0.15/10 um device conducts 1.6 nA at V_GS = 0 and a 0.15/40 um device 0.58 nA,
  which would still need a line of a few nA, and W_on' would then be a few
  hundred microseconds at every corner.
- Fix, built and taken out again (see "The mismatch row lost after the
  redraw"): a 0.3/0.13 um foot under the sink (`XMfoot` in `ue_ondet`) and the same
  under the reference (`XMon_foot` in `ue_bias`). The halo of the short device
  holds the pair to 0.15 nA at V_GS = 0 at fast, and the long device above it
  takes the V_DS, so the copy does not follow X. A 0.15 um foot leaves 0.19 nA.
  VBN_ON now rests at 62.9 mV at fast and 61.8 mV at ff, 85 C, 1.08 V, and the
  unit load draws 0.60 nA at fast against the reference's own 0.48 nA (3.6 times
  before). The line's pMOS source gives 0.13 nA at slow and 0.48 nA at fast, so
  that spread now sets the spread of W_on'. W_on' (`det_block`) is 1004 us at
  fast and 802 us at ff, 85 C, 1.08 V.
- Side effects: at slow and typical the sink now copies its line exactly, where
  the long device alone gained about a fifth from V_DS. W_on' grew from 2377 to
  2920 us at slow, from 1608 to 2108 us at typical and from 3281 to 4117 us at
  ss, -40 C, 1.32 V, where `det_block` first ended before the memory ran out
  (it now runs to 5.5 ms). VBN_ON takes 26 us to settle after the power-down
  release at slow, against 15 us before, well inside the 600 us before EN_DET.
- Cost: three devices more in the channel (a foot in each ON detector and one in
  `ue_bias`; the bleeds took the place of a Y device each). `dir_slow` at fast,
  run side by side with the landed cells' deck, took 521 s of CPU against 501 s
  (4 %), with 35,966 time points against 35,022. `core_pair` on the drawn core
  gave 1.90, 1.40 and 2.13 pC of least preferred charge at typical, slow and fast
  (1.88, 1.39 and 2.17 before, the last with 31 fC of standing current in it).
- Not taken: a foot of two 0.15/0.13 um devices, which in DC at fast brings the
  sink to 1.14 times a 0.5 nA line instead of 1.24, for three devices more.

## core_pair stalled at slow with the starved EB stand-in

- Failed: with the EB stand-in starved from VBN and the redrawn core,
  ``core_pair`` at slow stopped at the first E_BC rise (302.9 us, "timestep too
  small", node iref).
- Cause: in the bench VBN carried only the bias diode and 20 fF of wire, so the
  starve devices' drain swing kicked it, and the kick reached IREF through the
  mirrors. In the channel VBN carries the gates of both edge stages and the three
  receptors.
- Fix: the bench loaded VBN with 300 fF, the estimated gate capacitance of those
  devices, beside its wire. The run at slow then went through (lowest Y
  -0.14 V). The bench went back to its earlier state with the cells.

## The mismatch row lost after the redraw

- Failed: run H, `.ci/run` on a clean clone of commit d722fe2 (EB's fall
  starved by four VBN units, parallel units merged with m, the ON sink's foot and
  the stack's bleed), gave 40 of 40 ``mc_dir`` samples right at -40 C but 37 of
  40 at 85 C (samples 8, 31 and 34 wrong), under the row's 38. ``core_pair``
  passed at every corner (lowest Y -0.17, -0.14 and -0.18 V at typical, slow
  and fast), and so did ``func_typ``, ``dir_slow`` and ``dir_fast`` (lowest Y
  in the wake-up burst -0.27, -0.37 and -0.17 V).
- Cause: the dark margin at slow, 85 C is about 2.4 sigma of theta, and every
  change to the channel's device list draws each sample's mismatch anew, since
  ngspice takes the draws in netlist order. With about 5 % of samples losing an
  edge, three misses or more in 40 come about one time in three.
- Fix: the cells, the core's layout and the benches that drive the core went
  back to commit 5798f83, so the channel draws the samples of run G again, where
  38 of 40 passed. The margin must come first (``edge_margin`` in
  ``signoff/pending``); the changes above wait for it.

## Thin dark margin at 85 C

- Failed: ``mc_dir`` at slow, 85 C gave 38 of 40 in run G, the row's limit,
  and 37 of 40 in run H after the device list changed. Each lost sample missed
  one dark edge because stage AB never rose.
- Cause: a dark edge at 100 pA brings A - B to only about half of its static
  step within 100 us, because each receptor node carries about 400 fF, and
  about half of that is the pair and dummy gates of the two stages
  (2 x 40 um2). The kit draws a threshold spread of 3.9 mV um for nMOS and
  2.2 mV um for pMOS. In weak inversion a mirror's threshold error counts at
  the input as fully as the pair's own, so the stage's input-referred spread
  was about 0.87 mV from the pair, 0.62 mV from the nMOS copy stacks and
  0.4 mV each from the pMOS loads and from the one-unit threshold sink, about
  1.2 mV in all against a dark margin of about 3 mV.
- Fix: pair inputs of 30.6 um2 (two 1.7u x 9u in series, W/L about 0.1 as
  before), pMOS loads and copies of 238 um2 at the same W/L, nMOS copy stacks
  of 4u x 40u with the cascode bias diodes and cascodes twice as wide, and a
  threshold of four VBN units against a 1:10 rectifier instead of one unit
  against 2:5. The receptor node loses about 50 fF, the dark peak at slow,
  85 C rises from 11.5 to 12.6 mV, and the input-referred spread stays near
  1 mV. Over 40 samples of ``edge_block`` the dark margin is now about 4.2
  sigma at slow, 85 C and 4.7 sigma at -40 C (Block bench figures,
  "Mismatch of the threshold"), and ``mc_dir`` gave 40 of 40 at -40 C and 39
  of 40 at 85 C (runs I and I2).
- Still thin: ``mc_dir``'s sample 24 at 85 C lost its left dark edge. Stage BC
  never rose, because B - C rested at +1.1 mV and the edge took it only to
  -11.4 mV, short of that stage's threshold on that side. A dark edge moving
  from C to A meets the negative threshold, which is 0.4 mV higher on average
  than the positive one, so its margin is about 3.7 sigma rather than 4.2.
- On the way: a stage with 19.6 um2 pair inputs, built beside this one and not
  kept, gave a larger dark
  peak (14.4 mV) but leaves the rest offset at -40 C at about 3.2 sigma of the
  threshold where E falls back, and its nMOS stacks needed devices longer than
  the kit's 10 um. The larger mirrors slow the stage: E now rises about 6 us
  after a 20 mV step at typical, where the model's parameter bench gave it 5 us
  ("The model's detector bench read E_BC too early").

## The model's detector bench read E_BC too early

- Failed: with the larger mirrors, ``model_agree`` at typical stopped in its
  parameter benches: "no event: E_BC rising at t1", no crossing within the
  5 us between C's step and A's return.
- Cause: E_BC rose 5.9 us after C's 20 mV step. The bench had assumed a faster
  stage, not a requirement of the plan.
- Fix: A returns 10 us after C's step.

## Second-order integration in mc_dir (attempt 2)

- Failed: ``mc_dir`` alone, with gear of order 2 in its deck and 11 fF on S1,
  ran 2 samples at each temperature in a quarter of backward Euler's time, but
  over 40 samples at slow, -40 C, 32 stalled ("timestep too small", node iref)
  at times spread over the whole run. Without this state's wake-up changes 1 of
  4 samples stalled, so the stalls do not come from them. ``edge_block`` under
  gear 2 ran 80 samples with the capacitor and stalled at VBN in one of its
  first two without it.
- Cause: not found. The stalls name the IREF pin, which carries 10 pF, and
  follow the logic events, as in "Second-order integration in the channel
  decks".
- Fix: none. Every deck keeps backward Euler. The 11 fF on S1 alone gave a
  sample at slow, 85 C 390 s of CPU against 368 s without it, so it was taken
  out (Cost of a channel run).

## Junctions above VDDA in the wake-up

- Failed: a scan of every node of ``dir_fast`` at fast found the node between
  each detector's feed and pull-up pMOS 0.53 V above VDDA as EN_DET rose, and
  the receptors' load stacks 0.46 V above VDDA at the power-down release.
- Cause: the pull-up switch (0.15u x 10u) sat below the feed, so its channel
  charge went into a node of about a femtofarad as EN rose. At the release,
  the pair's channels were inverted with TAIL and VDDL at VSSA, and as TAIL rose
  their gate charge, and the VDDL dummy's, pushed PH above VDDA.
- Fix: the switch sits above the feed at 0.15u x 4u, so the node carries the
  feed's gate capacitance and less charge; TAIL is held near PD less a
  threshold by a minimum nMOS in power-down; the second dummy sits on VDDA. The
  same scan (one run, ``dir_fast`` at fast) then gives at most 0.29 V above
  VDDA, at the switch node, and the receptors' stacks stay below VDDA.

## c20 stopped on signal 11

- Failed: in runs I and I2, and in a ``signoff sim`` of ``c20`` at typical on
  the same commit, ngspice stopped on signal 11 at the start of the deck's
  transient, so the two c20 stretch rows were not measured.
- Cause: not found. It looks like the overrun of "A heap overrun in ngspice
  with logic bridges and backward Euler", which the new edge stage's netlist
  lands somewhere that matters. The same deck, run by ngspice directly with
  MALLOC_MMAP_THRESHOLD_ at 32768, 4096 and 1024, ran past that point for
  90 s each and was stopped there.
- Fix: none yet; the rows stay listed in ``signoff/pending``.

## Wrong directions at ff, 85 C, 1.08 V

- Failed: ``make mc_fast`` (``mc_dir``'s 40 samples at ff, 1.08 V, 85 C) on
  this design gave 31 of 37 measured samples right, against an aim of 38 of
  40. Five samples reported one edge the wrong way with both cells pulsing, and
  one pulsed both cells on both right edges and lost both left edges. Three
  samples were stopped by the 30-minute limit while a CI run shared the machine.
- Cause: not studied yet.
- Fix: none yet (``edge_margin`` in ``signoff/pending``, review case 42).

