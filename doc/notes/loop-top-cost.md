# Where the whole top's CPU goes

The loop bench must stay under 40% of its 40-minute time-out on a machine twice as slow as ours, which is
about 480 CPU s here at every corner. At tt the bench took 962 CPU s (`sim_loop_tt`), of which the ten
whole-top cycles took 509 s at 12.5 CPU s per simulated ns. We looked for the cost in the transistor run's
own deck (tran_tt of that run), restarted from its hand-over state and run to 6 ns, one change at a time,
with `rusage all` at the end. The runs are in /work/runs/loopcmp/exp/cost and shared the machine with
other simulations, so their seconds compare only within the table.

| Deck | Accepted points | Rejected points | Newton iterations | Load time | Analysis |
|---|---|---|---|---|---|
| as in the bench (A) | 7523 | 3322 | 36,172 | 102 s | 115 s |
| detector's flop without its parasitic network (B) | 7519 | 3308 | 36,140 | 104 s | 134 s |

Device evaluation (the matrix load) takes about 88% of the analysis, and KLU's factor and solve about 6%.
The ring sets the time step: the DCO with its loads (the fine fit's deck) takes the same 1250 accepted
points per simulated ns as the whole top. Each point then costs in proportion to the transistors that are
evaluated, about 281 in the DCO deck (ring, banks, fine DAC, iref, tap buffers, div2, clock buffer, the
MMD's gate and first cell) and 519 in the whole top, and the CPU per ns follows at 6.8 against 12.5 s
(a ratio of 1.84; the DCO figure is the fine fit's whole run, operating point included) in the same run.
The MMD's other cells take most of the difference.

The kit flop in the detector brings 396 of the top's 759 nodes, but removing its parasitic network (the
kit's CDL netlist of the same cell, B) left the points, the iterations and the load time where they were.
Its resistors and capacitors are linear and cost little against the BSIM-CMG devices.

## Step control

We changed one option at a time on the same window and compared the DCO edges against A.

| Option | Iterations against A | DCO period against A |
|---|---|---|
| reltol 2e-4 | 0.79 | +15 fs |
| chgtol 3e-16 | 0.74 | +18 fs |
| chgtol 1e-15 | 0.55 | +74 fs |

A prop unit moves the DCO period by about 2.5 fs, and the step-control note shows that a looser control
errs by amounts that depend on the codes, so each of these would have to be carried through every fit
and checked against the reference control again. None gives the factor of three that the budget needs,
and none was taken.

## What it leaves

Fourteen whole-top cycles (56 ns) cost about 700 CPU s at tt on an idle machine by themselves, above the
480 s budget of the whole bench, and the fits (about 150 s) and the settling run (about 165 s) come on top.
The bench now prints its CPU by part and the whole top's cost against a DCO-alone deck (`dco_cost`, the fine
fit's deck continuing its ring for 2 ns after the transistor run). With 14 cycles it took, on a machine that
other simulations shared:

| Corner | Fits | Settling run | Hand-over | Transistor run | DCO-alone deck | Bench | Top, CPU s per ns | top_cost_ratio |
|---|---|---|---|---|---|---|---|---|
| tt | 176 | 203 | 54 | 975 | 22 | 1431 | 16.98 | 2.03 |
| ss | 162 | 251 | 159 | 827 | 22 | 1424 | 13.96 | 2.05 |
| ff | 246 | 227 | 92 | 1244 | 22 | 1833 | 21.89 | 2.75 |

(`signoff sim ... loop --corner C`; the hand run `tt2` of the same sources at tt read 17.05 and 6.56 CPU s per
ns, a ratio of 2.60.) The ratio moves with the machine's load, since the two decks run minutes apart, so it is
a guide and not a figure to hold a limit to. The hand-over run at ss and ff falls back from KLU to Sparse for
its operating point, which costs 60 to 100 s there. The budget is not met at any corner, and `make loop` takes
about 24 minutes of CPU at tt, not well inside its 30. Fewer evaluated transistors (a cheaper MMD) or a
shorter transistor run are the levers left, since the step control cannot give the factor of three.
