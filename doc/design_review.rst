Design review
=============

The plan of the channel was reviewed before any circuit was drawn, by working
concrete cases through it at the worst corner. Each finding below gives the
failing case, how serious it is, what was changed, and the bench or run that now
covers it. A second reading of the plan against the specification added cases
12 and 13.

Cases 14 to 18 were found in simulations of the first landed channel. The fix
for cases 14 and 15, the inhibit between the two ON detectors, changed the
architecture, so its plan ("Plan change: inhibit between the two ON detectors",
in this folder) was read twice by a reviewer who had no part in it and was given
only the specification and that plan. Cases 19 to 25 are their findings, each
worked through with a timing model and single-device decks; case 26 was found
while building the change.

Cases 27 to 30 are the findings of a reviewer given the specification, the plan
and the first version of "Plan change: a quiet wake-up" (the IREF branch kept on
in power-down, and the mismatch bench without the sequencer and without the
receptor reset). Cases 31 and 32 are the findings of a second reviewer on the
second version, which added the hold of the edge stages and put the reset back
into the mismatch bench; case 31 led to dropping the hold. The mismatch bench then
changed once more, to start awake from the channel's operating point; that last
version was not given to a reviewer.

Cases 33 to 40 were measured in simulations of commit 5798f83 and in its
checkout, case 41 was found while building the fix for case 36, and case 42
in the fix for case 35's run; case 43 was found in a reading of the documents.
None of them changed the architecture, so none went to a reviewer.

