# Fine code compressed at low codes

## What was seen

With one falling-edge helper the fine LSB at 6 GHz (tt, schematic) was 0.5e-4 near
code 0 and 1.0e-4 near code 511. With helpers on both edges but small, dense helper
devices (24-fin input, 32-fin source, 8-fin diode) it was 0.48e-4 near code 0 and
1.48e-4 near code 511.

## Cause

A helper current i on one edge of a node driven by a stage current I shortens that
edge by a factor 1/(1 + i/I), so the frequency gain per unit of helper current falls
as (1 + i/I)^-2. A 6% fine range on one edge needs i/I near 0.56, which gives a 2.4x
spread. The dense helper devices also left saturation at the high DAC currents.

## Fix

The helper is split over both edges of the node, which halves i/I per edge, and the
helper devices are larger and less dense (48-fin input, 51-fin source from a 12-fin
diode) so they stay in saturation up to the full DAC current. The LSB at band 53
(tt) is now 0.79e-4 over codes 0 to 32, 1.17e-4 over 256 to 288 and 1.57e-4 over
479 to 511. The remaining spread is the (1 + i/I)^-2 law itself, so the fine code
meets the 0.8e-4 to 1.8e-4 window only inside the re-banking window, not at its
rails.

The DAC that feeds these helpers was later rebuilt (dco-fine-monotonic.md). Its sum
is about twice as large, so the diode is now 22 fins for the same 51-fin helper
sources, and the helper currents at code 0 stay within a few percent of those above.
