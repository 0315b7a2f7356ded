# nc_div2 with its clock stopped

## What was seen

The ring stands still between band-search trials and while enable is low, with its tap at either level. The duty bench now runs a stopped-clock deck before its duty decks: two copies of the output path, one cycle apart, take 12 cycles at 6.3 GHz (the fastest ring, at ff), then their clock stands low for 2 us, runs 12 more cycles and stands high for 2 us. Every node of nc_div2 must end within 5% of the supply of a rail, each copy must keep its output over each hold, and the copies must stop in opposite states.

The TSPC nc_div2 failed this deck at both corners that matter (hand runs, schematic):

| Run | Clock low, 2 us | Clock high, 2 us |
|---|---|---|
| hold_old_ss_100p (ss, 125 C, 100 ps step limit) | oa and ob of both copies at 646 mV, q and qb at 588 mV, so the copy that stopped with q high lost its state | ba at 378 mV (287 mV from a rail), and both copies in one state |
| hold_old_ss (ss, bench's 300 ps step limit) | ngspice stopped with "timestep too small" 34 ns into the run, 32 ns into the low hold | not reached |
| hold_old_ff (ff, -40 C) | x2b 136 mV from a rail, oa at 675 mV | ab at 461 mV (274 mV from a rail), ba at 566 mV |

Through `signoff sim signoff/nookclock.toml duty`, the bench with the TSPC cell failed at ff on x2b, 136 mV from a rail after the low hold (ab 274 mV after the high hold), and stopped at ss when ngspice gave up on the low hold (runs duty_old_ff and duty_old_ss).

## Cause

In a TSPC flop nothing drives the stage-3 output (oa, ob) while the clock is low: its pull-up sits behind the precharged ba and its pull-down behind the clock. While the clock is high the evaluated node (ba, bb) and the stage-1 node (aa, ab) are held by one device that is off in one of the two states, and a stack node between two off devices floats in either phase. Leakage then sets these nodes. At 125 C they drift within tens of nanoseconds, and the output latch resolves from mid-rail. At -40 C they drift more slowly but still end hundreds of millivolts from a rail.

## Fix

nc_div2 is now a static master-slave toggle flop. Each latch is a pair of transmission gates (3 + 3 fins) that write a cross-coupled pair of 1-fin inverters, and both latches are differential (m and mb, s and sb), so at every clock edge one node of the pair rises and the other falls, as the two TSPC flops did. ckb is a third clock inverter after ck, and the tap still sees only the 3 + 2 fin input inverter. With the clock stopped one latch's gates are open and the other's cross-coupled pair holds its state. The cell has no stacked devices, so every node is an inverter output or is joined to one through an open gate. The output stage (cross-coupled ns and nsb, then q and qb) is unchanged. The cell has 42 devices, against 38.

| Corner | Clock low, worst node from a rail | Clock high | Duty error, worst of nominal and 32 seeds (limit 1.5%) | Before | Duty bench CPU |
|---|---|---|---|---|---|
| tt | 0.0 mV | 0.0 mV | 0.279% | 0.52% | 279 s, and 194 s in run duty_tt_final |
| ss | 0.3 mV | 0.3 mV | 0.420% | 0.75% | 192 s |
| ff | 0.0 mV | 0.0 mV | 0.251% | 0.39% | 271 s |

The figures come from `signoff sim signoff/nookclock.toml duty --corner C` on the schematic (runs duty_tt, duty_ss and duty_ff), and the hold figures from the same runs. At the crossings of the specification's ranges the duty error is 0.376% at ss and -40 C and 0.286% at ff, 125 C and 0.665 V, with every node within 0.4 mV of a rail (runs duty_ss_m40 and duty_ff_hot_low, `--at`). The "before" column is the README's figure for the TSPC cell. Both copies divide by 2 at 6.3 GHz between the holds at every corner, and the duty sections run at 4.0 and 6.0 GHz as before.

With 5 ns holds at ss, the TSPC cell and the new one both divide by 2 at 6.3, 8, 10, 12 and 14 GHz in the same deck (hand runs maxf_old_ss and maxf_new_ss), so the static latches give up no speed that the ring reaches. The tap still sees the same input inverter. The osc bench at ff (run osc_ff) covers 3.65 to 12.33 GHz with 848% overlap and a largest band step of 0.54%, against 3.65 to 12.33 GHz, 844% and 0.54% with the TSPC cell, and its supply ramp runs through. It took 272 CPU s.

The stopped-clock deck limits its step to 300 ps. With 1 ns the new cell stalled at ff on the first source edge after the low hold, and with 2 ps the deck would cost more than the duty decks. It adds about 20 CPU s.
