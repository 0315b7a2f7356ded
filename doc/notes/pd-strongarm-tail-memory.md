# StrongARM decision remembered the previous cycle

## What was seen

The NMOS StrongARM without a tail reset gave different decisions for the same skew depending on the cycle before (schematic, tt, fb edge 20 ps, hand deck `C_tt_20` of the first NMOS version). After a cycle with fb high through the precharge phase (skew +1 ns), skews 0.03, 0.1 and 0.3 ps past the flip point still read early. After a cycle with fb low through precharge (skew -1 ns) they read late. At 1 ps past the flip point both histories agreed.

## Cause

The tail node floats while the latch is reset and charges through the input pair to the higher gate voltage less a threshold. That is about 0.43 V when fb is high and 0.30 V when only vref conducts. From the higher start the pair turns on later, so the latch samples later. In the loop this would tie the offset to the duty cycle of fb and to where its falling edge lands against the reset.

## Fix

A 2-fin PMOS resets the tail to vdd together with the other internal nodes. The history run (`H_tt_20`) then gave the same decision at 8.5, 8.75 and 9.0 ps after a cycle of -1 ns, +1 ns, -3 ps or +20 ps. The flip point moved 1.2 ps later, which the loop absorbs as static phase offset.
