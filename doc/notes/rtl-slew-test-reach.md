# Integrator slew test cannot fire in the tracking gear

## What was seen

In 200,000 cycles of noisy tracking on the recurrence (tests/test_rtl_lockdet.py) the integrator never moved by even one LSB within a 256-cycle window. A fast 5% frequency shift did not move it either before the slip counter fired.

## Cause

The tracking gear's integral gain is 1/32 LSB a decision (GEAR_TRACK shift 5). Even 256 decisions of one sign move the integrator by only 8 LSB, so a slew limit of 16 LSB in 256 cycles can never be exceeded while tracking. The test only has reach in the intermediate gear (1/4 LSB a decision), where the detector is armed again 200 cycles after a ratio step.

## Fix

None in the logic yet. The test now watches the frequency word (fine code plus band times the band step) rather than the integrator, which does not change its reach in tracking. SLEW_LIMIT is a parameter of nc_ctrl, so it can be set below 256 times the tracking gain (for example 6 LSB at shift 5) once the loop model has set the tracking gain for each corner. Until then the decision-sum test and the slip counter are the ones that act in tracking.

The tracking shift is now 4, so 256 decisions of one sign move the integrator by 16 LSB, and `make tune` set
SLEW_LIMIT to 7 LSB from the model's tracking runs (doc/lock-thresholds.md). The test has reach in tracking
again, though a decision sum of 94 (DSUM_LIMIT) still comes first on a steady ramp, since 7 LSB need about 112
net decisions.
