# No operating point for the divider at ff, -40 C

## What was seen

A single nc_div23 with hold low and the clock standing still had no DC operating point at ff (0.735 V, -40 C): gmin stepping, source stepping and the transient operating point all failed. The restart bench with three nc_mmd copies failed the same way at ff, while tt and ss converged.

## Cause

With the clock standing still, several nodes of the TSPC cells are held only by devices that are off. At -40 C these leak a few picoamperes, so the nodes have almost no conductance to anything and Newton has nothing to converge on.

## Fix

The restart deck sets rshunt=1e10, which puts 70 pA on every node. The operating point then converges at every corner, and 70 pA moves a held node by under 1 mV in 4 ns. Values of 1e12 and 1e11 were not enough for the whole MMD. Starting with uic instead was tried and dropped: without an operating point the cells start from inconsistent nodes, take a clock edge in the first picoseconds and lose the states that the deck sets with .ic.
