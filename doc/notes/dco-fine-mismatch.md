# Fine DAC under mismatch

## What was seen

The rebuilt DAC is monotonic at tt, ss and ff, but not under mismatch. We ran the
DAC bench at tt on eight netlists of nc_fine_load in which every device carried a
threshold shift (delvtrand) drawn from 25 mV/sqrt(nfin) one sigma, seeds 1 to 8,
with nc_iref left nominal. These runs had the first, weaker vbl bias, which
sets every source alike and so does not bear on the ratios. The worst step ranged from -2.3 to -14.9 times the mean
step, and the unit came out between 12.7 and 84 times bit 0. The old load on seed 1
gave a worst step of -3.1 over codes 0 to 510, with 74 steps the wrong way, and its
sweep stopped short of code 511. Both loads are therefore far from monotonic on a
real die. These runs were made by hand and are not part of the bench.

## Cause

Bit 0 is one fin at about 0.22 uA, in weak inversion, where gm/Id is near 35 per
volt. A 25 mV shift on that fin moves its current by most of itself, so the binary
bits lose their 1 : 2 : 4 : 8 : 16 ratios, and a 32-fin unit still spreads by about
13%, or 4 LSB. A carry can only be trusted when a unit matches 32 times bit 0 to
better than one LSB, which at this current density would take several hundred fins
per unit.

## Fix

None yet. More current per fin lowers gm/Id only slowly, and the headroom at ss
(about 0.3 V between vdd and vg) leaves no room for source degeneration. The
choices we see are a DAC whose binary bits divide the next unit's own current, so
that a carry cannot step backwards whatever the unit's error, or a loop that
tolerates a few LSB of DNL at a carry. Either needs its own review.
