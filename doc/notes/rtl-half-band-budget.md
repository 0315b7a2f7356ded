# Half a band step misses the 150-cycle lock budget

## What was seen

From a fine code 62 LSB off (half a band step) with the register defaults, release to lock takes 148 to 212 cycles on the recurrence, against the 150 cycles that the cold-start budget gives acquisition and lock. The test stays in as an expected failure (tests/test_rtl_acquire.py).

## Cause

The budget has no room for the gear ladder. With a 32 LSB acquisition kick and a tracking kick of 1 prop unit, a ladder that falls by at most 4 a step needs three intermediate gears (256, 64, 16, 4 and 1 eighths of a LSB). A 62 LSB error needs two acquisition windows with a ring restart between them, which is 35 cycles, each intermediate gear needs at least one 16-cycle window, and lock needs 64 cycles in tracking. That is 147 cycles when every window settles at its first try, plus one cycle from the release, and any window that has to repeat adds 16.

| Part | Cycles |
|---|---|
| two acquisition windows and a restart | 35 |
| three intermediate gears, one window each | 48 |
| lock window in tracking | 64 |
| release to the first filter edge | 1 |
| total, every window at its first try | 148 |

## What would close it

Any of these would, and each changes the plan: an 8-cycle window for the intermediate gears (the correction already uses the mean of 8 decisions when the phase was still moving), or a cold-start budget that counts the ladder. A larger tracking kick would remove a gear (4 units), but it puts the tracking bandwidth over 10 MHz (see the note on the tracking kick). The case at 212 cycles (62.4 LSB, 1 ps of noise) needs four windows of the second gear, because the first half of each still pulls the phase in.
