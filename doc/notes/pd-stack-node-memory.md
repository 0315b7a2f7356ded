# First decision after power-up flips elsewhere

## What was seen

In the pd bench at tt, two detectors (the nominal one and seed 21) read late in the first measured cycle of a pass at +0.166 and +0.080 ps, and early in the next cycles at +0.202, +0.259 and +0.266 ps. Decisions from one detector did not split at one fb offset, so the bench stopped. The first cycle came straight from the supply ramp, with the reference and fb low all through it.

## Cause

The gp and gn pull-ups in nc_strongarm are stacks of two PMOS. Between decisions both devices of a stack are off, and their middle node (sp, sn) keeps the level it had when the stack turned off at the last falling edge. After a power-up with the inputs low, the stacks had never conducted, so the middle nodes started low, the first ramps were late by different amounts, and the first flip point sat 0.1 to 0.2 ps away from the steady one. In the loop the reference and fb clock every cycle, so only the first decision after power-up is affected.

## Fix

The bench now raises the reference and fb sources with the supply and lets them fall half a period before the first measured edge, so every measured cycle follows a falling edge exactly as in steady clocking. The detector is unchanged. Note that a bench which measures a single decision after power-up must do the same.
