# Cost of the loop bench

The loop bench must fit 20 CPU minutes a corner. Before this change it took 1399 CPU s at tt (hand run
`base_tt`, machine shared with four other benches) and about 35 minutes at ff: 288 s of fits, 154 s of
settling run, a 20 ns hand-over run of 140 s, a 3.5 ns pre-run of 55 s and 48 ns of the whole top for
726 s. The whole top costs 14 to 22 CPU s per simulated ns (tt to ff), so ten reference cycles alone take
600 to 900 s, and everything else has to share the rest.

## What the bench does now

| Run | Deck, step control | Simulated | Gives |
|---|---|---|---|
| `fit_band` | DCO with its loads, reltol 5e-4 | 10.8 ns from a cold start | period of bands 0, 40, 80, 120, 160 at fine 256, fine slope at band 0 |
| `fit_mmd` | DCO and the whole MMD, reltol 5e-4 | 7.0 ns from a cold start | MMD counts, start-up latency, fb timing and edge, the period at the chosen codes |
| `fit_fine` | DCO with its loads, reltol 1e-4 | 8.2 ns, continuing `fit_mmd`'s ring | the DCO law about the chosen codes, with its drift |
| `fit_ref` | reference buffer and detector | 1.3 ns | the reference's delay to the detector and to ref_clk |
| `settle` | transistor detector, behavioural DCO and MMD | until lock has held 200 cycles | settled codes and phase |
| `snap` | DCO and the whole MMD, reltol 1e-4 | 3.0 ns, continuing `fit_fine`'s ring | period at the settled codes, the ring and the running MMD 0.5 ns before their first fb edge |
| `tran` | whole top, reltol 1e-4 | 56.6 ns | 14 reference cycles on transistors |
| `dco_cost` | DCO with its loads, reltol 1e-4 | 2.0 ns, continuing `fit_fine`'s ring | CPU per simulated ns for top_cost_ratio |

The band run only picks a band and a first fine code, and the MMD run gives edge timing and counts, so both
run at reltol=5e-4, about twice as cheap as the loop's own control. Their period error (+0.05 ps at tt)
never reaches the DCO law: the MMD run's own period moves the fine code onto 6.0 GHz before the fine run,
and the fine run, the hand-over run and the transistor run share one step control (see the note on step
control). The fine slope for the first guess comes from a second code at band 0, since a straight line
or a cubic between measured bands put the fine code 80 codes off at ss.

Each run that continues an earlier ring starts from that run's last node voltages, pinned as in the
transistor run, so only the first run pays for the reference's slow recovery after the ring starts (see the
note on the hand-over drift). The hand-over run releases the MMD at its start, and the transistor run
starts from its node voltages 0.5 ns before the first fb edge, with the MMD counting. The reference is
placed from the hand-over run's fb edge, so the pre-run and 2.7 ns of whole-top start-up are gone. At tt
the first fb edge came 0.04 ps off the hand-over run's, and the start phase was +0.03 ps against the
settled +0.10 ps. The bench stops if the first fb edge misses by more than 1 ps.

The 14 reference cycles are edges 0 to 14 of the reference. Cycles 0 to 7 run in tracking and give the
limit cycle, and from edge 8 the reference is 6 ps late and the logic runs in its first intermediate gear
(see the note on the comparison with the model). The run ends 0.15 ns after edge 14, once the logic has
answered it.

The whole top's CPU per simulated ns comes from ngspice's own report (`rusage time`) at a pause at 2 ns
and at the end, so the operating point and the start-up are left out.

## What did not work

| Tried | What happened |
|---|---|
| band run at reltol=1e-3 | stopped with "Timestep too small" on the change to band 120 at tt; 5e-4 runs |
| settling run with a 400 ps maximum step | d_cosim reported time reversals and the run stopped at 106 ns (tt) |
| settling run with KLU and rshunt=1e9 | over 40 times slower than Sparse on 300 ns at tt, stopped by hand |

KLU in the operating-point runs took the whole top's from 49 to 18 CPU s at tt, every node within 9 uV
of Sparse's. It diverged on the band run's cold start at ss and met a singular matrix on the hand-over
run's held MMD there, so only the runs that start from a running ring try it, and fall back to Sparse.

At ss the settling run's log once held "Cosim  1Error: time reversal ...": ngspice buffers its output but
not its messages, and a notice of d_cosim's had landed inside a line of output, where the check that
allows those notices could not read it. The loop decks now write output and messages to two files
(NAME.log and NAME.err), and the check reads the one after the other.

At ff the settling run stopped with "Timestep too small ... cause unrecorded" at 1.424 us, 20 ps after a
reference edge in lock (hand run `v4_ff`, and again in `signoff sim ... loop --corner ff`), where an earlier run
with a law 1% apart had run through. The detector's smallest steps at a decision near its flip point can meet a
breakpoint of d_cosim's (see the note on event timing). A rerun from a start 2 ps later ran through, but a bench
that goes on after a simulator stop hides a crash, so that rerun was taken out again. Four settling runs at ff
from the same fits (hand runs in `ffx`) gave:

| Settling run's step control | Result | CPU of the settling run |
|---|---|---|
| trap, reltol 1e-4, step limit 100 ps (as before) | stopped at 1.424 us | 151 s to the stop |
| trap, reltol 5e-5, step limit 100 ps | stopped at 1.150 us | 153 s to the stop |
| gear, reltol 1e-4, step limit 100 ps | lock after 162 cycles, held 200 | 227 s |
| trap, reltol 1e-4, step limit 20 ps | lock after 162 cycles, held 200 | 222 s |

The settling run now keeps trap and limits its step to 20 ps. The other decks keep 100 ps.

## A wrong loop fails

A copy of the bench whose transistor run sent the prop lines out with the kick's sign swapped (the logic
unchanged, hand run `fault/run_tt` at tt) failed with locked = 0: the decisions before the step stayed
early from cycle 1 on (0 1 1 1 1 1 1 1), the kick of the last decision read off the prop lines had the
wrong sign, and the fb period answered a prop unit with -51.9 fs against +60.6 fs from the fit.

## Results

Hand runs of `python -m nookclock.loopbench`, schematic netlists, on a machine shared with four other
benches. The phase errors are noiseless limit cycles.

| Corner | Bench CPU | Fits | Settling run | Hand-over and transistor run | Whole top, CPU s per ns | Limit cycle | Run |
|---|---|---|---|---|---|---|---|
| tt | 965 s | 152 | 149 | 664 | 15.01 | 1.203 ps | `v4_tt` |
| tt, sequencer with band search and re-banks | 886 s | 161 | 147 | 578 | 12.83 | 1.203 ps | `v5_tt` |
| ss | 869 s | 143 | 139 | 588 | 11.59 | 0.995 ps | `v4_ss` |
| ff, sequencer with band search and re-banks, settling run twice | 1231 s | 197 | 284 | 749 | 16.16 | 1.073 ps | `v5_ff` |
| ff, Sparse operating points | 1213 s | 212 | 166 | 835 | 18.25 | 1.070 ps | `v3_ff` |

Every run locked and passed the transistor run's checks: the MMD counted 24 in every cycle, the decisions
changed sign before the step, the step late drew an early decision and a kick of +3 units, the step early
a late decision and -3, and the fb period answered a prop unit with 48 to 64 fs against 52 to 92 fs from
the fit. Without its second settling run `v5_ff` would have taken about 1090 CPU s. The budget of 1200 s
a corner holds at tt and ss with room, and at ff only while the settling run runs once.
