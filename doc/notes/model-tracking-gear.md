# Tracking gear against the estimated DCO noise

## What was seen

With the DCO noise of the impulse-sensitivity estimate at tt (135 fs of white period jitter at 6 GHz,
flicker FM 2.2e-10) and the detector's estimated 0.22 ps, the tracking gear at its reset setting (kick 3
prop units, integral shift 5) lost lock and restarted the ring 8 times in 20000 reference cycles of the
model bench's bandwidth run (hand run `bench_tt`). Kick 5 with shift 4 held lock with a bandwidth of
7.7 MHz, and kick 5 or 7 with shift 3 held it at 14 to 15 MHz.

## Cause

The white FM alone walks fb by sqrt(24) x 135 fs, about 0.66 ps, every reference cycle. A kick of 3 units
is 3 x 13.3 ppm of the period, 0.16 ps a cycle, so the phase runs away from the kick until the decision
sums trip loss of lock. The loop plan assumed detector noise of 0.7 to 1.5 ps and no DCO walk of this size.

## Fix

The model bench tries the tracking settings (3, 5), (5, 4), (5, 3) and (7, 3), keeps those that hold lock
through the bandwidth run, and takes the one whose bandwidth lies nearest 4.5 MHz. It writes that setting to
GEAR_TRACK before every other run at the corner and prints it. In the runs after the sequencer merged it
chose kick 5, shift 4 at tt (7.7 MHz) and kick 7, shift 3 at ss (4.5 MHz). At ss every setting held,
and the bandwidths read 8.7, 11.7, 14.5 and 4.5 MHz for (3, 5), (5, 4), (5, 3) and (7, 3). They do not rise
with the kick, so one 20000-cycle run gives the bandwidth only roughly: the white reference jitter of
0.3 ps is small against the DCO's own walk, and a bang-bang loop's gain moves with the phase error it
sees. A longer run or several seeds a setting would tighten it. The reset value in nc_regs and the lock and
loss-of-lock thresholds were set for the plan's noise and may want the same review.
