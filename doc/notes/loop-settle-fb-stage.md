# Settling run stalled on the fb output stage

## What was seen

Once the settling run drove its behavioural fb through the MMD's own output stage (an nc_tapbuf fed by a
dac_bridge through 100 ohm, with the 8.7 ps edge fitted on the transistor MMD), the run at tt stopped at
106.25 ns, on the first falling fb edge, with "Timestep too small ... cause unrecorded" at the bridge's
breakpoint (schematic, settle_tt). The same deck with fb driven straight into the detector ran on. A source
resistance of 1 kohm, a 10 ps edge, 5 fF on the stage's input, Sparse instead of KLU and no rshunt all stopped
at the same instant. Gear integration got past it but stopped on the second falling edge. A 20 ps edge with
trap ran through to lock.

## Cause

Not found. The stall needs the bridge edge, the stage and a fast edge together, so it looks like the step
control at the bridge's breakpoint rather than the circuit.

## Fix

The bridge drives the stage's input with a 20 ps edge. The stage sharpens it again, and the settling run
measures its phase at the detector's inputs, after the stage, so the slower input edge only adds a fixed
delay that the measured phase already holds.
