# Fine DAC that stepped backwards

## What was seen

The review of the first loop found that the fine code moved the frequency the wrong
way at every x15 to x16 and x31 to x32 code at ss, with bit weights of
1 : 2 : 4.06 : 7.35 : 12.5 and a unit of 24.6 times bit 0. In a loop recurrence that
crossing gave phase excursions of 46 to 58 ps and false losses of lock.

The load as it stood before this change had scaled switches on bits 3 and 4. The DAC
bench on it gives, at tt, a worst step of -0.50 of the mean step (codes 479 to 480,
two steps the wrong way), weights 1 : 2.06 : 4.43 : 8.86 : 17.7 and a unit of 34.9
times bit 0. At ss its worst step is +0.66 with the same unit, and at ff the sweep
finds no operating point.

## Cause

The units and the bits were not made of one kind of source. A unit was a stack of
four 4-fin devices at vbp behind a 1-fin switch. The bits ran from a second bias,
made from one fin at vbp through a 1:13 mirror chain, with stacks of four, two and
one device. Stacked 20 nm devices do not divide current by the stack height, a 1-fin
switch in series with a wider source drops a voltage that depends on the current,
and the two biases track each other only roughly. The unit therefore came out
anywhere from 24.6 to 34.9 times bit 0, depending on the corner and on where vg sat.

## Fix

Every integral source is now one device at one bias (vbl), with a switch of its own
fin count below it: 1, 2, 4, 8 and 16 fins for the bits and 32 fins for each unit.
The weights are then fin counts. The proportional units are single fins at the same
bias, whose sum reaches vg through a 9:1 mirror. The load went from 179 devices and
137 internal nets to 82 devices and 41 nets, and the DAC bench now reads worst steps
of 0.77, 0.70 and 0.79 at tt, ss and ff with a unit of 31.95 times bit 0 (see
dco-fine-dac.md for the full table).
