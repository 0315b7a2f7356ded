# Reading a band right after a jump to the fast end

## What was seen

With 1.2 periods of settling, band 1 read right after band 127 at ss drifted by
+5715 ppm within its own window, and the step from band 0 to 1 came out at 0.29% of
f. Read after band 0 instead, with four or five periods of settling after the jump,
the same step is 0.75 to 0.77% (osc bench, ss).

## Cause

A jump from band 127 to band 1 nearly triples the ring's frequency and its current.
The ring's supply node behind the header and vbp take several periods to follow, and
the period keeps growing until they have.

## Fix

The bench gives the first window after a jump to the fast end four periods to
settle, and reads the other code of the pair after it, so that the second window
follows a change of one bit only.
