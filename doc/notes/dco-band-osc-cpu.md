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
carries into bits 5 and 6. Without those carries it took 236 CPU s at tt, 183 at ss
and 329 to 355 at ff (signoff sim, one corner at a time, two runs at ff). The ff
figure leaves little margin on a busy machine.
