# Tracking kick over the corners

The tracking bandwidth is measured on the noisy recurrence with the RTL in the loop, from the loop's own response to the detector noise. The detector decides on the phase plus its noise, so in tracking the loop follows minus the low-passed noise, and H = −S(noise, phase)/S(noise, noise) is the closed-loop transfer. We take the bandwidth where |H| falls below 1/√2 (tracking_bandwidth_hz in tests/rtl/trace_figures.py, 256-cycle segments of 8000 to 12000 tracking cycles). The prop unit is 1.5e-5 of f in every run, and the transfer peaks at 1.3 to 1.5 around 4 MHz.

| Tracking kick, shift | LSB 0.8e-4, σ 0.7 ps | 0.8e-4, 1.5 ps | 1.8e-4, 0.7 ps | 1.8e-4, 1.5 ps | 1.2e-4, 1.0 ps |
|---|---|---|---|---|---|
| 3 units, 5 (register default) | 13.7 MHz | 6.4 | 14.5 | 8.4 | 9.8 |
| 2 units, 6 | 8.2 | 4.5 | 9.6 | 5.5 | 7.0 |
| 1 unit, 6 | 5.8 | 3.7 | 7.7 | 4.8 | 5.5 |

These come from hand runs of 12000 cycles (seed 5), and tests/test_rtl_tracking.py repeats the two extreme corners with 8000.

## What was seen

The register default of 3 units and a shift of 5 is over 10 MHz wherever the detector noise is 0.7 ps. The linearised formula of the plan, √(2/π)·β·f_ref/(2π·σ), gives 8.2 MHz for 3 units at 0.7 ps, because it leaves out the integral path, which here lifts the bandwidth by about 1.7.

## What would close it

One unit and a shift of 6 holds 3.7 to 7.7 MHz at every corner of the tuning plan, so one setting is enough. It is not the default yet, because the lock detector's gates were set for 3 units: with 1 or 2 units the worst 64-cycle decision sum at 1.5 ps reaches 28 and 16 against the lock bound of 24 with its margin of two, lock after a 30 ps start was taken with 10 to 12 ps of phase left (the test allows 5), and the slow ramp without slips was locked in its last two cycles (tests/test_rtl_lockdet.py). The kick, LOCK_DSUM and DSUM_LIMIT have to move together, with the thresholds taken from the noisy model for fewer than one false alarm in 1 ms.

On the loop model with its estimated DCO noise, which walks the phase far more than this recurrence, the reset
setting became 3 units and a shift of 4 with thresholds from the noisy model (doc/notes/model-tracking-gear.md).
