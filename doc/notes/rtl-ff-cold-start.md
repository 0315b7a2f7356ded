# Cold start at the fast corner

## What was seen

On the DCO and MMD model with a fine LSB of 1.8e-4 of f (the top of the tuning plan's range), the cold start at N = 20 locked 505 cycles after enable (537 with the restart figures of the loop model, 15.5 DCO periods and 68 ps), over the 500 cycles of 2 µs. The search ended on time and started the loop within a LSB of the crossing, but the third intermediate gear ran up to five 16-cycle windows before it stepped down, where tt and ss need one.

## Cause

The ladder counts kicks in eighths of a fine LSB and takes one prop unit as an eighth. At 1.8e-4 a prop unit of 1.5e-5 is a twelfth, so the third gear's kick of 4 units holds 0.33 LSB, while the correction at the step down from the second gear is good to a quarter of its 2 LSB kick, 0.5 LSB. The windows stay one-sided until the integral gain (1/64 LSB a cycle) has taken up the rest.

## What would close it

A ladder that knows the prop unit in fine LSB (the fine gain is learned by the search, the prop unit is not), a correction at the step down that is better than a quarter of the kick, or a faster search. The test stays in as a strict expected failure (tests/test_rtl_sequence.py).
