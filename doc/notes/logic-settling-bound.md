# Settling bound after a ratio write

## What was seen

In the logic bench (run `logic0`) settling stayed set until 206 cycles after a single ratio write (20 to 21) and until 214 cycles after the first write of a burst, against the 200 cycles from the first write in which loss of lock may stay disarmed.

## Cause

nc_lockdet started settling and its 200-cycle count on the step pulse of nc_seq, and the sequencer takes 13 cycles after the write to predict the step before it moves the ratio and the band. The bound therefore ran from the step, 13 to 14 cycles late.

## Fix

nc_lockdet sees the ratio register and starts settling on the edge after a write changes it in lock, counting the write's own edge, so settling clears 200 cycles after the write at the latest. A write before lock still starts settling with its step, once lock has come. Between the write and the step the loop is still in tracking, and a lock window that ends there would qualify lock again and clear settling, after which the step would start a new 200-cycle count. A qualification is therefore ignored until the step has been taken. In the logic bench settling now clears 142 to 158 cycles after a single write, when the step has relocked, and 200 cycles after the first write of the burst (run `cold/logic_v8`). tests/test_rtl_sequence.py places the first write 2 and 6 cycles ahead of a lock window's end, which without that guard cleared settling early and set it again until 213 cycles after the write.
