# No operating point under hold at ff, -40 C

## What was seen

The first lean MMD, with hold high and the input standing high, had no DC operating point at ff (0.735 V, -40 C) without rshunt: gmin stepping and source stepping both failed. At ss it converged only through source stepping, and at tt through gmin stepping.

## Cause

Under hold a few stack nodes sit between two devices that are both off. In the clock gate, w lies between P(hold) and the P(in), P(enb) pair, all off while in stands high. In each modulus latch bit, the clocked devices are off and one of the two data devices is off for either value of d, so u or w floats. At -40 C these nodes have almost no conductance to anything.

## Fix

Each of them has a hold tie: an nmos to vss on w in the gate, and in every latch bit a pmos to vdd on u and an nmos to vss on w, with a local holdb inverter (11 devices). Nothing opposes a tie, because the stack on its other side is off under hold. The MMD then has an operating point at tt, ss and ff with hold high, in standing high and no rshunt.

We also tried tying the nodes that an nmos holds only weakly high under hold (e1, e3 and x1 in every 2/3 cell, y3 in the fb latch). That took 13 more devices, was not needed for the operating point, and cost 20 to 30% more CPU per simulated ns in back-to-back runs at tt, so it was left out.
