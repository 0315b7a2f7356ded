# TSPC stage 1 fed from its own output

## What was seen

The first nc_div23 did not divide by two. In the single-cell bench at tt, 6 GHz (schematic, p low, modi high) fo rose at intervals of 1.26 and 1.74 input periods, with a glitch after every falling q1.

## Cause

Stage 1 of the q1 flop took q1 straight from its own stage 3. q1 falls through a single stage, about 10 ps after ck, before the clocked pull-up of stage 1 has turned off. a1 charged to about 0.3 V while ck was high, b1 then discharged slowly through the half-on evaluate device, and q1 rose again within the same clock phase.

## Fix

Every stage-1 input that comes from the cell's own output now takes fo, which is q1 after two inverters. The clock edge is over before the data moves, and the extra delay adds hold margin to the flops that sample q1.
