# Combinational forms that Icarus and Verilator reject

## What was seen

Icarus 13 printed `sorry: constant selects in always_* processes are not fully supported` for the saturating clamps of the filter, which took part selects of a signed sum inside `always_comb`. Verilator flagged `ALWCOMBORDER` on the Gray-to-binary decode of the slip counter, a loop in which each bit reads the bit above it.

## Cause

Icarus makes such a process sensitive to the whole vector and says so on every compile. Verilator reads the descending loop as a variable used before it is driven in the same block.

## Fix

The clamps are continuous assignments with a conditional operator, and the decode is a function in which bit i is the XOR reduction of the Gray code shifted right by i. Both tools are now silent and `verilator --lint-only -Wall` passes with no waiver.
