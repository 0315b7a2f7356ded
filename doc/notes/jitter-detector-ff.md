# Detector kicks at ff read the time step, not the charge

## What was seen

At ff the detector's estimate stopped on its own check: doubled kicks of 4 aC at the middle instant
departed 24.1% from twice the single kicks of 2 aC (run det_base_ff, the code before this change).
Against the reference run, the single kick on xp moved rp - rn by -1.574 mV and the doubled one by
-1.343 mV, so even the sign was wrong for a node whose kick makes rp - rn rise.

## Cause

The reference reading came from a run without the kick's current source. A source of no charge at
the same instant moved the reading by -1.809 mV of 40.2 mV on its own (run det_probe_ff), because
its pulse corners are breakpoints and the run then takes other time points through the
regeneration, where rp - rn grows exponentially. The kick's own effect is 0.23 to 2.5 mV, so the
change of time points was up to ten times larger than what was measured. Read against the run of
no charge, the same kicks were linear: -1, 0.5, 1, 2 and 4 times the charge gave gains within 1% of
each other on every node. The kick size itself is sound, since its effect on the reading equals
0.002 to 0.02 ps of fb delay, far inside the 0.3 ps offset from the flip point. At ss the regeneration is slower and the
error was smaller, so the check passed there with a biased figure (decision 0.190 ps).

The fb offset run had the same fault, since fb's edge at another delay has its own corners. Its
reading was 1.63 times the single offset's where 2 is linear.

## Fix

Every run of the decision now carries one source of 0 V whose PWL corners are those of a kick at
every instant and of fb's edge at every delay used, so the reference, the offset
runs and every kick run have the same breakpoints. With that the offset run reads 1.75 times the
single offset at ff (1.90 at ss). That is the decision bending over 0.3 ps, so the gain to fb's
timing is now the slope over fb +-0.05 ps around the reading's own delay, which is as small a
signal as the kicks give. At ff that slope is 124 mV/ps against 100 mV/ps over the next 0.3 ps.

The decision runs also start from one state. The supply ramp runs once up to 0.37 ns, 15 ps before
the reference's source edge, and every later run takes its node voltages there as .ic and starts
with the supply up. The whole detector estimate at ff now takes 39 CPU s, where the code before
had spent 79 s when it stopped ahead of its noise runs.

| Corner (run) | Doubled kicks off twice the single | Edges | Decision | Detector sigma | CPU |
|---|---|---|---|---|---|
| ff, before (det_base_ff) | 24.1%, stopped | | | none | 79 s to the stop |
| ff (det_C_ff) | 0.83% | 0.139 ps | 0.070 ps | 0.156 ps | 39 s |
| ss, before (jit_base_ss) | passed | 0.234 ps | 0.190 ps | 0.302 ps | |
| ss (det_C_ss) | 1.46% | 0.234 ps | 0.179 ps | 0.294 ps | 42 s |

Every figure is an estimate from simulated sensitivities and device noise.

The point of the reading is sound too. The pd fit's metastable window at ff is 0.059 ps (run bench_ff),
so fb 0.3 ps behind the flip point is read well outside it, while the kicks' 0.002 to 0.02 ps lie far
below the detector's own 0.156 ps of noise. With fb 0.15 ps behind the flip point, where twice the
offset reads 2.08 times the parting, the decision came out at 0.073 ps against 0.071 ps at 0.3 ps
with 8 instants (runs det_offset015_ff and det_points8_ff), so the ratio of the two gains does not
depend on the offset.

The check is still live. With the same method at ff, kicks of 20 aC (ten times the charge) departed
6.0% and gave a decision of 0.072 ps, within 3% of the 2 aC figure, and kicks of 100 aC drove the
latch out of its linear range, departed 18.8% and stopped the estimate (run det_nonlinear_ff, with
12 instants). The planted copy tests/faults/jitter_decision_kick_size.patch makes the same kicks of
100 aC with 8 instants and stops at ff on 18.3% (run jit_fault_kick_size_ff).

The runs of a decision still differ slightly in their own step control. Repeated kicks of -1, 1, 2
and 4 times the charge scatter by up to 4% of a kick's effect at ff (run det_probe2_ff), and a
reltol of 1e-4 did not narrow that (det_probe3_ff), so we keep 1e-3.
