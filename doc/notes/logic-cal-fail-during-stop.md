# cal_fail while a restart is pending

## What was seen

In the logic bench's cal_fail_out_of_range case (a DCO whose fastest band stays under 6.0 GHz, cold start at N = 24), cal_fail was set 2465 cycles after enable, but the ring went on running. It stopped and restarted every 11 cycles for the remaining 535 cycles of the run, with the fine code moving over 34 LSB, so the left_safe check failed.

## Cause

The second failure in a row raised cal_fail_event on the same edge on which nc_seq went from RUN to STOP for a ring restart. The sequencer saw the event one edge later, in STOP, and it only takes cal_fail_event in RUN, so the event was lost and the next release started acquisition again. The sticky cal_fail bit in the status register was set all the same.

## Fix

Not fixed here, because nc_seq lies outside the logic bench. The sequencer must enter its failed state on cal_fail_event from every state in which the loop runs or restarts. The rebuilt nc_seq with its band search still takes the event in RUN alone. Its search now ends this case by itself, with cal_fail set 141 cycles after enable and the ring stopped, so the case passes and no longer reaches the lost event.
