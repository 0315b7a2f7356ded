# Settling run stalled on the fb output stage

## What was seen

Once the settling run drove its behavioural fb through the MMD's own output stage (an nc_tapbuf fed by a
dac_bridge through 100 ohm), the run at tt stopped at 106.25 ns, on the first falling fb edge, with
"Timestep too small ... cause unrecorded" at the bridge's breakpoint (schematic, settle_tt). The same
deck with fb driven straight into the detector ran on. A source resistance of 1 kohm, a 10 ps edge, 5 fF on
the stage's input, Sparse instead of KLU and no rshunt all stopped at the same instant. A 20 ps edge, or gear
integration, ran through.

## Cause

Not found. The stall needs the bridge edge, the stage and trap together, and it moves with small changes to
the deck (the same run with every vector saved and a shorter stop time ran through), so it looks like trap's
step control at the breakpoint rather than the circuit.

## Fix

The settling deck integrates with gear. It holds no oscillator, only the reference buffer, the detector and
the output stage, so gear's damping does not bias a period, and the decks with the ring keep trap.
