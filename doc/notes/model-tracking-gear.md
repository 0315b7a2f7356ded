# Tracking gear against the estimated DCO noise

GEAR_TRACK resets to a kick of 3 prop units and an integral shift of 4, one setting for every corner, and every
run of the model bench uses it. The register still takes other settings with a kick of 1 to 7 units, a shift
of 10 or less and kick << shift of 32 or more; any other write sets bad_write and changes nothing. The lock
detector's thresholds are RTL constants of nc_ctrl, chosen once by `make tune` from long noisy tracking runs of
the model (record doc/lock-thresholds.md): a lock window of 64 cycles with LOCK_DSUM 38, a 256-cycle decision
sum limit (DSUM_LIMIT) of 94 and a slew limit (SLEW_LIMIT) of 7 LSB.

## Results

The model bench measures the bandwidth from the jitter transfer of a 1 ps rms white reference phase stimulus to
fb's phase, pooled over eight runs of 40,000 cycles at N = 24 with the lock detector held open
(doc/notes/model-bandwidth-estimate.md), and counts false alarms on an independent 1 ms run with the
thresholds in place. All figures come from the model with its device noise, from hand runs of the model bench
on the parameters that the model bench fitted at each corner (runs `/work/runs/base_model_*`).

| Corner | Prop unit | DCO walk a cycle | Detector noise | Bandwidth (halves of the pool) | False alarms in 1 ms | Random jitter, estimate | Run |
|---|---|---|---|---|---|---|---|
| tt | 13.3 ppm | 0.66 ps | 0.22 ps | 5.05 MHz (5.37, 4.59) | 0 | 3.39 ps | `/work/runs/track/model2_tt` |
| ss | 26.3 ppm | 0.84 ps | 0.30 ps | 7.56 MHz (7.96, 7.12) | 0 | 2.37 ps | `/work/runs/track/model2_ss` |
| ff | 11.9 ppm | 0.50 ps | 1.0 ps (assumed) | 5.59 MHz (5.66, 5.52) | 0 | 2.24 ps | `/work/runs/track/model2_ff` |

A second pool at tt with seeds 602 to 609 read 5.24 MHz against the bench's 5.05 (run
`/work/runs/track/pool_tt_24_b`). At N = 16 the same pools read 4.87 MHz at tt (halves 4.53, 5.32), 7.54 at ss
(6.75, 8.47) and 5.48 at ff (5.35, 5.63) (runs `/work/runs/track/pool_tt_16`, `_ss_16`, `_ff_16`). The tuning
runs held lock with the thresholds open at N = 16 as at N = 24, and their windows are part of the thresholds'
fits. The model bench's runs took 207 to 210 CPU s a corner (bandwidth 111 to 116 s, the 1 ms run 83 to 87 s),
which with the block fits (286, 443 and 353 CPU s at tt, ss and ff in runs `/work/runs/base_model_*`) stays
inside 12 minutes.

## Choice of the setting

The slow corner's prop unit is twice the typical one, while its DCO walks only 1.27 times as far, so at one kick
the loop at ss runs about 1.6 times faster than at tt. With two 40,000-cycle runs a setting (hand runs
`/work/runs/track/scratch/s1`, 1 ps stimulus, N = 24) the fitted bandwidths were:

| Kick, shift | tt | ss | ff |
|---|---|---|---|
| 3, 5 | 4.5 MHz | 7.1 MHz | 4.4 MHz |
| 3, 4 | 5.0 | 8.2 | 5.9 |
| 4, 5 | 4.7 | 11.1 | 4.8 |
| 4, 4 | 6.5 | 11.5 | 6.9 |
| 5, 4 | 7.9 | 15.7 | 7.5 |

A kick of 4 or more takes ss over 10 MHz, so the kick is 3. The shift is 4 rather than 5 because the decision
sums in lock come mostly from the slow wander of the DCO's frequency, which only the integral path follows. In
two 150,000-cycle runs at tt without stimulus (`/work/runs/track/scratch/s3` and `/work/runs/track/tune2`), the
fitted 1% level of the 64-cycle decision sum was 40 at shift 4, 60 at shift 5 and 70 at shift 6, and the
256-cycle level for 0.1 false alarms in 1 ms was 83, 116 and 184. A weaker integral path also gives the loop
more damping, but the wander it leaves behind costs more.

A kick that adapts from decision statistics was considered and not built. The share of decisions that change
sign, the obvious statistic, was 0.11 at tt, 0.16 at ss and 0.21 at ff at kick 3, and ff reads highest only
because its detector noise (an assumed 1 ps) scrambles the decisions, so a kick adapted on it would weaken the
loop at ff for the wrong reason.

## Costs of the weak kick at tt

At tt the kick pulls the phase back by 0.16 ps a cycle against a walk of 0.66 ps, so the phase wanders 3.4 ps rms
and swings of ±25 ps happen in slew-limited excursions, which the integral path then overshoots. Such a swing
raised a 256-cycle decision sum past 80 in the 1 ms run of the model bench at tt (run `/work/runs/track/model_tt`,
with DSUM_LIMIT 80) and in one of its bandwidth runs, which is why the loss tests are set for a hundredth of the
allowed false-alarm rate. The random jitter at tt rose from 1.90 ps at kick 5, shift 4 (run
`/work/runs/base_model_tt`) to 3.39 ps, still under the specification's 5 ps, which is stated at ss. The lock
bound that this walk needs lets the overshoot of a 30 ps pull-in and a barely unfollowable ramp assert lock,
which doc/notes/rtl-lock-bound-walk.md describes. The phase wander also spoils the cold start and relock
figures at tt, whose settling window of ±10 ps it leaves too often (doc/notes/model-tracking-wander.md).
