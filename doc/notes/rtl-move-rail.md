# A failed ratio step dropped lock without loss of lock

## What was seen

With the move ladder in place, a burst of ratio writes with a 2% error from the first write on (tests/test_rtl_steps.py) dropped lock 67 cycles after the first write, inside the 200 disarmed cycles, and raised no loss-of-lock event. A write with a 5% supply step on it (tests/rtl/bench_regs.py) never raised loss of lock either.

## Cause

Each one-sided window of the 64 LSB gear moved the integrator by 96 LSB, so it reached its rail within three windows. The filter reported that as a railed acquisition. The lock detector counts a railed acquisition as a failure, which reacquires with the ring restarted and leaves the loss-of-lock flag low.

## Fix

Only the acquisition ladder reports a rail. A move that rails has failed, and loss of lock takes it from there once the disarmed time has run out, as the plan has it. The 5% case then fired loss of lock 229 cycles after the write. With the 2% burst the 64 LSB gear kept the phase from slipping through the disarmed time, so that test now uses a 4% error to reach its slip check.
