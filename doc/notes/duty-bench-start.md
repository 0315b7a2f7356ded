# Duty bench start: no operating point for the divider

## What was seen

The first duty deck (tap buffer, nc_div2 and nc_clkbuf for the nominal copy and three seeds, KLU) had no operating point at tt with the clock source low: gmin and source stepping failed, and the transient operating point stopped with "timestep too small" and NaN on every node of the copies. With the clock high it converged on the default solver, but found q and qb both at 0.625 V and oa next to ob, a state that clocking never reaches. Under KLU the same deck met singular matrices (xdiv22.x3b, then the internal nodes of single devices) in gmin stepping, also with `.option rshunt=1e10`.

## Cause

With ck low, oa and ob of the TSPC flops are held by nothing (the stage-3 pull-up is off behind the precharged ba, and the clocked pull-down is off), and the stack nodes x3a and x3b float with ck high. The DC solution is left to leakage, so it is ill conditioned. In the top the ring stops with clk_out high, and the whole-top decks get past it with rshunt and the default solver.

## Fix

The duty decks power up from zero with uic: the supply ramps over 200 ps, the clock source rises with it and stays high as a stopped ring would, then falls half a period before the first rising edge at 0.45 ns. The first tile period of each frequency is left out of the duty. At tt the nominal duty from this start (50.050% at 2.0 GHz, 50.073% at 3.0 GHz) agrees within 0.005 points with a run of the DCO itself driving nc_div2 and nc_clkbuf (bands 120 and 57, 50.045% and 50.069%), and the periods after the first agree with each other within 0.001 points.

## Divider phase at power-up

With nine DCO cycles at each frequency the bench stopped under signoff at tt, ss and ff with three rising tile clock edges in the 2.0 GHz section, where four are needed. The divider powers up in either phase, so its first rise comes one or two DCO edges into a section, and in the phase met there the fourth rise fell outside nine cycles. Ten cycles leave four rises after the first tile period in both phases, provided the delay from the source edge to the tile clock stays under half a tile period (167 ps at 3.0 GHz). The delay is 92 ps at ss.
