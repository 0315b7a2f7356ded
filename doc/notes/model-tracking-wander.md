# Cold start at tt spoiled by the tracking gear's wander

## What was seen

With GEAR_TRACK at its new reset value (kick 3, shift 4), the model bench's cold starts at tt (hand run
`/work/runs/track/model2_tt`) settled at N = 18, 21 and 24 in 1.80 to 1.99 µs, at N = 17 and 23 in 2.02 and
2.37 µs, at N = 16 in 2.50 µs and at N = 22 in 3.80 µs, and never at N = 19 and 20 within the 1000-cycle run.
The same runs with kick 5, shift 4 (run `/work/runs/base_model_tt`) settled in 1.60 to 1.99 µs except N = 16.
At ss and ff (runs `/work/runs/track/model2_ss`, `_ff`) N = 20 did not settle until the last cycles of the run,
and N = 17 and 21 at ff took 2.15 and 2.26 µs.

Two things happen. At N = 19 the loop never left the intermediate gear of 4 eighths of a LSB. Elsewhere lock
came 64 cycles after tracking began, but the phase left ±10 ps or the integrator left ±2 LSB of its final mean
afterwards, and the settling time is taken from the last such excursion.

## Cause

The ladder of nc_filter steps a kick down by four until the next step would pass the tracking kick, so a
tracking kick of 3 units puts a gear of 4 eighths of a LSB (4 prop units, no fine kick) after the 16-eighths
gear, where a kick of 5 went straight from 16 to tracking. That gear steps down only on a 16-cycle window with
no run of eight equal decisions in either half, and under the DCO walk at tt (0.66 ps a cycle against 0.21 ps
of kick) such windows are rare. The same gear, with the integral shift of 4 that it takes from the tracking gear, holds
the recurrence's start at ff, N = 16 for 144 cycles (tests/test_rtl_sequence.py, steps at ff, now a strict
xfail), while the ff cold starts of that test, which failed at shift 5, now lock in time.

In tracking, the same walk against a kick of 0.16 ps a cycle leaves 3.5 ps rms of phase error at tt. In the
tuning runs at tt (`/work/runs/track/tune2`) only 56% of 600-cycle stretches kept the phase within ±10 ps and
the integrator within ±2 LSB of its mean, against 79% at ss and 88% at ff. At tt a kick of 4 units raised the
share to 84% and a kick of 5 to 92% (runs `/work/runs/track/scratch/s4`, 100,000 cycles each, phase 2.43 and
1.98 ps rms), but either kick takes the bandwidth at ss over 10 MHz.

## Fix

None inside the tracking setting: a fixed kick that keeps ss under 10 MHz leaves tt with this wander. Three
things would help, in order of reach.

- A ladder that goes from the 16-eighths gear straight to a 3-unit tracking kick. With the rule at eight times
  the tracking kick instead of four, in a scratch copy (run `/work/runs/track/ladder/l8_tt`), the tt starts
  reached tracking 32 to 144 cycles sooner and N = 19 reached it, though the wander still spoiled N = 16 and 22.
- A kick that adapts toward the walk at each corner. The share of decisions that change sign is a candidate
  statistic (0.11 at tt, 0.16 at ss and 0.21 at ff at kick 3, and 0.14 and 0.17 at tt for kicks 4 and 5), once
  the detector noise at ff is estimated rather than assumed, since detector noise raises it too.
- A quieter DCO, whose walk comes mostly from the current reference's noise.
