# Operating point of the iref bench

## What was seen

The plain operating point of nc_iref with the DCO as its load failed at random
with the same netlist and small changes around it: a reordered option, a removed
wire capacitor or a 1-ohm enable resistor decided whether it converged. When it
failed, every node was NaN after the first Newton solve, and gmin and source
stepping then failed too. At -40 C (ff) it failed in nearly every variant we tried
with the DCO attached, and the same deck converged at 25 C with the ff models. Gmin stepping also warns of a singular
matrix at the devices' internal thermal nodes (names ending in #t), which float
because the models run with shmod=0.

## Cause

Not fully known. The thermal nodes are held only by the shunt resistance, and at
-40 C many stack nodes in the fine load are held only by subthreshold leakage, so
the first solve from a zero start is badly conditioned.

## Fix

The bench sweeps the supply up from 50 mV at 25 C (a DC sweep, so each point starts
from the last), then sweeps the temperature to the corner's, and gives every node
of the last point as a nodeset to the corner's own operating point and transient.
That converged at all three corners for both the old and the new cell, except the
old cell at ff. The bench accepts the singular-matrix warning during stepping, and
still fails on any analysis that does not finish. Note that the supply sweep is a
slow power-up, so a cell with a stuck state lands in it, as the old cell did at tt
and ss.
