# Lock bound against the DCO's own walk

## What was seen

With the tracking gear at kick 3, shift 4 and the thresholds held open, 150,000-cycle runs of the model
(`make tune`, record doc/lock-thresholds.md, runs `/work/runs/track/tune2`) kept lock with 3.3 to 3.5 ps rms of
phase error at tt, yet 7 of 13,962 64-cycle windows at tt had every decision on one side, and 0.9% had a sum
beyond ±38. Of the 32-cycle windows, 5.3% at tt, 2.4% at ff and 0.7% at ss had all 32 decisions on one side,
in every run, so the fitted bound for one failed window in a hundred (36 at tt) lies beyond what 32 decisions
can reach.

The old thresholds tripped on this walk. In the same runs 6.2% of 64-cycle windows at tt exceed the old lock
bound of 24, and 1.2% of 256-cycle windows exceed the old DSUM_LIMIT of 48, about 12 false alarms in 1 ms. At
the old reset setting (kick 3, shift 5) the model bench's 20,000-cycle bandwidth run at tt restarted the ring 8
times (run `/work/runs/base_model_tt`).

With LOCK_DSUM at 38, three lock tests on the recurrence fail (tests/test_rtl_lockdet.py, now strict xfails). A
preset start 30 ps off in tracking asserts lock after 64 cycles with 19 ps of phase left (15 ps from −30 ps),
and a ramp of 1e-5 a cycle from acquisition asserts lock for 95 cycles before the 256-cycle sum raises loss of
lock. With the old bound of 24 the ±30 ps starts still failed at shift 4, since the window's sum came out near
zero. With DSUM_LIMIT at 94 a 0.8% step of the DCO in lock (tests/test_rtl_relock.py, also a strict xfail)
is caught by the slip count 133 cycles after the step, where the old limit of 48 fired the decision sum first.

## Cause

The white FM walks the phase by 0.66 ps a reference cycle at tt, while a kick of 3 prop units moves it back by
0.16 ps. An excursion of 10 ps takes some 60 cycles of equal decisions to undo, so runs of 30 to 60 equal
decisions are normal in lock. A ramp that the loop cannot follow looks the same over one window, and so does
the overshoot of a 30 ps pull-in: the integral path at shift 4 carries the phase through zero, and the window's
sum cancels. Over 256 cycles the difference shows, since the walk's sum stays bounded (largest 71 at tt) while a
ramp's grows with the window.

## Fix

The bound is set for the noise, not for the recurrence's low noise: LOCK_DSUM 38 of 64 fails about one window
in a hundred in lock at tt, so lock normally comes 64 cycles (0.256 µs) after tracking begins. The 64-cycle
window stays, because a 32-cycle window has no usable bound under this walk. A loop that asserts lock in
passing on a ramp is caught by the 256-cycle decision sum (DSUM_LIMIT 94) within about one loss window. The three
recurrence tests stay in as listed misses with their reasons. A lock test that could see the overshoot would
need more than one window's sum, for example the largest partial sum within the window, whose tail under the
walk has not been measured yet.

With the ratio-step gears and the shortened search merged in, the ramp of 1e-5 a cycle no longer qualifies lock
at all (first failure at cycle 1000, cal_fail at 2008, 0 locked cycles), so its test passes again and is no
longer a listed miss. The ±30 ps starts and the 0.8% step remain listed misses.
