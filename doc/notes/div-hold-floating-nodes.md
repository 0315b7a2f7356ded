# Operating point of the lean MMD under hold

## What was seen

The first lean MMD, with hold high and the input standing high, had no DC operating point at ff (0.735 V, -40 C) without rshunt: gmin stepping and source stepping both failed. At ss it converged only through source stepping, and at tt through gmin stepping.

## Cause

Under hold a few stack nodes sit between two devices that are both off. In the clock gate, w lies between P(hold) and the P(in), P(enb) pair, all off while in stands high. In each modulus latch bit, the clocked devices are off and one of the two data devices is off for either value of d, so u or w floats. At -40 C these nodes have almost no conductance to anything.

A few more nodes are held high only through an nmos: e1 and e3 (stage 2 of both flops, while fi is low), x1 (the swallow stack, while p is high) and y3 in the fb latch. They are defined, but weakly.

## Fix

Each floating node has a hold tie: an nmos to vss on w in the gate, and in every latch bit a pmos to vdd on u and an nmos to vss on w, with a local holdb inverter (11 devices). Nothing opposes a tie, because the stack on its other side is off under hold.

With these ties the operating point converges without rshunt at tt and ss. At ff it still fails for some ratio codes and not for others, in a way that follows no node: in the bench with a StrongARM on fb, 8 of the 16 codes failed without rshunt and 1 of 16 (code 7) with rshunt=1e10. A nodeset of the hold state, abstol=1e-11 or vntol=1e-5 each moved which codes failed without removing the failures, and so did tying the weak nodes as well (13 more devices, which cost about 9% more CPU per simulated ns in back-to-back runs at tt, so they were left out). The final node voltages of a failed Newton run sit at the rails, so we take this as a convergence-test problem of the kit models at -40 C rather than an undefined node. Decks that start the MMD from its operating point at ff must check that it converged. The restart deck sets rshunt=1e10, because it sets its starting states with hold low.