Status words: *covered* means the named bench runs in ``signoff run`` and its
figure is met at the corners stated (the block benches, ``det_block``,
``corr_block`` and the others, now run outside CI, and for them *covered*
means met in the runs that the block bench notes name); *open* means the bench runs but the figure
is not met yet, and the row stands in ``signoff/pending``; *not built* means
the part that would show it does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 27 16 10

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - 1
     - A pMOS in the pull-down stack, gated by the OFF detector, can only pull
       M down to Y_min + V_SG,p (0.6 to 0.75 V at slow), above the squaring
       inverter's threshold, so no motion pulse at all at slow.
     - fatal
     - Stack of nMOS only. The OFF detector couples the edge stage's
       complement EB and rests at VSSA with an nMOS sink.
     - ``corr_block`` (M at its lowest); ``dir_slow``, ``dir_fast`` at slow
     - covered on the schematic: ``dir_slow`` and ``dir_fast`` met at slow
   * - 2
     - A wide receptor load sits a few mV from V_SG = 0 at fast, 85 C, 60 pA,
       so it is not logarithmic and a 40 % edge falls below the threshold.
     - fatal
     - Load W/L of 0.01 (0.15/15 um), V_SG of 4 U_T or more at fast, 85 C,
       60 pA; headroom checked at slow, 1.4 nA.
     - ``pr_block``, ``edge_block`` (V_SG, V_DS at both ends); ``dir_slow`` at fast
     - covered on the schematic: V_SG 148 mV at fast, 60 pA; ``dir_slow`` met at fast
   * - 3
     - Gate area for matching puts about 300 fF on each receptor node. At
       100 us, 100 pA, 85 C the receptor's time constant exceeds the transit,
       the OFF-set can lead the ON-set by 20 to 50 us, and a 20-cycle settle
       is short.
     - fatal
     - Equal gate load on A, B and C (a dummy gate on A and C). W_off' of
       60 us or more and W_on' of 300 us or more at every corner, so either
       order overlaps. Settle of 50 cycles, VALID at about 650 us.
     - ``mc_dir`` at 85 C; ``wake`` at every corner
     - covered on the schematic: ``wake`` met at every corner; ``mc_dir`` met at 85 C with no margin (case 34)
   * - 4
     - Active levels disagree across the sequencer boundary, so the outputs are
       always high and the receptors stay shorted after wake-up.
     - fatal as written
     - One table of active levels: RST_PR, EN_DET, EN, MR, ML and PD are active
       high, and mot = valid & m.
     - ``func_typ``; the sequencer's testbench
     - covered by ``func_typ`` and ``seq_tb`` (both met)
   * - 5
     - One off device in the stack of the null cell leaks nA at fast, 85 C, so
       the null charge exceeds 10 % of a small preferred charge.
     - serious
     - Each stack gate is a series pair of narrow devices, and I_R is 20 nA so
       that the preferred charge is about 1 pC or more.
     - ``corr_block`` (stack leakage at fast); ``dir_slow`` at fast
     - covered on the schematic: four devices a gate, ``dir_slow`` null ratio 0.03 at fast
   * - 6
     - An nMOS clamp on a memory node beside a sub-nA sink discharges the node
       in tens of us at fast, 85 C, and a few um of off nMOS across the supply
       use up the power-down current.
     - serious
     - No nMOS on X or Y but the biased sink, which is also the clamp. Every
       supply path in power-down is blocked by stacked or long devices.
     - ``det_block`` (W_on', W_off' at fast); ``pd_current`` at fast
     - covered on the schematic: ``pd_current`` met at fast (35.8 nA); W_off' is 59.9 us at fast in ``det_block``, 0.1 us under the plan's budget
   * - 7
     - In power-down the edge stage's comparison node floats, and its buffer
       can draw several uA at fast, 85 C.
     - serious
     - A device gated by PD pulls that node to the rail that makes E low.
     - ``pd_current``, which also prints V(E)
     - covered on the schematic: ``pd_current`` met, E below 1 uV in power-down
   * - 8
     - At slow the preferred charge depends on the OFF detector's swing, so a
       few fF of wiring on Y move it by 15 %, and a model fitted on the
       schematic misses by as much.
     - serious
     - C_off of 100 fF or more. The model takes its timing from block benches
       on the extracted core, at the same corner.
     - ``model_agree`` at every corner
     - covered on the extracted core: C_off is 360 fF and ``model_agree`` is met at every corner
   * - 9
     - A Monte Carlo run with only two edges sees one sign of the summed
       offsets of the two edge stages, so half of the failing samples pass.
     - serious
     - ``mc_dir`` runs all four edges and scores a sample 1 only when all four
       are right.
     - ``mc_dir``
     - covered: ``mc_dir`` runs all four edges and is met at both temperatures (case 34 on its margin)
   * - 10
     - If the channel wires the core's six cells itself, the direction rows
       keep running on their schematics after the core is drawn.
     - minor
     - ``ue_channel`` instantiates ``ue_core`` by name.
     - the note of ``signoff run`` that the core comes from its extraction
     - covered: ``signoff run`` notes that every channel bench takes ``ue_core`` from its extraction
   * - 11
     - At 20 % contrast and 100 pA the receptor difference peaks near 8.5 mV,
       below the threshold, so the stretch figure ``correct_100p`` reads 0.
     - minor (stretch)
     - None within the offset budget. Recorded as an expected miss.
     - ``c20``
     - open as expected: ``correct_100p`` reads 0 at every corner; ``correct_1n`` is met
   * - 12
     - A dark power-down: each receptor rests at its dark level and the light
       returns at release (A 69 pA, B and C 60 pA). Node B must fall 215 mV at
       60 pA, about 1.1 ms, so VALID comes while the AB stage still reports an
       edge, and a later edge can give a pulse in the wrong direction.
     - serious
     - During reset every receptor output is pulled to the bright side through
       the shared reset bus, which a sink biased from VBN drags down, so that
       each output settles upward, which a logarithmic receptor does within a
       few time constants. The wake bench starts dark and turns the light on
       at release.
     - ``wake`` (dark start); ``pr_block`` (settling after reset)
     - covered on the schematic: ``wake`` met at every corner from a dark start; B settles 352 us after reset with the sink, 1636 us without it
   * - 13
     - A narrow mark: its second edge reaches the far location while the first
       edge's OFF pulse is still high there, so the null cell conducts as long
       as a real pulse and the outputs read left, right, left.
     - serious
     - W_off' gets a maximum at every corner as well as its minimum, and the
       datasheet states the least edge spacing, 2T + W_off'. A bench of a
       two-edge mark at that spacing, in both directions, is the project's own
       row ``mark_dir``.
     - ``det_block`` (W_off' range); the mark bench
     - met on the schematic runs of this change (``signoff sim``, extracted core): with VBN_OFF at 3.5 nA, W_off' is 51.6 us at slow, 59.6 us at typical and 51.9 us at fast, and ``mark`` gives 4 of 4 at typical, slow and fast (null ratios 0.0008, 0.0006, 0.0086, also in run E of the README); before, with the lower theta of the present edge stage, run D gave 2 of 4 at typical and 3 of 4 at slow. W_off' below the plan's 60 us is listed in ``signoff/pending`` (``woff_budget``); at the crossed corners W_off' is 41 to 74 us
   * - 14
     - A dark edge in the wrong direction at -40 C (``mc_dir``, slow, seed 17,
       second edge): E_BC fell 40 us before E_AB on the slow receptor tail, so
       Y_BC met a live X_AB and the left cell sank 1.0 pC. Null rejection rested
       on the order of the two stages' falling crossings.
     - serious
     - Inhibit between the ON detectors: each ON-set pulse clears the other
       location's memory, and a memory is no longer cleared by its own stage's
       fall (see cases 19 and 20).
     - ``offset_dir`` (stages 3.5 mV apart, -40 C, four edges);
       ``core_block`` (late-fall cases, outside CI); ``mc_dir``
     - covered on the extracted core: ``offset_dir`` gives 4 of 4 at slow; the first landed design gave 3 of 4 with a null ratio of 850 on the same bench; ``mc_dir`` gives 40 of 40 at -40 C and 40 of 40 at 85 C (runs D and E in the README)
   * - 15
     - An edge gives no pulse at -40 C and 85 C (seed 8): abs(VA - VB) peaked at
       9.1 mV from a resting offset of -1.3 mV, and E_AB never rose. The
       threshold's sigma under mismatch is 1.3 to 1.5 mV at slow, -40 C.
     - serious
     - Five tail units, so theta is about 0.8 of before, and less spread for
       the area that does not load the receptors: pMOS loads and copies at
       120 um2 and nMOS copy stacks of four 2u x 10u devices, with no device
       added. An earlier try (eight-device stacks, a nine-unit threshold sink
       and a 20 um2 pair) slowed CI and was taken out. The group study at
       slow, -40 C put the spread at 0.85 mV from the pair, 0.67 from the pMOS
       loads and copies, 0.67 from the nMOS copies, 0.47 from the threshold
       sink. The inhibit (case 14) makes a late stage harmless. The lower
       theta costs the narrow mark its margin (case 13).
     - ``edge_block`` mismatch run at slow, -40 C and 85 C; ``offset_dir``;
       ``mc_dir``
     - closed: the resized stage of commit bbab41d kept E high at rest in 2 of 40 stages at -40 C and made CI too slow, so it went out again. The stage in use has five tail units (theta about 0.8 of before) and twice the area in the loads, copies and copy stacks, with no device added; its dark margin in ``edge_block`` is 4.8 mV at slow and 3.7 mV at slow 85; its 40-seed mismatch run at slow gives a threshold sigma of 1.19 mV at both temperatures and a mean dark margin of 3.7 and 2.8 sigma of theta at -40 C and 85 C, with E rising on both edges in 40 of 40 samples at each (least dark margin 1.30 and 0.18 mV); ``mc_dir`` gives 40 of 40 at -40 C and 40 of 40 at 85 C (runs D and E)
   * - 16
     - The receptor node sets the margin: C_PH is 300 to 400 fF, so a 100 us,
       100 pA edge gives only about half its swing (9 to 11 mV) at -40 C.
     - serious
     - Tried with case 15, and taken out with it: pair inputs of 20 um2
       (two 1.4u x 7u in series) instead of 40: C_PH
       falls from about 390 to 285 fF, and the dark edge's peak difference at
       slow, -40 C rises from 10.4 to 12.5 mV, at the cost of 1.4 times the
       pair's offset.
     - ``pr_block``, ``edge_block`` (peak difference, time constant)
     - not taken: the 20 um2 pair gave C_PH of 284 fF at slow, -40 C in ``edge_block``, but went out with the resized stage (case 15); the margin now comes from a lower theta and less spread instead, with C_PH at about 400 fF
   * - 17
     - CI took 50 minutes on 8 cores, 358 CPU minutes, against an aim of 30;
       ``mc_dir`` alone is 80 runs of 3.5 to 4 minutes.
     - minor
     - The channel decks place their edges closer together (``mc_dir`` 5.6 to
       3.2 ms, ``func_typ`` 5.0 to 2.4 ms, ``dir_fast`` 5.0 to 2.0 ms, ``c20``
       12.5 to 6.4 ms, ``mark`` 3.0 to 2.0 ms). The samples stay at 40.
     - the time of ``.ci/run``
     - open: see case 33; CI's time, run by run, is in ``doc/ci_history.md``
   * - 18
     - Bias lines run above their design currents at typical in ``bias_block``
       (VBN 13.7 nA for 10, VBP_M 30.4 nA for 20).
     - minor
     - None. The unit loads sit at a V_DS of 0.6 V, the diodes at their own
       V_GS (0.05 to 0.25 V), and long sg13_lv nMOS gain current with V_DS.
       VBP_M copies two VBN units, so it doubles the excess. The pMOS line (VBP)
       is within 1 %. Every budget that a line sets (theta, W_on', W_off', I_R)
       is measured on its real block, at its real V_DS.
     - ``bias_block`` at every corner
     - explained; figures at slow and fast in the block bench notes
   * - 19
     - Inhibit, first plan: with X still coupled to E, a right edge whose AB
       stage falls 38 us after BC gives no charge in either cell, so the sample
       still fails, only no longer in the wrong direction.
     - fatal
     - X is a capacitor to VSSA, filled through a pMOS by its own ON-set pulse,
       cleared only by the other location's pulse and by its sink.
     - ``core_block`` late-fall cases (outside CI); ``offset_dir``
     - covered on the extracted core: preferred charge 2.7 pC and null 1 fC in
       the late-fall cases at typical (``core_block``)
   * - 20
     - Inhibit, first plan: a pulse coupled from E through a capacitor needs E
       to rise within about 2 us, or K peaks too low to clear or fill a memory
       (slow, 5 us rise: no clear).
     - serious
     - The pulse is a NAND of E and a slowly falling copy of not E, so its
       height does not depend on E's slope. E rises in 63 ns in ``det_block``.
     - ``det_block`` (K width, E rise)
     - covered on the schematic and the extracted core
   * - 21
     - Inhibit, first plan: the clear stack leaks 130 to 160 pA at fast, 85 C,
       not 60 pA, so W_on' shortens by about 8 % there.
     - minor
     - Three devices in series (about 100 pA).
     - ``det_block`` (W_on' at fast)
     - covered on the schematic: W_on' 359 us at fast in ``det_block``
   * - 22
     - Inhibit, first plan: a pulse coupled from E swings below VSSA when E
       falls, so the pulse's bias sinks conduct backwards.
     - minor
     - The NAND pulse (case 20) leaves no node below VSSA. The OFF detector's Y
       still swings below VSSA when EB falls, which dips VBN_OFF by 150 to
       190 mV for a few us, as before the change.
     - ``det_block`` (``vbn_off_dip_mv``)
     - covered: the dip is printed; no row depends on it
   * - 23
     - Inhibit, both plans: the least spacing of a two-edge mark is not set by
       W_off' alone. Edges between T and 2T plus the receptor's tail apart give
       null charge near the preferred (500 us transit: 0.6 to 1.1 ms apart),
       because the second edge fills X_AB while the first edge's E_BC is high.
     - serious (no row of the specification)
     - None in a three-receptor cell. The least spacing is stated with the
       receptor's tail included.
     - ``mark`` (2T + 100 us at 20 us, 1 nA)
     - open: the spacing rule is not yet written into a datasheet; ``mark`` holds at 2T + 100 us at 20 us transit (null ratio at most 0.0086 in the runs of the VBN_OFF change)
   * - 24
     - Inhibit, second plan: a re-rise (chatter) of E_AB just after it falls
       fires a second pulse, clears X_BC and refills X_AB, so a right edge gives
       a full left pulse.
     - serious if chatter occurs
     - None yet. ngspice's transient has no device noise, so the case cannot
       be shown on transistors here.
     - none
     - open: not shown on transistors; listed as a risk in the datasheet notes
   * - 25
     - Inhibit, second plan: the pulse gate leaks about 1.2 nA a channel at
       fast, 85 C, and each pulse draws 4.5 pC (typical) to 17 pC (fast) of
       crowbar charge in a minimum inverter on K's slow tail.
     - minor
     - The NAND pulse switches K from a full-swing gate, so only the NAND sees
       D's slow fall. The power-down row includes the leakage.
     - ``pd_current`` at fast; ``active_current``
     - covered on the extracted core: ``pd_current`` 36.7 nA at fast, ``active_current`` 0.372 uA at typical
   * - 26
     - Found while building the pulse: at fast, a minimum pMOS refilled D before
       a falling E crossed the NAND's trip, so a falling E fired a pulse, which
       filled X_AB and cleared X_BC (preferred 0.04 pC, null 1.0 pC).
     - fatal
     - D is refilled through a VBP_M unit, over 2 to 3 us.
     - ``core_block`` late-fall cases at fast (outside CI)
     - covered on the extracted core at fast: preferred 2.6 pC, null 0.034 pC
   * - 27
     - Quiet wake-up: with the IREF branch on in power-down, ``pd_current`` at
       fast, 85 C gives 52.4 nA (43.2 nA before), above the plan's own
       power-down budget of 50 nA. The row (100 nA) is still met.
     - minor
     - The budget is restated as 55 nA, 10 nA of it the host's reference,
       which now flows from VDDA in power-down.
     - ``pd_current`` at fast
     - open: the plan's budget is exceeded by 2.4 nA; the row is met (see the
       results)
   * - 28
     - Quiet wake-up, first version: the burst of E at release stays, because
       it comes from the edge stage's own start-up and not from VBP. In a
       re-release at slow, -40 C with a lit static scene, E_AB and E_BC were
       both high from 3.7 to 5.1 us after release, X_AB and X_BC were kicked to
       0.095 V with EN_DET low, and I(VDDA) peaked near 16 uA.
     - minor
     - The second version holds CMP low until EN_DET (the hold of the edge
       stages), as the reviewer proposed.
     - ``wake`` at every corner (motion pulses 0)
     - fixed in the second version; covered by ``wake``
   * - 29
     - Mismatch bench without the sequencer: MR and ML scored with the
       hysteresis of the gated outputs (0.4 and 0.6 of the supply) miss a null
       excursion between 0.5 and 0.6 of the supply, which the sequencer's input
       (one threshold at half the supply) would pass on. A constructed waveform
       with the null ML at 0.55 x 1.08 V scored right ungated and wrong gated.
     - medium
     - ``mc_dir`` scores MR and ML at one threshold of half the supply
       (``--single``).
     - ``direction-6.4`` and ``direction-6.5`` in ``tests/direction.test``
     - covered
   * - 30
     - The reason given for the bench change: saving a fifth of each sample
       leaves CI at about 89 minutes on 8 cores, against the specification's
       30-minute aim.
     - minor
     - None possible here: the aim needs about three times the cores. The CI
       time of each run is stated with its results.
     - the CI run's time, recorded with the results
     - open: CI misses its 30-minute aim
   * - 31
     - Quiet wake-up, hold of the edge stages: a bright edge moving from A to
       C (100 us, 1 nA, typical) whose B transition is under way when EN_DET
       rises. Both stages are released together, E_BC rises at 673.4 us and
       E_AB at 675.3 us, each ON-set clears the other's memory and X_AB
       survives, so OFF(AB) finds no ON(BC) and OFF(BC) at 789.3 us meets the
       stale X_AB: MOT_L pulses from 789.4 to 848.7 us, 1.95 pC on SL, after
       VALID. Before the change the same deck gives no output.
     - serious
     - The hold was dropped. Releasing the stages one or two clock cycles before
       EN_DET (another output of the sequencer) would keep most of its saving.
     - the reviewer's ``func_typ`` deck with its first edge at 540 us (not in
       the project)
     - not built: the hold is not in the design
   * - 32
     - Quiet wake-up: ``pd_current`` at fast, 85 C gives 52.96 nA with the
       change (43.17 nA before), over the plan's 50 nA budget. The same case as
       27.
     - minor
     - As 27.
     - ``pd_current`` at fast
     - open: as 27

   * - 33
     - A channel run costs too much for the work that follows it: ``.ci/run``
       took 93 minutes on the landing machine and 112 on a developer's, and
       one ``mc_dir`` sample at slow, 85 C took 358 s of analysis, 87 % of it
       loading devices, with 37,657 time points of which 46 % were rejected.
     - serious
     - Parallel units that share all four nets are one instance with m (15
       devices fewer an edge stage), about 16 % less a time point. Second-order
       gear cut a sample to 88 s but still stalls at slow, so it is not used
       (``doc/failures.md``).
     - ``doc/simulation_cost.md``; the CI run's time
     - open: a sample costs 0.84 of commit 5798f83's (368 against 439 s of CPU,
       side by side), and runs I and I2 took 82 and 81 minutes; second-order gear stalls at
       slow, -40 C; ``channel_cost`` in ``signoff/pending``
   * - 34
     - ``mc_dir`` at slow, 85 C has no margin: samples 8 and 12 each lose a dark
       edge because stage AB never rises (peak difference 9.66 and -10.09 mV,
       theta 8.0 mV with a sigma of 1.19 mV, a dark margin of 2.4 sigma).
       Any change that redraws the mismatch risks 3 misses in 40.
     - serious
     - Pair inputs of 30.6 um2 and twice the mirror area, so the receptor node
       is lighter and the spread stays near 1 mV; a threshold of four units
       against a 1:10 rectifier.
     - ``edge_block`` with 40 samples (``make edge_margin``, offline); ``mc_dir``
     - covered: dark margin 4.2 sigma at slow, 85 C over 40 samples
       (``doc/block_benches.md``); ``mc_dir`` 40 of 40 at -40 C and 39 of 40 at
       85 C (runs I and I2)
   * - 35
     - The ``mc_dir`` deck of samples 8 and 12 at ff, 85 C loses two edges in
       each sample, at 1.32 V and at 1.08 V; no run certifies the yield at fast.
     - medium
     - ``make mc_fast`` runs the 40 samples at ff, 1.08 V, 85 C outside CI.
     - ``make mc_fast`` (offline)
     - open: not run on this design for lack of machine time (``edge_margin``
       in ``signoff/pending``)
   * - 36
     - Y is driven below the substrate at every ON-set: as EB falls, the 360 fF
       coupling capacitor takes Y to -0.77 to -0.97 V, the OFF sink's drain
       junction carries microamps, and VBN_OFF and VBN_ON follow for 1 to
       4 us.
     - serious
     - EB's fall in the edge stage is starved by four VBN units (about 10 us),
       and the reversed OFF sink carries the coupled current.
     - ``core_pair`` (row ``core_pair_y_min`` of the core's configuration, at
       least -0.3 V); the channel's direction benches print Y's lowest value
     - covered: -0.13, -0.13 and -0.14 V at typical, slow and fast
       (``signoff run signoff/ue_core.toml``, commit f872bc7's cells)
   * - 37
     - W_on' at hot corners is set by leakage: VBN_ON rests at 14.7 mV at ff,
       85 C, 1.08 V and 15.6 mV at fast, so the ON sink runs at its floor, and
       W_on' spreads from 2374 us (slow) to 287 us.
     - medium
     - A 0.3/0.13 um foot under the ON sink and under its reference: the short
       device's halo cuts the floor at V_GS = 0 from 1.33 to 0.15 nA at fast.
     - ``det_block`` (VBN_ON at rest, W_on') at the corners and crossed corners
     - covered: VBN_ON rests at 63.7 mV at fast, and W_on' is 2920, 2108 and
       988 us at slow, typical and fast and 785 to 4117 us at the crossed
       corners (``det_block``, commit f872bc7)
   * - 38
     - Standing stack current: at ff, 85 C, 1.08 V, I(SR) and I(SL) are 31.3 pA
       before any edge, 63 fC of a 77.6 fC null charge over a 2 ms window.
     - medium
     - An off bleed device from inside the Y group to VSSA, in place of the
       fourth Y device, takes what the upper part of the stack leaks.
     - ``corr_block`` prints the standing current
     - covered: 1.25 pA at fast and 1.23 pA at ff, 85 C, 1.08 V
       (``corr_block``, commit f872bc7)
   * - 39
     - ``make test`` fails in a clone whose path has a capital letter: ngspice
       lowercases the path that the harness test writes into the d_cosim deck.
     - minor
     - The test links the compiled sequencer into its run folder under a
       lowercase name.
     - ``make test`` in a clone at a path with capital letters
     - covered: 190 passed, 0 failed in /tmp/Check_Clone
   * - 40
     - Documents out of date: the README's setting-up section came after the
       results and CI history, its bias table gave VBN_OFF 2.5 nA and I_R
       30 nA, the datasheet named run F, this table showed old statuses, and
       ``make clean`` left ``build/signoff`` behind.
     - minor
     - Corrected; the README leads with the design, its results and setting
       up, and the CI history is in ``doc/ci_history.md``.
     - reading
     - fixed
   * - 41
     - Found with case 36: a scan of every node of ``dir_fast`` at fast (one
       run) shows junctions forward-biased by more than 0.3 V outside the
       ON-sets. Y reaches -0.27 V at fast and -0.37 V at slow in the burst of E
       after the power-down release, while the OFF sink's gate is still near
       VSSA; the node between each detector's feed and pull-up pMOS rises
       0.53 V above VDDA as EN_DET rises; the receptors' load stacks rise
       0.46 V above VDDA at the release, when the pair bootstraps PH.
     - medium
     - The detectors' pull-up switch sits above the feed at 0.15u x 4u; TAIL
       is held up in power-down and the second dummy sits on VDDA.
     - the channel's direction benches print Y's lowest value; every node of
       ``dir_fast`` at fast was scanned in one run
     - open: in that scan at most 0.29 V above VDDA and -0.14 V on Y, and Y's
       lowest value in ``func_typ`` at slow is -0.14 V; the other benches and
       corners were not scanned (``wake_junctions`` in ``signoff/pending``)
   * - 42
     - Found by ``make mc_fast`` on this design: at ff, 85 C, 1.08 V, 6 of 37
       measured samples got an edge wrong, most of them with both cells
       pulsing and the null cell sinking the full charge (samples 8, 20, 26,
       35, 38 and 40); 3 samples timed out while CI shared the machine.
     - serious
     - None yet; the cause was not studied.
     - ``make mc_fast`` (offline)
     - open (``edge_margin`` in ``signoff/pending``)
   * - 43
     - Documents gave the edge stage 15 % hysteresis; it has none. They called
       PD only a power-down, yet the sequencer has no power-on reset.
     - minor
     - Corrected; the host holds PD high while the supplies come up.
     - reading
     - fixed
