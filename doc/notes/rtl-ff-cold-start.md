# Cold start at the fast corner

## What was seen

On the DCO and MMD model with a fine LSB of 1.8e-4 of f (the top of the tuning plan's range), the cold start at N = 20 locked 505 cycles after enable (537 with the restart figures of the loop model, 15.5 DCO periods and 68 ps), over the 500 cycles of 2 µs. The search ended on time and started the loop within a LSB of the crossing, but the third intermediate gear ran up to seven 16-cycle windows before it stepped down, where tt and ss need one.

## Cause

The ladder counts kicks in eighths of a fine LSB and takes one prop unit as an eighth. At 1.8e-4 a prop unit of 1.5e-5 is a twelfth, so the third gear's kick of 4 units holds 0.33 LSB, while the step down from the second gear left the integrator 0.43 LSB off. The first window of the third gear was then one-sided, and its end moved the integrator by a whole kick (0.5 LSB) on top of the 16 gain steps (another 0.5 LSB at shift 5) that the one-sided decisions had already added. That is twice the error, so the next window was one-sided from the other side, and the gear swung from side to side until the integral path had worn the error down.

A second, smaller error came from the step-down correction itself. The window's mean decision stands for the frequency error only when the phase sits near zero. A first half that is still pulling the phase in (6 or 7 of 8 decisions alike) leans the mean towards the phase, and the correction then went the wrong way. On the recurrence this left the tracking gear 0.45 LSB off after a half-band acquisition.

## Fix

Two changes in nc_filter, both for the intermediate gears only (acquisition keeps its own rules):

- A one-sided window adds only the rest of a kick, the kick less the 16 gain steps that the window already applied, and nothing when the gain steps exceed the kick.
- The whole window joins the mean decision only when its first half had at most 6 of 8 decisions alike (|sum| ≤ 4). Otherwise the last 8 cycles are used, as for a first half that did not hold.

With the tracking default of one prop unit and shift 6 (see the note on the tracking kick), the third gear also runs at shift 6, 1/4 LSB a window.

## Results on the DCO and MMD model

Cold start at every ratio 16 to 24, detector noise 1 ps, laws of tests/cases/rtl_dco_laws.json, worst lock counted from enable (hand runs, the test's seed N and seeds 101, 202, 303 and 404 at every ratio):

| Law | Before | After |
|---|---|---|
| tt | 481 cycles | 465 cycles (1.86 µs) |
| ss | 457 cycles | 465 cycles (1.86 µs) |
| ff | 537 cycles (N = 20) | 473 cycles (1.89 µs) |

The before column is the sequencer with the tracking default of 3 units and shift 5. After the fix, 465 is N = 16 at every law, where the search ends last (the codes load 351 cycles after enable) and the third gear takes two windows. The 473 at ff are N = 17 and 20, where the first window of the third gear is one-sided and leaves the phase about 2.6 ps off, so the second window's first half does not hold and a third window is needed. The second gear's step-down correction is good to about a quarter of its 2 LSB kick, which at ff is more than the third gear's 0.33 LSB, so this case remains at ff.
