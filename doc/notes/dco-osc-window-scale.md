# Osc bench windows at the run's own period

## What was seen

The osc bench sizes each code window in periods of the ring, from a table of the expected periods at
band 0 and 255 for each corner. With the bias check mended, the bench stopped at the fast crossing of
the specification's ranges (ff process, 125 C, 0.665 V, run points/x5_osc_ff_hot) on its own window
check: "window 20.900 to 21.726 ns holds 1 periods, need 2". The ring ran at 348.4 ps at band 255 and
fine 256, where the ff table gives 266.5 ps.

## Cause

The table held the corners' own periods, and supply and temperature move the period as much as the
process does. Against the tables, the loop bench's band fits read the ring 34% slower at band 0 and 31%
slower at band 160 at the fast crossing, and 18% and 13% faster at the slow crossing (runs
points/x3_loop_ff_hot, points/x4_loop_ss_cold). A window sized for 3.1 periods then holds 2.3, and one
that starts 1.2 periods after a code change measures the step's settling instead.

## Fix

Before its main transient the bench now runs the ring for 3 ns at the drift codes from the start-up's
state (run osc_scale) and reads its period from 1 to 3 ns after the start. Every window is sized by the
table times that period's ratio to the table's, so the table keeps only the shape of the band curve. The
carries into bits 5 and 6, which were left out at the ff corner for CPU, are now left out where the
scaled period at band 0 is under 90 ps, which is the ff corner and not the fast crossing. The short run
costs about 10 CPU s. With it the bench met all four of its rows at the fast crossing, with the windows
scaled by 1.306 (run points/x6_osc_ff_hot, 172 CPU s).
