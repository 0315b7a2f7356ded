# Cold start from the MMD's restart phase

## What was seen

In the model bench at tt (hand run `bench_tt`, fitted blocks, device noise on), the cold starts at N = 16
and 17 locked in 0.78 and 1.54 us, and every ratio from 18 to 24 ended with cal_fail and no lock. The
logic read every decision early for the whole first acquisition window, moved the integrator up by one and
a half kicks, restarted the ring, and did the same again until the fine code railed at 511.

## Cause

The transistor MMD (deck `mmd_tt` of the model bench) gives its first fb rise on the 16th DCO edge after
the hold is released, at every ratio code. The ring starts on a reference edge, so at N = 24 the first fb
comes 16 of 24 DCO periods later, about 1.3 ns ahead of the next reference edge, and fb stays high for
15 DCO periods. The detector then reads early for the 100 or more cycles that the phase needs to walk
back, and the acquisition gear takes a window of one-sided decisions for a frequency error. A restart puts
the phase back where it was, so the loop never gets out. At N = 16 the first fb lands within a DCO period
of the reference edge, and at N = 17 it is one DCO period early, which acquisition can still pull in.

## Fix

Not in the model. The first fb after a release has to meet the next reference edge at every ratio (a
restart count of N, or a release delayed by N - 16 DCO periods), or the acquisition gear has to tell a
phase offset after a restart from a frequency error (the fb cycle count does, since it shows no slip).
This belongs to nc_mmd or nc_seq and nc_filter. The model bench will show the cold start rows once one of
them is in.
