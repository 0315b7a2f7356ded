# Acquisition caught in a two-window cycle

## What was seen

Acquisition from a fine code 24 LSB fast, with zero phase error and no noise, never locked in 500 cycles. The integrator alternated between 205 and 256 around the right code of 232, and the ring restarted every 19 cycles.

## Cause

The first version treated a window whose last 8 decisions agreed as one the kick could not hold, and moved the integrator by one and a half kicks. A 32 LSB kick that holds a 24 LSB error overshoots the phase by about 50 ps after a restart and then pulls it back at only 8 LSB a cycle, so 9 to 14 decisions in a row agree even though the error is held. Each such window sent the integrator 48 LSB past the right code, and the next window did the same from the other side.

## Fix

A window counts as not held only when its last 8 decisions agree and its decisions changed sign at most once. A held error still changes sign twice within 16 cycles, while an error beyond the kick crosses the phase once at most. A window whose last 8 decisions agree but which changed sign twice gets a plain correction of one kick, without a restart. Over 54 starts (errors of ±24, ±40 and ±62 LSB, three start phases, three noise levels) every case locked, within 145 to 282 cycles.
