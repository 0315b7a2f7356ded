# Detector flip point followed the StrongARM's sampling delay

## What was seen

The first detector compared fb with a divider at half the supply. With fb driven through an nc_tapbuf and the reference through nc_refbuf, the flip point (fb rise minus pd_clk fall at nc_bbpd's pins) was +10.4 ps at tt, +12.9 ps at ss and +8.1 ps at ff (schematic, one detector, fb stepped in 1 ps steps and then bisected). The offset limit is 3 ps, so the systematic part alone failed it at every corner.

## Cause

The StrongARM decides some 10 ps after the pd_clk edge, through its clock inverter, the tail fall from vdd and the integration on xp and xn. Against a fixed threshold, fb is weighed at that instant and not at the clock edge. A matching delay on fb does not track it: two inverters slow down by 1.36 at ss and speed up by 0.76 at ff, while the sampling delay moved by 1.24 and 0.78, which leaves about 1.3 ps at ss.

## Fix

fb is now weighed against the clock edge itself. Inside nc_strongarm, inp (fb) passes two inverters and inn (pd_clk) one, so both gates of the input pair see rising ramps of one shape, and the sampling instant drops out. The ramps are slow enough to be mid-swing when the tail turns on. The one stage that inn lacks is balanced by a very fast fbb fall (a 20-fin pull-down). The flip point of a single nominal detector is +0.04, -0.09 and +0.06 ps at tt, ss and ff. A first balance with a slow pd_clk fall instead gave +0.28, +0.02 and +0.29 ps, but cost mismatch (see the note "Ramp pull-ups set the detector's mismatch").
