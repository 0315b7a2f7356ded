# Charge sharing from the swallow stack

## What was seen

With the feedback fixed, a chain of four cells at tt, 6 GHz, p = 0000 (schematic) counted 16 once and then went wrong. Cell 3 raised fo3 on the falling edge of its clock, six input periods after its previous rise instead of eight.

## Cause

The swallow condition q2 & mo & p was a three-high n stack on a1. With p low, the inner nodes of that stack keep whatever charge an earlier phase left on them. When q2 and mo rose during the high clock phase they connected that charge to a1, which was floating low, and lifted it to about 0.2 V, close to the threshold of the low-threshold devices. b1 then leaked down over 300 ps and q1 rose when the clock fell. The slower cells, whose clock stays high for hundreds of picoseconds, showed it first.

## Fix

The swallow request is now a static NAND3 with an inverter (sw), and stage 1 of q1 is a two-input NOR with nothing in series on the n side. Any TSPC stage 1 should follow the same rule: no series n stack whose inner nodes can float on a node that is held dynamically.
