# Detector bench start-up: stalled ramps and a chattering flop

## What was seen

The pd bench starts every deck from zero with uic, because the kit flop has no operating point. At ff a 100 ps supply ramp stopped with "timestep too small" (trouble reported at ref_in, singular-matrix warnings in the flop) at 30 ps into the run, and a 500 ps ramp stopped the same way at 132 ps and 344 ps for other detector sizes once the step limit was 100 ps. A power-up run whose end state started each pass through .ic avoided the ramp, but after the first reference edge the flop's inner stack nodes (n_m2_d and the nodes tied to it) drifted with steps of 1 to 6 ps through the quiet part of the cycle, about 25 Newton iterations a step, ten times the cost of a ramped start.

## Cause

At a few hundred millivolts of supply the flop's parasitic network is held only by devices that are barely on, and the solver fails on long steps there. The .ic start leaves the same stack nodes away from where steady clocking keeps them, and they then settle slowly through leakage.

## Fix

Each deck ramps the supply over 200 ps with a breakpoint every 10 ps and runs with `.option rshunt=1e9`, which moved the nominal flip point of the first ramp detector by less than its 0.08 ps bracket at tt and ff. The first measured reference edge comes 2.5 ns after the start. Decks of 33 detectors then stopped with "timestep too small" during a reference edge (at 9.4925 ns at tt, and at 5.4916 ns in an 11-detector deck at ff), while any smaller part of the same deck ran. At that time the fb sources of several detectors had corners less than a femtosecond apart (5.491566975 ns and 5.491566976 ns), which squeezed the step to nothing. Every PWL time is now written on a 10 fs grid, so two corners either coincide or lie 10 fs apart.
