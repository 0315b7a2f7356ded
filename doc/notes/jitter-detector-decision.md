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

The decision is now taken with the ring's method: kicks on the StrongARM's nodes along its
evaluation give the gain from charge to rp - rn at one reading, a second fb offset gives the gain
from fb's timing, and .noise held at the same instants gives each device's current into those
nodes. Since rp - rn grows exponentially, both gains grow alike and their ratio does not depend
on the reading. At ss this gives 0.190 ps for the decision (the ramp pmos devices N25, N27, N29,
N30 lead), and 0.302 ps with the edges ahead of it.
