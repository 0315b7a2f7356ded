# Tracking kick over the corners

The tracking bandwidth is measured on the noisy recurrence with the RTL in the loop, from the loop's own response to the detector noise. The detector decides on the phase plus its noise, so in tracking the loop follows minus the low-passed noise, and H = −S(noise, phase)/S(noise, noise) is the closed-loop transfer. We take the bandwidth where |H| falls below 1/√2 (tracking_bandwidth_hz in tests/rtl/trace_figures.py, 256-cycle segments of 8000 to 12000 tracking cycles). The prop unit is 1.5e-5 of f in every run, and the transfer peaks at 1.3 to 1.5 around 4 MHz.

| Tracking kick, shift | LSB 0.8e-4, σ 0.7 ps | 0.8e-4, 1.5 ps | 1.8e-4, 0.7 ps | 1.8e-4, 1.5 ps | 1.2e-4, 1.0 ps |
|---|---|---|---|---|---|
| 1 unit, 6 (register default) | 5.7 MHz | 3.7 | 7.8 | 4.8 | 5.5 |
| 2 units, 6 | 8.2 | 4.5 | 9.6 | 5.5 | 7.0 |
| 3 units, 5 (the former default) | 13.7 | 6.4 | 14.5 | 8.4 | 9.8 |

These come from hand runs of 12000 cycles (seed 5), and tests/test_rtl_tracking.py repeats the two extreme corners with 8000. The first row was run again with the present lock detector. The linearised formula of the plan, √(2/π)·β·f_ref/(2π·σ), gives 8.2 MHz for 3 units at 0.7 ps, because it leaves out the integral path, which here lifts the bandwidth by about 1.7.

One unit and a shift of 6 hold 3.7 to 7.8 MHz over the tuning plan (fine LSB 0.8 to 1.8e-4, detector noise 0.7 to 1.5 ps), so a single default is enough. Two units put the fast corner within 0.4 MHz of the 10 MHz limit, and 3 units exceed it wherever the detector noise is 0.7 ps.

## Lock detector gates for a one-unit kick

The lock detector's gates were first set for 3 units and failed with one. In tracking the 64-cycle decision sum times the kick is the phase that the proportional path moved. With one unit the noise alone gives sums up to 28 at 1.5 ps, more than the old bound of 24, and a loop released 30 ps off in tracking swung slowly through zero phase (about 250 cycles a period), so a window centred on a zero crossing ended with a small sum and lock was asserted with 10 to 12 ps left. The gates are now:

| Gate | Bound | Noise at one unit, 1.5 ps, 100,000 cycles |
|---|---|---|
| 64-cycle decision sum times the kick (lock) | 72 prop units (LOCK_DSUM), 24 decisions at 3 units | 28 |
| longest run of equal decisions (lock) | 48 cycles (LOCK_RUN) | 23 |
| 256-cycle decision sum (loss of lock) | 48 decisions at shift 5, scaled by the tracking shift (96 at shift 6) | 32 |
| run of equal decisions (loss of lock) | 48 cycles (LOSS_RUN) | 23 |

The run bound is the phase test: lock needs the decision to turn at least every 48 cycles, so the phase came within the detector noise of zero that often. In the tracking gear before lock, a run of 48 also sends the filter back to the last intermediate gear (4 units), which pulls a large phase error in quickly and then steps down again. From 30 ps the loop now locks after 193 and 306 cycles with the phase within 0.1 ps, where it locked at 640 cycles with the one-unit kick alone.

The loss-of-lock decision sum measures how far the integrator moved in the window, so its bound follows the tracking gain. A fixed 48 at shift 6 fired on a slow drift of 3.2e-7 of f a cycle (the re-bank test), which needs about a quarter of its decisions to one side. The loss run covers the frequency steps that the doubled sum would now catch late. A step of 0.8% makes the decisions alternate in blocks of about 62 cycles as the phase wraps, under any 256-cycle sum limit, and the run of 48 fires 50 cycles after the step, before the first slip.
