# Kit flip-flop has no operating point at the cold fast corner

## What was seen

The detector sweep at ff (0.735 V, -40 C) stopped before its transient. Gmin stepping and source stepping both failed, with ngspice blaming the internal clock node of DFFHQNx1_ASAP7_75t_L. On its own, with D high and CLK low, the flip-flop fails the same way at ff -40 C, at ss -40 C and at tt 25 C, while the same deck with CLK high converges.

## Cause

The kit cell carries its extracted parasitic network, and with the master latch transparent its feedback loops leave Newton without a clear solution. This is a convergence limit of the DC solver and not a fault of the circuit, since the transient runs cleanly once it has started.

## Fix

The detector decks skip the operating point. They start from zero with `uic` and ramp the supplies, which is a power-up, and the first reference edge comes well after the ramp (the note "Detector bench start-up: stalled ramps and a chattering flop" has the ramp and its step limits). Any deck that holds nc_bbpd and solves an operating point at a cold corner needs the same start.
