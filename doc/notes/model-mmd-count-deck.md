# MMD count deck

## What was seen

The first MMD count deck ran one divider and stepped its ratio code after every fb rise, from a ripple
counter whose output moved 0.9 ns (5.4 DCO periods at 6 GHz) after each rise. The counts came out as
16, 16, 17, 18, 19, 21, 20, 23, 22 instead of one step a count from 16 to 24. The same divider with each code held from the start counts 16 to 24 in order (`mmd_tt`). The stepped deck
also cost about 3.5 CPU s per simulated ns at reltol 1e-3.

## Cause

Not found. A code that changes 5 DCO periods into a count does not reach the next count whole, which
suggests that the modulus bits do not all pass the latch at one instant. In the loop the ratio moves on a reference edge,
which in lock lies within a few ps of the fb rise, and the model takes the code as the architecture says:
latched N - 7 edges into a count and used for the next one.

## Fix

The model bench holds each ratio code on its own copy of the divider from the release (nine copies, 43
DCO edges, 160 to 200 CPU s at tt). The latch timing of a ratio write away from the fb rise is left open.
