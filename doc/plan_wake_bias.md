# Plan change: a quiet wake-up

This note changes the plan in the wake-up from power-down and in the mismatch
bench. The channel's blocks, rows and the sequencer's timing stay as they are.

## The wake-up before the change

The host holds PD high and sinks 10 nA from the IREF pin, which carries its 10 pF
decoupling capacitor. `ue_bias` takes that current on a pMOS diode (1u/4u) from
VDDA to the pin; the pin is the VBP reference, passed to the VBP line by a pMOS
switch whose gate is PD. VBP biases every pMOS mirror in the channel (edge stages,
detector clamps, and the sources of VBN, VBN_ON and VBN_OFF). In power-down a pMOS
header in series with the diode opens, the switch opens, VBP is pulled to VDDA and
the nMOS lines are pulled to VSSA. The host keeps sinking, so the pin falls until
the host's sink runs out of headroom (about -0.6 V in our bench).

Each edge stage compares abs(I1 - I2) with a threshold current at a
high-impedance node CMP, which drives the output inverters (E and EB). In power-down
an nMOS pair pulls CMP to VSSA, so E is low, and the supply header of the stage
is open.

After release, `ue_seq` asserts RST_PR (clock edges 3 to 13 of the 100 kHz clock),
which ties the three receptors to a reset bus, then raises EN_DET on edge 63 and
VALID on edge 68. While EN_DET is low the detectors are clamped and the
correlation nodes held high.

What happens in simulation at release: the switch joins VBP (at VDDA) to the pin
(below VSSA), every pMOS mirror runs far over its current until the diode has
recharged the pin, VBN overshoots, and both edge stages raise E for a few
microseconds. Each assertion and release of RST_PR moves the receptors by tens of
mV, and the edge stages fire again. None of this reaches an output, because EN_DET
is low, but every E transition fires the detectors' pulse generators, and each
such burst costs the channel benches thousands of time points. A channel bench
spends about a third of its CPU time in the wake-up.

## 1. The IREF branch stays on in power-down

The series header is removed, and the diode's source goes to VDDA. In power-down the
host's 10 nA keeps flowing through the diode, so the pin stays at its operating
level (about 0.68 V). The switch still opens and VBP is still pulled to VDDA, so the
mirrors are off in power-down as before. At release VBP (a few hundred fF of gates
and wiring) joins a 10 pF pin that is already at its level.

Cost: the host's 10 nA now flows from VDDA in power-down. The power-down budget
at fast, 85 C becomes 55 nA, 10 nA of it the host's reference (row: 100 nA).

## 2. Dropped after review: the edge stages held off until EN_DET

The second version of this note also drove the CMP pull-down of both edge stages
from the complement of EN_DET, so that E stayed low through the bias start-up and
the receptor reset. It cut a mismatch sample's wake-up from 36,000 to 24,000
Newton iterations. The review showed an edge whose B transition is under way as
EN_DET rises: both stages are released together, both ON-sets fire at once, each
clears the other's memory and the later one wins, so at typical a bright edge
moving from A to C gave a 1.95 pC pulse on the left output after VALID, where the
plan before gave no output. Releasing the stages a few clock cycles before EN_DET
needs another output of the sequencer, so the hold was dropped for now.

## 3. The mismatch bench starts awake

`mc_dir` (40 seeds at -40 C and 40 at 85 C, slow corner) starts from the
channel's operating point with PD and RST_PR low and EN_DET high, each driven
from the host's logic supply through 1 kOhm, and applies its four edges from
0.3 ms, 0.6 ms apart. It runs neither the power-down release nor `ue_seq`. It
scores the ungated motion outputs MR and ML, each loaded by 5 fF for the
sequencer's input pin and its wiring, at one threshold of half the logic supply,
as the sequencer's input sees them, together with the stack charges.

The wake-up with the sequencer and the gating stay in `func_typ`, `dir_slow`,
`dir_fast`, `mark`, `offset_dir`, `c20`, `wake`, `pd_current` and
`active_current`, at every corner that their rows name. No row asks for the
wake-up or the sequencer under mismatch.

Without logic bridges ngspice keeps its truncation tolerance at 7, where the
channel decks, with their bridges, run at 1. The configuration therefore sets
trtol=1 for every deck.

The reviewed version of this section kept the power-down release and drove
RST_PR and EN_DET from the bench at the sequencer's times. In the CI run of that
version a mismatch sample took as long as before (about 480 s at -40 C), so the
bench now starts awake. Reason: CPU time. The 80 samples are four fifths of CI,
and a sample's wake-up was about a third of its Newton iterations.
