# Ramp pull-ups set the detector's mismatch

## What was seen

In the first ramp detector each ramp came from a 2-fin PMOS. The first 32-seed pass at tt spread the flip points from about -1.5 to beyond +0.8 ps around the nominal. A 20 mV threshold shift on one device at a time (tt, one detector) moved the flip point by:

| Device | Fins | Shift for 20 mV (ps) | Sigma (ps) |
|---|---|---|---|
| gn pull-up (N27) | 2 | -0.53 | 0.47 |
| gp pull-up (N25) | 2 | +0.30 | 0.26 |
| latch NMOS (N6) | 6 | +0.22 | 0.11 |
| input pair (N4) | 16 | +0.30 | 0.09 |
| fbb pull-down (N24) | 6 | +0.18 | 0.09 |

Together with the other half of each pair this came to 0.59 ps sigma, about 1.25 ps for the worst of 32 seeds against a budget of 1.0 ps.

## Cause

Each ramp lasts some 12 ps, and its timing goes with the current of a single small PMOS. The gn pull-up is the more sensitive of the two, because the slow pd_clk fall turns it on gradually.

## Fix

Each pull-up is a stack of two 4-fin PMOS. The stack drives about as much as one 2-fin device with four times the gate area, so the spread halves. The same test gave -0.31 and -0.16 ps for the two devices of the gn stack and +0.22 and +0.15 ps for the gp stack, and the estimate fell to 0.36 ps sigma.
