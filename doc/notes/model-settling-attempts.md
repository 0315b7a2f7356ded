# Cold start and relock against the ±10 ps settling rule

The model bench counts a cold start or a ratio step as settled when lock is asserted (for a cold start) and the
output's timing error then stays within ±10 ps and the integrator within ±2 LSB for the rest of the run. With
the estimated DCO noise this rule measures the tracking gear's wander as much as the acquisition. All figures
below come from the model with device noise on, in hand runs of the model bench on the fitted parameters of runs
`base_model_tt`, `_ss` and `_ff`.

## Attempts

| Run | Logic | Tracking setting | cold_lock_us (tt, ss, ff) | relock_us (tt, ss, ff) |
|---|---|---|---|---|
| `base_model_*` | search before the changes, model glue mended | chosen per corner (5/4 at tt) | 3.73, 1.83, 1.92 | 1.60, 1.60, 1.60 (steps not settled) |
| `cold/model_final_*` | shorter search, start code with the fine law's bend | chosen per corner (7/3 at ss) | 1.57, 2.88, 1.54 | 1.60, 1.60, 1.60 |
| `relock/bench_*` | ratio steps with the 64 LSB ladder and escalation | 5/4 written at every corner | 2.00, 1.90, 1.92 | 0.26, 0.28, 0.52 |
| `m3_*` | both merged, thresholds of make tune | reset value 3/4 | 3.99, 3.95, 3.98 | 1.45, 1.09, 1.38 |
| `k4_*` | as `m3`, in a scratch copy with the reset kick at 4 | 4/4 | 3.99, 3.50, not run | 1.04, 0.35, not run |

In `m3` the lock flag rose 1.32 to 2.28 us after enable at every ratio and seed at tt, and 14 of the 16 ratio
steps at tt settled in 0.12 to 0.25 us. What fails is an excursion of the output past ±10 ps later in the run.
In `k4` the bandwidth at ss read 10.42 MHz (halves of the pool 11.04 and 9.70), over the specification's 10 MHz.

## Why no tracking setting meets all of it

At kick 3 the tracking gear leaves 3.4 ps rms of output jitter at tt (rj_rms_ps in `m3_tt`), so an excursion past
10 ps comes within a few microseconds. A larger kick cuts the wander (2.3 ps rms at kick 4, 1.9 ps at kick 5),
but the prop unit at ss is twice that at tt (2.63e-5 against 1.33e-5 of f in the fits), so the same kick puts
the ss bandwidth over 10 MHz, and at ss even kick 4 still leaves a cold start of 3.50 us. The learned fine gain
cannot scale the kick, because the fine LSB moves only 10% between those corners. The reset value stays at kick
3, shift 4, which holds the bandwidth at every corner.

The remaining levers are in the circuits: a quieter DCO (the reference's noise through vbp and vbn is the
largest source, design review F7) and a prop DAC whose unit tracks the fine LSB over corners, so that one kick
gives the same loop gain everywhere. cold_lock and relock stay on the open-items list with these figures.
