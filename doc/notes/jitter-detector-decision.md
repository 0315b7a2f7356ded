# Held noise at the StrongARM's drains

## What was seen

To bring the StrongARM's pair into the detector's timing noise, we held the detector deck at the
instant where its drains xp and xn had parted by a set share of the supply, took the noise of
v(xp,xn) from 1 MHz to 100 GHz, and divided it by the change of xp - xn for 1 ps of fb delay (a
second run). At ss the figure moved with the share chosen: 216 fs at 5%, 1437 fs at 10% and 20%,
542 fs at 30%.

## Cause

The drains regenerate. Their noise at a held operating point is the stationary noise of that bias,
while the latch only integrates noise for the few picoseconds of its decision, and both the noise
and the gain change by large factors within that time. A held point cannot stand for it.

## Fix

The decision term is left out. The estimate prints the noise of the edges ahead of the StrongARM's
ramps (reference buffer and fb's input stage), 0.235 ps at ss, and the loop model keeps the assumed
1.0 ps for the detector. A proper figure for the pair needs kicks on its drains along the decision,
the same method as the ring's, and stands open.
