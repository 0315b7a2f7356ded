# Lock pulse on the edge after a loss of lock

## What was seen

In a sweep of reacquisitions after frequency shifts, two of five seeds at +1.2% showed lock asserted again on the very edge after loss of lock, for one cycle, before the ring stopped.

## Cause

Loss of lock clears lock and requests the restart on one edge, but the filter leaves tracking and the sequencer lowers run only on the next one. When the 64-cycle lock window ended on that next edge, the qualification still saw run and tracking high, found the window good (the loss had come from the slip count, not from the window), and asserted lock again.

## Fix

Qualification is blocked while a restart or cal_fail is pending and on the edge where the watchdog expires. tests/test_rtl_relock.py keeps the seed that showed it and requires at least one whole lock window between a loss and the next lock.
