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
trim was made at tt, where the carry steps are now within about a fifth of a step
of their neighbours. The other corners keep part of the error, because the device
parasitics do not scale with the capacitors. These are the steps in % of f from the
osc bench (the carries into bits 5 and 6 are read at tt and ss only):

| Step | tt | ss | ff |
|---|---|---|---|
| band 0 to 1 | 0.69 | 0.75 | 0.54 |
| band 31 to 32 | 0.92 | 1.27 | 0.65 |
| band 63 to 64 | 0.82 | 1.01 | 0.64 |
| band 127 to 128 | 0.50 | 0.57 | 0.43 |
| band 254 to 255 | 0.27 | 0.28 | 0.25 |

The ff figures of the two middle carries come from an earlier window plan of the
same bench on the same bank. The widest step, 1.27% at ss, is inside the 1.5% of
the tuning plan. A trim of bits 0 to 4 against the ss carries would take more of
it, and has not been tried.
