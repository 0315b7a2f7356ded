# Proportional kicks that started the wrong way

## What was seen

The first transient check of the rebuilt DAC gave a prop unit of 10.5 ppm when the
count swung between 1 and 15 in 2 ns windows, against 14.6 ppm between 4 and 12 in
3 ns windows (tt, band 53, DCO alone). A transient of the fine load alone (fine 288,
ring node held at vdd/2, prop count stepped 15 to 1 to 15 to 8) showed why: after
each step the helper current first moved the wrong way, by up to 3.8 uA against a
final step of 1.9 uA, and took 1 to 2 ns to settle. Within one reference cycle the
kick delivered only 65 to 73% of its settled effect.

## Cause

A unit that switches moves its inner net by about 0.35 V, and that net couples into
vbl through the gate-drain capacitance of the unit's source. vbl was set by a 31-fin
diode carrying one fin of reference current (7 uA at tt), while 529 fins of DAC
source hang on it, so a small kick on vbl moved every source at once. The error
charge scales with the ratio of the DAC's gm to the diode's, not with the
capacitance on vbl, so a filter capacitor there does not help.

## Fix

Nbn and Nbd are four times larger (4 and 124 fins), which keeps the current a fin
and the LSB, and stiffens vbl four times for about 21 uA more at tt. The same
transient now delivers 89 to 97% of each kick within 4 ns with no wrong-way start.
The rest is the settling of vq and vg. A bias eight times the first would give 93
to 101%.
