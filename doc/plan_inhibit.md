# Plan change: inhibit between the two ON detectors

This note changes the channel's plan in one place, the path between the two ON-set
detectors. Everything else in the channel stays as built: three logarithmic
receptors (A, B, C), two edge stages (locations AB and BC), an ON-set and an
OFF-set detector at each location, and two ratioed correlation cells.

## The channel before the change

An edge stage raises E while abs(V_A - V_B) exceeds its threshold theta (about
7.8 mV at typical, tracking U_T) and gives the complement EB. The ON detector
is a 600 fF MIM capacitor from E to the memory node X, discharged by a biased
nMOS sink (0.25 nA), so X stays above the stack's threshold for W_on' (300 us or
more at every corner) after E rises. The OFF
detector is the same on EB with 360 fF and a 2.5 nA sink, giving a pulse Y of
W_off' (60 us or more) after E falls. The right cell sinks I_R (about 20 to 30 nA)
from its motion node while Y_AB and X_BC are both high, the left cell while Y_BC
and X_AB are both high. The charge that a cell sinks during one edge is read at
SR or SL.

When E falls, the coupling capacitor pushes X below VSSA, so a live ON memory is
cleared when its own location's E falls. For an edge moving from A to C (right),
X_AB rises when the edge reaches A and would correlate with Y_BC, which fires when
the edge leaves BC. X_AB is cleared only when E_AB falls. Null rejection therefore
depends on E_AB falling before E_BC. On the slow tail of a receptor (time constant
100 to 160 us at 100 pA), a few mV of threshold difference between the two stages
moves a falling crossing by more than a transit. In a mismatch run at slow, -40 C,
100 us, 100 pA, E_BC fell 40 us before E_AB and the left cell sank 1.0 pC on a
dark right-moving edge.

## The change

Each ON detector makes a short ON-set pulse K from its own rising E. The pulse
does two things: it fills its own memory X, and it clears the other location's
memory.

- K_AB: E_AB and a slowly falling copy of its complement, D_AB, go into a
  NAND whose output KB_AB is low, and whose inverted output K_AB is high, from
  the rise of E_AB until D_AB falls through the NAND's trip. D_AB is a 37 fF MIM
  capacitor to VSSA, refilled by a minimum pMOS while E_AB is low and emptied
  by two VBN_OFF sink units (about 5 nA) while E_AB is high, so the pulse lasts
  2 to 5 us. A falling E_AB ends the pulse at once, and no node is driven below
  VSSA.
- KB_AB drives a pMOS (0.3/1 um) from VDDA to X_AB, so X_AB is filled to VDDA
  during the pulse. X_AB is now a 600 fF MIM capacitor to VSSA, no longer
  coupled to E_AB, discharged by the same VBN_ON sink (which is
  also the clamp while EN is low). A falling E_AB no longer clears X_AB.
- X_AB has a clear stack (three minimum nMOS in series, X_AB to VSSA) gated by
  K_BC; X_BC has the same stack gated by K_AB.
- The same on BC.

So the ON-set of BC clears a live ON memory at AB, and the ON-set of AB clears one
at BC. This is the inhibit of the facilitate-trigger-inhibit motion sensor. The
OFF detectors are unchanged: Y is coupled to EB and cleared when EB falls.

For a right-moving edge: E_AB rises at about 0 (X_AB filled, K_AB clears X_BC,
which is empty), E_BC rises at about T (X_BC filled, K_BC clears X_AB), E_AB
falls at some time after T (Y_AB fires and, with X_BC live, the right cell sinks
charge), E_BC falls at about 2T or later (Y_BC fires, but X_AB was cleared at T).
Because X_BC is not cleared when E_BC falls, the preferred correlation holds even
when a slow receptor tail makes E_AB fall after E_BC. The null cell's OFF-set
(falling E_BC) can only come after the same stage's rise, which has already
cleared X_AB, so null rejection no longer depends on the order of the two
stages' falling crossings. The left-moving edge is the mirror image.

A memory that no later ON-set clears (X_BC after a right-moving edge) decays
with its sink over W_on'. It can only correlate with an OFF-set at AB, and
E_AB cannot fall without first rising, which clears X_BC.

The pulse must end well inside the least transit, 20 us at 1 nA, or K_AB would
clear X_BC of a right-moving edge whose E_BC rises while K_AB is still high. The
pulse width is C_K times (K's peak less VDDA/2) over the VBN_OFF current.

The clear stack and the fill pMOS add leakage to X at fast, 85 C: about 100 pA
from the stack (out of X, single-device checks) and some tens of pA from the pMOS
(into X), against the X sink's 1.6 nA there, so W_on' shortens by about 6 % at
fast.

## Ports and budgets

ue_ondet grows from (VDDA VSSA E X VBN_ON EN VBP_M) to (VDDA VSSA E X K CLR
VBN_ON VBN_OFF EN VBP_M). ue_core keeps its ports; K_AB and K_BC are inner nets of
the core and are labelled in its layout. The inhibit adds no static current; each
pulse draws the NAND's crowbar current for a few us while D falls through its
trip. A first version coupled K to E through a capacitor; on a falling E it drove
K below VSSA, its bias sinks conducted backwards, and the VBN_OFF line dipped by
180 mV at typical.

## Other changes tried with it

An edge stage with less threshold spread for the area that does not load the
receptors (larger mirrors and threshold sink) and a lighter receptor node (pair
inputs of 20 um2) was built beside this change. It cleared the peak difference
by more, but it slowed every channel deck by about a third and left some stages
stuck high at rest at -40 C, so it was taken out again; the block bench notes
keep its figures.

## Cases the change must pass

| case | expected |
|---|---|
| right edge, E_AB falls 40 us after E_BC | right cell fires, no charge at SL |
| left edge, E_BC falls 40 us after E_AB | left cell fires, no charge at SR |
| right edge at 20 us transit, 1 nA | right cell fires, K_AB over before E_BC rises |
| static scene at wake-up, EN_DET rising | no motion pulse after VALID |
| narrow two-edge mark | its least spacing is set by 2T, W_off' and the receptors' tail |
