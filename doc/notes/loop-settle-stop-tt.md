# Settling run stopped at tt after a change in the fine fit's deck

## What was seen

A hand run of the loop bench at tt (`/work/runs/loopcmp/tt1`) stopped in the settling run with "Timestep too
small ... cause unrecorded" at 1.18374 us, within 0.1 ps of a reference edge in lock, after lock had been
reached. That version paused the fine fit's deck once to read its CPU. The pause moved the last row of the
fine fit by 0.1 fs and the prop term of the law from 15.16 to 15.23 ppm, and nothing else. The same sources
without the pause (`tt2`) ran through, as every earlier run at tt had.

## Cause

This is the stop that the note on the bench's cost describes at ff: the detector's smallest steps at a
decision near its flip point meet a breakpoint of d_cosim's. A law that differs by a tenth of a femtosecond
moves the settled phase enough to land a decision there.

## Fix

The DCO-alone deck that the cost ratio needs is now a run of its own (`dco_cost`) after the transistor run,
so no fit changes. The settling run itself is unchanged, and the stop can still come back with any change
of the fits, at any corner. It stays an open item of the settling run.
