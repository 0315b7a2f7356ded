# StrongARM with a PMOS input pair stalls on a late fb edge

## What was seen

The first nc_strongarm had a PMOS input pair clocked straight from pd_clk, with NMOS resets and an inverter on each output. In the tt sweep (schematic, hand deck `wave`), a decision 6.5 ps from the flip point never completed. The rising regenerative node stopped at 0.36 V, the other one sat at 0.05 V, and outp drifted down over 100 ps instead of switching.

## Cause

In a PMOS StrongARM the rising side is pulled up through its own input device. With inp = fb, an fb edge that arrives during regeneration turns that device off and removes the only pull-up path. The cross-coupled NMOS on that side is held off by the low node, so the node floats at mid-rail until leakage decides.

## Fix

The input pair is NMOS. A rising fb only strengthens its device, and the high side is held by the cross-coupled PMOS straight from vdd. A small inverter inside nc_strongarm turns pd_clk (the inverted reference) into the tail clock, so the cell still samples on the falling pd_clk edge.
