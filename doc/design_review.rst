Design review
=============

The plan of the channel was reviewed before any circuit was drawn, by working
concrete cases through it at the worst corner. Each finding below gives the
failing case, how serious it is, what was changed, and the bench or run that now
covers it. A second reading of the plan against the specification added cases
12 and 13.

Status words: *covered* means the named bench runs in ``signoff run`` and its
figure is met at the corners stated; *open* means the bench runs but the figure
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
     - covered on the schematic: ``wake`` met at every corner; ``mc_dir`` at 85 C is open (34 of 40 samples)
   * - 4
     - Active levels disagree across the sequencer boundary, so the outputs are
       always high and the receptors stay shorted after wake-up.
     - fatal as written
     - One table of active levels: RST_PR, EN_DET, EN, MR, ML and PD are active
       high, and mot = valid & m.
     - ``func_typ``; the sequencer's testbench
     - covered by ``func_typ`` (met); the sequencer's testbench is not built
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
     - not built: the core is not drawn and the model does not exist; C_off is 360 fF
   * - 9
     - A Monte Carlo run with only two edges sees one sign of the summed
       offsets of the two edge stages, so half of the failing samples pass.
     - serious
     - ``mc_dir`` runs all four edges and scores a sample 1 only when all four
       are right.
     - ``mc_dir``
     - open: ``mc_dir`` runs all four edges; 33 of 40 samples at -40 C and 34 of 40 at 85 C, against 38
   * - 10
     - If the channel wires the core's six cells itself, the direction rows
       keep running on their schematics after the core is drawn.
     - minor
     - ``ue_channel`` instantiates ``ue_core`` by name.
     - the note of ``signoff run`` that the core comes from its extraction
     - not built: ``ue_channel`` instantiates ``ue_core``, which is not drawn yet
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
     - open: W_off' is bounded (60 to 87 us); ``mark`` at 2T + 100 us is met at typical and fast but gives a null pulse at slow, because the receptors' lag adds to 2T + W_off'
