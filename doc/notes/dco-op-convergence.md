# DC operating point of the DCO bench

## What was seen

The first DCO bench failed its operating point (gmin and source stepping both
failed, then the transient op), although every cell on its own converged. With the
present fine load the operating point converges at tt and ss at any code, but at ff
it fails whenever some fine or proportional DAC units are off (fine 256, prop 8),
and converges with fine 0 and prop 0 (schematic, nc_dco with nc_iref).

## Cause

The first fine load had hundreds of series stacks whose internal nets are held only
by off or barely-on devices, and the ring nodes were left free at the start. In the
present DAC, a unit whose switch is off leaves the nets of its source stack held
only by subthreshold current, which at -40 C is too small for Newton to pin them.

## Fix

The bench sets the ring, reference and DAC bias nodes with .nodeset, computes the
operating point at fine 0 and prop 0 and loads the wanted codes 0.3 ns later, before
run rises. Any other deck that starts the DCO at ff from lock codes needs the same
start, or an operating point found first and pinned with .ic.
