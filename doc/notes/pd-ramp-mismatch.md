# Ramp pull-ups set the detector's mismatch

## What was seen

In the first ramp detector each ramp came from a single 2-fin PMOS, and a 4-fin pd_clk driver in nc_refbuf slowed the pd_clk fall to balance the two paths. A 20 mV threshold shift on one device at a time (one detector, flip point bisected to 0.08 ps) moved the flip point by:

| Device | Fins | tt shift (ps) | Sigma at tt (ps) |
|---|---|---|---|
| gn pull-up | 2 | -0.53 | 0.47 |
| gp pull-up | 2 | +0.30 | 0.26 |
| latch NMOS (N6) | 6 | +0.22 | 0.11 |
| input pair (N4) | 16 | +0.30 | 0.09 |
| fbb pull-down (N24) | 6 | +0.18 | 0.09 |

Stacking each pull-up as two 4-fin PMOS brought the pull-ups to 0.19 and 0.10 ps (gn) and 0.14 and 0.09 ps (gp) at tt. The pd bench then gave a mismatch part of -1.53 ps at tt, -2.15 ps at ss and -0.92 ps at ff, against a budget of 1.0 ps. At ss the same test gave 0.31 and 0.23 ps of sigma for the gn stack, 0.09 ps for the pd_clk pull-down and 0.16 and 0.10 ps for the gp stack.

## Cause

Each ramp lasts some 12 ps, and its timing goes with the current of small PMOS devices. The gn stack was worse because the slow pd_clk fall turned it on gradually, so a threshold shift became a time shift through the slope of pd_clk. That slope, and the spread of the 4-fin driver that set it, were part of the balance.

## Fix

Each pull-up is a stack of two 4-fin PMOS, which drives about as much as one 2-fin device with four times the gate area. pd_clk is driven by 8 fins again, and the extra fb stage is balanced by a 20-fin fbb pull-down instead. At ss the gn stack now costs 0.16 and 0.20 ps, the gp stack 0.19 and 0.14 ps, the fbb pull-down 0.09 ps and the pd_clk pull-down 0.01 ps of sigma.

The pd bench with this detector gives a mismatch part of -1.32 ps at tt, -2.17 ps at ss and -0.86 ps at ff, so the 1.0 ps budget is still missed at tt and ss while the offset stays within 3 ps. Seed 23 is the worst at both. Taken apart at ss, its shifts on the eight ramp devices alone move the flip point by -1.1 ps and those on the other StrongARM devices by -0.9 ps, while nc_refbuf, the SR latch and the flop move it by less than 0.1 ps.
