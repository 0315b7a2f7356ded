# Ratio steps predicted 25 to 85 LSB off

## What was seen

In the model at tt with device noise (run relock/base_tt, the model bench's step cases on the parameters of base_model_tt), 13 of the 16 ratio steps settled 22 to 73 LSB from the fine code the sequencer set. Steps up were off one way and steps down the other, by about 5% of the word change. The same prediction worked out on the fitted DCO laws (run relock/emulate.log) was up to 58 LSB off at tt, 42 LSB at ss and 89 LSB at ff.

## Cause

The fine step grows by about 0.14% of itself a code, from 0.71e-4 near code 0 to 1.59e-4 near code 511 at tt. The search learns the fine gain over a span from its found code towards the middle, whose centre lay about 80 codes below the found code at tt, where the step is smaller. The learned gain came out up to 8% above the gain at code 256, and the word change of a ratio step (about 470 LSB) was up to 40 LSB too large. The band part was also taken as J·B, while the period grows linearly with the band code, so the band part is K·ln(1 + J·B/K) and the band step of the next band is B/(1 + J·B/K).

## Fix

The sequencer works in u, the fine code with the bend taken out (FINE_BEND), and refers the learned gain and band step to code 256. It takes the band part from the log law and moves B to the band it lands on. On the emulation this left 1 to 4 LSB on every step except those across a change of slope of the band table, and in the model bench at tt, seed 1, it left 0.1 to 12 LSB outside the carry at band 64 (run relock/v1_tt).
