# Band steps at the carries after the plate hold

## What was seen

Once the off plates were tied to their nodes, the carries of the band code came out
wide at tt: 1.34% of f from band 31 to 32, against 0.68% from band 0 to 1 (osc
bench, tt, capacitors of 1.07 to 35.1 fF for bits 0 to 5). The period step at the
carry into bit 5 was 1.86 ps where the steps around it were about 1.1 ps, so bit 5
was about 0.7 of a band step too heavy for bits 0 to 4. With that error scaled by
the slower corners, the 1.5% limit of the tuning plan would not hold at ss.

## Cause

The old capacitor values were trimmed so that on minus off capacitance was binary
with floating plates. An off capacitor now adds only its plate's parasitic, and the
PMOS beside each small bit has a whole fin, so the low bits lost more of their
weight than the high ones.

## Fix

From the carry steps measured at bands 31/32, 63/64, 127/128 and 191/192 we trimmed
bits 5, 6 and 7 to 34.3, 68.7 and 137.2 fF and left bits 0 to 4 as they were. The
carry steps at tt are now 0.91, 0.80, 0.47 and 0.35% of f, within about a fifth of
a step of their neighbours. The trim was made at tt only, and the other corners are
read from their own osc runs.
