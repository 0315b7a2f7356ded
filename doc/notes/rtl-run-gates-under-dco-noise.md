# Run gates of the lock detector against the DCO's own noise

## What was seen

A revision of the logic made the tracking default one prop unit with an integral shift of 6, bounded lock by the
longest run of equal decisions (48) as well as the decision sum, fired loss of lock on a run of 48, and changed how the
intermediate gears correct after a one-sided window. On the phase recurrence with detector noise alone every RTL test
passed, the cold start at the fast law locked within 473 cycles and the tracking bandwidth sat at 3.7 to 7.8 MHz.
In the model bench at tt, with the DCO noise from the impulse-sensitivity estimate, no tracking setting held lock
through the 20000-cycle bandwidth run (2 to 8 ring restarts each), so neither the bandwidth nor the jitter could be
printed, and the logic bench's cold starts at N = 20 ended 18 ps off in phase with lock never asserted. The loop bench
at ss stopped twice in its settling run on a time step too small.

## Cause

The ring's flicker FM makes runs of 48 equal decisions in tracking far more often than detector noise alone, so the
run gates both kept lock low and fired loss of lock. The recurrence that the tests use has no DCO noise.

## Fix

The revision was taken out again, so the logic is the one the model and loop benches were run with. The run gates
and the one-unit default need the model's DCO noise in the RTL tests before they can come back (open items
logic-kick-over-corners and logic-cold-start-ff).
