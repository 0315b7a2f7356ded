# A pending step down taken across a slip

## What was seen

With the ratio-step gears and the settling bound from the first write together, tests/test_rtl_steps.py
(test_burst_of_ratio_writes_cannot_keep_loss_of_lock_disarmed) found the intermediate gear stepping down on cycle
597 with a slip in the 16 cycles before it. The burst of writes there runs the DCO 4% off, so the gear slips while
loss of lock is disarmed. Each part passed this test on its own.

## Cause

A settled window no longer steps down on its last edge. It waits up to 8 edges for the decisions to change sign,
so that the old kick brings the phase back near zero first. The window's own test excludes slips, but nothing
looked at slips during that wait, and a slip in those 8 edges was followed by a step down.

## Fix

nc_filter cancels a pending step down on a slip and lets the next window decide. The burst test passes, and the
planted fault tests/faults/filter_gear_sign.patch still applies and still fails the logic bench (30 failed checks
in run logic_fault, none without it in run logic4).
