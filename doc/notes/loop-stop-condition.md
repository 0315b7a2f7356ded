# Stopping the settling run on lock

## What was seen

The settling run stops itself once lock has held for 200 reference cycles: the logic raises done, and `stop when v(done) gt 0.5` in the deck's control block ends the transient. The first version of that line used `>`, which the control language reads as an output redirection, so the run stopped at the first reference edge and left a file named 0.5. With `gt` it stopped at the right cycle, but the bench still failed the run, because ngspice reports a met stop condition with "doAnalyses: Too many iterations without convergence" and "tran simulation interrupted".

## Cause

Both messages are how ngspice ends an analysis that a stop condition interrupts. The waveform up to the stop is complete (the raw file ends where done crosses 0.5).

## Fix

The deck uses `gt`. The run check in nookclock/spice.py drops those two messages when they follow "condition met: stop" and still fails on any other trouble, and a pytest runs a small deck that stops on a condition. A run that reaches its cycle limit without the stop is judged by the lock records, not by the log.
