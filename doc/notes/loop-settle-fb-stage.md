# The settling run's fb through the MMD's output stage

## What was seen

We tried to drive the settling run's behavioural fb through the MMD's own output stage (an nc_tapbuf fed
by a dac_bridge on the stage's input net fbx), so that the detector would see the same fb edge as in the
transistor run. At tt (schematic, settle_tt) the run stopped at 106.25 ns, on the first falling fb edge,
with "Timestep too small ... cause unrecorded" at the bridge's breakpoint. A source resistance of 1 kohm,
a 10 ps edge, 5 fF on fbx, Sparse instead of KLU and no rshunt all stopped at the same instant, and gear
integration stopped on the second falling edge. A 20 ps edge with trap ran through to lock, but ngspice
then backed up across d_cosim events five times in 1.7 us ("time reversal in Icarus Shim VPI"), and with
1 kohm and 5 fF on fbx once in 500 ns. Driven straight into the detector through 100 ohm, as before, the
same deck showed neither.

## Cause

Not found. It needs the bridge edge, the stage's fast input and the detector together, and looks like the
step control rejecting steps just after the digital side had already moved on.

## Fix

None yet. The settling run drives fb into the detector through 100 ohm with the edge fitted on the
transistor MMD's fb, as before, and the open item stays listed. The transistor run does not depend on it
for its checks: it places the reference at the settling run's phase, and checks on transistors that the
decisions change sign before its steps.
