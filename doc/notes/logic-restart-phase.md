# First fb edge after a release at N above 16

## What was seen

In the logic bench, cases that start from the model's own matched codes (preset band and fine for N = 20, acquisition gear) failed to lock within 650 cycles. The output settled 1.4% slow and the phase error sat near 800 ps, while the same start at N = 16 locked 180 cycles after enable. With the model's restart changed by hand from 16 to 20 DCO edges (a scratch copy of the parameter file, not committed), the preset starts at N = 20 locked in 164 cycles and every check of those cases passed.

## Cause

The MMD gives its first fb rise on the 16th DCO edge after a release, whatever the ratio (the model's `restart_edges`, as the MMD deck measures it). At N = 20 that rise comes about 0.8 ns ahead of the next reference edge, and at N = 24 about 1.3 ns. Acquisition starts with that phase error, so its first 16-cycle windows are one-sided. nc_filter takes a one-sided acquisition window as a frequency error that the kick cannot hold, moves the integrator by one and a half kicks and restarts the ring, and the restart brings back the same phase error. The loop never leaves acquisition.

The RTL tests on the recurrence did not show this, because they restart with a phase of 40 ps.

## Fix

nc_seq runs the MMD at two alignment moduli for the first two fb cycles after a searched start and after every reacquisition, a reacquisition after a preset start included, so those starts meet the reference within a few tens of ps. A preset start's own release stays at N, because the loop bench places its reference on that first fb edge (the settling run) or hands over an MMD that already runs (the transistor run), and two alignment cycles would break both. When nothing places the edge, the first acquisition window of a preset start at N = 20 is one-sided, the filter restarts the ring, and the restart is aligned. The logic bench's preset_start_n20 case, which does not place its release, now locks 206 cycles after enable (run `cold/logic_v8`), where it never locked before (run `logic0`). tests/test_rtl_sequence.py has the same case on the DCO and MMD model of the tests, which restarted the ring 26 times in 700 cycles before.
