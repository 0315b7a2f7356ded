# Cold start from the MMD's restart phase

## What was seen

With the band search still a stub, the model bench at tt (hand run `bench_tt`, fitted blocks, device
noise on, each ratio started from the band that a count-based search would find) locked the cold starts at N = 16
and 17 in 0.78 and 1.54 us, and every ratio from 18 to 24 ended with cal_fail and no lock. The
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

The first fb after a release has to meet the next reference edge at every ratio, or the logic has to
expect it where it comes. The sequencer that replaced the stub does the latter: after a searched start
it runs the first two fb cycles at alignment moduli whose sum puts the third fb edge on the third
reference edge, from nc_ctrl's FIRST_EDGE and RESTART_DELAY. The model bench hands those two figures to
the logic from its own fit at the corner (FIRST_EDGE = 15.5, RESTART_DELAY from the release delay and the
measured fb delay), and with the sequencer merged the cold starts at N = 19 to 24 lock at tt.
