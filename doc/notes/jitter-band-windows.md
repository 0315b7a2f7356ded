# Band search windows too short at ss

## What was seen

The first run of the jitter estimate at ss stopped in its band search with "mean_period: 2 edges,
need at least 3". The three bands around the expected one were measured in windows of 0.7 ns, of
which 0.4 ns were read after a settling time of 0.3 ns.

## Cause

At ss the bands near 6.0 GHz run at 153 to 182 ps, so 0.4 ns holds only two rising edges of clk_fb,
and the least-squares period needs three.

## Fix

The first window is 1.8 ns (1.0 ns of start-up) and the others 0.9 ns (0.3 ns of settling), which
holds at least three periods at every band the search reads at ss. The search costs about 12 CPU s
at ss at reltol=3e-4, its operating point included (run jit_G_ss).
