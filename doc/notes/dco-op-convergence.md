# DC operating point of the DCO bench

## What was seen

The first DCO bench failed its operating point (gmin and source stepping both
failed, then the transient op), although every cell on its own converged.

## Cause

The first fine load had hundreds of series stacks whose internal nets are held only
by off or barely-on devices, and the ring nodes were left free at the start.

## Fix

The bench sets the ring nodes and the reference nodes with .nodeset. With the
present fine load (fixed helpers and DACs) the operating point converges with the
reference in place in a few seconds.
