# Loop decks' operating point at ss and -40 C

## What was seen

The loop bench stopped in its first fit at the slow crossing of the specification's ranges (ss process,
-40 C, 0.665 V). The operating point of the DCO deck (benches/loop/band.sp, MMD held) failed in every
step of ngspice's default sequence, dynamic and true gmin stepping and then source stepping, and ended
in "Transient op failed, timestep too small" after about 60 CPU s (run points/x1_loop_ss_cold). With the
source stepping that the power bench uses (itl1=50 gminsteps=0) it converged in 1.4 CPU s with the
reference at its clean-enable bias (vbp 252.68 mV). The next deck, with the whole MMD running, failed that
way too, and found its operating point only with rshunt=1e9; its transient then stopped 2.2 ns after the
MMD's release with a time step too small at rshunt=1e10 (run points/x3_loop_ss_cold).

## Cause

At -40 C on the slow process the held dynamic nodes of the MMD and the stopped ring leak least, so with
a shunt of 100 pS many nodes are nearly floating, and gmin stepping cannot bring them back. One nanosiemens
gives them a path that moves no bias current by more than about a nanoampere.

## Fix

The loop decks try a last solver after the ones they had: source stepping without gmin steps at
rshunt=1e9 (`SOURCE_OP_OPTIONS` in nookclock/deck.py). A deck whose operating point needed it runs its
transient at rshunt=1e9 as well. At the corners the first solver still finds every operating point, so
their runs do not change. With the fallback the loop bench ran through at ss and -40 C (run
points/x4_loop_ss_cold): locked = 1, a limit cycle of 1.318 ps peak to peak, 1379 CPU s, of which the
two operating points that failed first cost about 2 minutes.
