# CPU of the oscillator bench at ff

## What was seen

The first window plan of the osc bench, with windows of a fixed length in
nanoseconds stretched by a factor for each corner and the drift run at band 191,
took 308 CPU s at tt and 478 CPU s at ff, over the 6 CPU minutes that a corner
may take.

## Cause

The deck costs about 270 time points a DCO cycle at every corner, so its cost goes
with the number of cycles, not with simulated time. At ff the 20 ns drift run alone
was 94 cycles at band 191 (4.7 GHz) and half the run's time points, and the fast
bands held more cycles than the measurement needed.

## Fix

Each window is now set in periods (settling and measured periods) from an
expected period at each corner, the drift run sits at band 224 with fine 256, which
is slower, and the prop unit is measured right after the drift run so that no extra
fine step is needed. At ff the bench reads the band step at both ends and at the
major carry (127 to 128) only. At tt and ss, which cost less, it also reads the
carries into bits 5 and 6.

This is not enough at ff. Three runs of one plan at ff took 329, 355 and 367 CPU s,
and a run with a little less settling took 380 CPU s (signoff sim, one corner at a
time, on a shared machine), so the spread comes from the load on the machine, not
from the plan. About half of each ff run is the 20 ns drift run, so the remaining
ways down are a slower drift code at ff or fewer windows there. Neither has been
tried yet, and the ff cost stays an open item. The final plan took 347 CPU s at tt
and 263 at ss in runs made at the same busy time (236 and 183 s for the plan
without the carry windows, earlier).
