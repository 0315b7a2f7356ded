# The loop model against the transistor run

The loop bench holds the model to the transistor run on the loop's own response, in two parts, and prints
the worse as step_error_pct. The model is the DCO law from the bench's fine fit, anchored on the period that
the hand-over run measured at the handed-over fine code, with a Python copy of the filter's law for the gear
in use (nookclock/loopcompare.py). It does not run the RTL, so a wrong kick in the logic shows as a gap.

| Part | Cycles of the transistor run | Transistor figure | Model figure | Error |
|---|---|---|---|---|
| prop | 0 to 7, tracking | fb period fitted against the prop units that the decisions call for (8 ± the tracking kick), after the law's share of the fine code is taken off | the law's prop unit times N | gap in % of the model's unit |
| fine | edges 8 to 14, first intermediate gear (8 LSB kick, prop at rest) | fb displacement from edge 8 against the reference period, with the reference 6 ps late from edge 8 | the same from the same codes, phase and filter state, deciding on its own phase against the settled phase | largest gap in % of the largest response of the model (its run with the step against its run without) |

The logic enters the intermediate gear on edge 8 of the transistor run, where the reference moves late. The
d_cosim wrapper sets the filter's gear, kick and tracking flag one femtosecond after that edge and writes the
integrator, the sigma-delta state, the kick and the integral shift to gear.txt, from which the model starts.
The filter restarts its window on every tracking edge, so no window ends in the six cycles that follow.

## Results at tt

Hand runs of `python -m nookclock.loopbench` at tt, schematic netlists. The planted copies apply the patches
of tests/faults to a copy of the sources.

| Run | Sources | Prop part | Fine part | step_error_pct | locked |
|---|---|---|---|---|---|
| `tt2` | this revision | 48.9 against 60.6 fs a unit, 19.3% | 1.1% | 19.3 | 1 |
| `fault_prop/run` | loop_prop_sign.patch | −54.3 against 60.6 fs a unit, 189.5% | 2.4% | 189.5 | 0 |
| `fault_fine/run` | loop_fine_sign.patch | 48.9 against 60.6 fs a unit, 19.3% | 140.6% | 140.6 | 1 |

In `tt2` the model made the transistors' decisions (1 1 1 0 0 0) from edge 8 on, and fb moved by +3.44,
+7.15, +11.30, +8.51 and +5.02 ps on transistors against +3.60, +7.30, +11.45, +8.42 and +4.95 ps in the
model, for a response of the loop of up to 15.2 ps.

In `fault_fine/run` the transistors' decisions stayed early from edge 8 on (1 1 1 1 1 1), fb moved by −3.45 to
−16.02 ps against the model's +3.60 to +11.45 ps, and the run passed every one of its own checks, so only the
comparison catches a wrong fine kick.

A patch that swapped a kick's sign from reset would act in the settling run as well, where the acquisition
gear's fine kick or the tracking gear's prop kick would drive the phase away before any transistor run, and the
bench would print no comparison (we did not run such a copy). The planted copies therefore swap the sign only
after the filter was loaded straight into tracking, as the transistor run starts it. The prop-swapped copy also fails the
transistor run's own checks (its decisions stayed early from cycle 1 on and every kick had the wrong sign).

## At the three corners

`signoff sim signoff/nookclock.toml loop --corner C` on this revision, schematic netlists.

| Corner | Prop part | Fine part | step_error_pct | Decisions from edge 8, transistors and model |
|---|---|---|---|---|
| tt | 48.9 against 60.6 fs a unit, 19.3% | 1.1% | 19.3 | 1 1 1 0 0 0, the same |
| ss | 59.4 against 91.7 fs a unit, 35.2% | 13.7% | 35.2 | 1 1 1 0 0 0, the same |
| ff | 50.3 against 52.4 fs a unit, 4.0% | 0.8% | 4.0 | 1 1 1 0 0 0, the same |

## The prop part misses at ss

The prop response on transistors falls short of the law's prop unit at every corner we ran, by 19.3% at tt
(`tt2`) and 35.2% at ss (`sim_loop_ss`, 59.4 against 91.7 fs a unit), so model_agreement is not met at ss. The
fine part stays within 13.7% at ss. Two things make the loop's prop unit smaller than the law's, both seen in
the DCO period of `tt2`'s waveform at tt:

- The law's prop unit is fitted on a step from 8 to 15 units after 1 ns of settling, 2.53 fs of DCO period a
  unit. The tracking gear toggles between 5 and 11 units, where a settled step of 6 units moved the period by
  about 14 fs, 2.35 fs a unit.
- After a step of prop alone (edges 1 and 7 of `tt2`) the period reached its settled value only about 1 ns
  after the lines changed, which takes roughly a sixth off the step's effect over a reference cycle. The
  model's DCO has no such lag.

We left the model as it is, since the model bench fits the same static law. The fix is a prop unit fitted on
the tracking kick (8 to 11 and 8 to 5) over whole reference cycles, in this bench's fine fit and in the model
bench, after which the model bench's figures must be taken again.

## The prop unit on whole cycles

The bench's fine fit now takes the prop unit from two windows of one reference cycle each, at 8 + 3 and
8 - 3 units (the tracking gear's reset kick), measured from the code change on, in place of a settled step to
15 units. Each window then holds the DCO's settling after the change, as a cycle of the loop does. On this
law the prop part came to 6.8% at tt (run `snap5_loop_tt`, 49.4 against 53.0 fs a unit) and 2.8% at ss
(`snap1_loop_ss`, 64.5 against 62.8 fs a unit), against 19.3 and 35.2% before, and the fine part to 1.2 and
4.0%.

The model bench still fits its DCO on settled windows at 15 and 1 units. Whole-cycle windows at the tracking
kick right after its cold start drowned in the start-up's drift: at tt the windows at 8, 11, 5 and 11 units
read 196.848, 196.932, 196.956 and 196.981 ps (run `snap2_model_tt`), a rise of about 40 fs a window against
a kick of about 7.5 fs, and the model with that fit lost lock in its re-bank and tracking runs. Its prop unit therefore stays the settled one, which is larger than
what the transistor loop answers over whole cycles, and the model's bandwidth rests on it.

