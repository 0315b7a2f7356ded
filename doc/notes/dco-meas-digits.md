# Frequency steps lost in .meas output digits

## What was seen

In the first oscillator runs the proportional unit read as exactly zero at ff and
as a random sign at tt, and two windows at the same code differed by 1e-4.

## Cause

A deck-level .meas prints its result with six significant digits. A crossing time
near 50 ns is then known to 0.1 ps, which over a 30-cycle window is a resolution of
about 3e-5 in frequency, twice the proportional unit.

## Fix

The oscillator decks now run the measures from a .control block with
`set numdgt=12`, form the mean period there (`let per = (tb - ta) / cycles`) and
print it, so the full double-precision crossing times are used. A step between two
codes is taken as the mean of an up step and the following down step, which also
cancels a linear drift.
