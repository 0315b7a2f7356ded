# First fb edge after a release at N above 16

## What was seen

In the logic bench, cases that start from the model's own matched codes (preset band and fine for N = 20, acquisition gear) failed to lock within 650 cycles. The output settled 1.4% slow and the phase error sat near 800 ps, while the same start at N = 16 locked 180 cycles after enable. With the model's restart changed by hand from 16 to 20 DCO edges (a scratch copy of the parameter file, not committed), the preset starts at N = 20 locked in 164 cycles and every check of those cases passed.

## Cause

The MMD gives its first fb rise on the 16th DCO edge after a release, whatever the ratio (the model's `restart_edges`, as the MMD deck measures it). At N = 20 that rise comes about 0.8 ns ahead of the next reference edge, and at N = 24 about 1.3 ns. Acquisition starts with that phase error, so its first 16-cycle windows are one-sided. nc_filter takes a one-sided acquisition window as a frequency error that the kick cannot hold, moves the integrator by one and a half kicks and restarts the ring, and the restart brings back the same phase error. The loop never leaves acquisition.

The RTL tests on the recurrence did not show this, because they restart with a phase of 40 ps.

## Fix

nc_seq now runs the MMD at two alignment moduli for the first two fb cycles after a searched start or a reacquisition, so those starts meet the reference within a few tens of ps. A preset start keeps N - 16 from its release, so the logic bench's preset_start_n20 case still fails on it. Either the preset start gets the same alignment, or the preset path is documented as one that needs a placed release (as the loop bench's transistor run has) and the case is changed to match.
