# Cold start at the fast corner

## What was seen

On the DCO and MMD model with a fine LSB of 1.8e-4 of f (the top of the tuning plan's range), the cold start at N = 20 locked 505 cycles after enable (537 with the restart figures of the loop model, 15.5 DCO periods and 68 ps), over the 500 cycles of 2 µs. The search ended on time and started the loop within a LSB of the crossing, but the third intermediate gear ran up to five 16-cycle windows before it stepped down, where tt and ss need one.

## Cause

The ladder counts kicks in eighths of a fine LSB and takes one prop unit as an eighth. At 1.8e-4 a prop unit of 1.5e-5 is a twelfth, so the third gear's kick of 4 units holds 0.33 LSB, while the correction at the step down from the second gear is good to a quarter of its 2 LSB kick, 0.5 LSB. The windows stay one-sided until the integral gain (1/64 LSB a cycle) has taken up the rest.

## Fix

The faster search closed it. With every band trial from bit 5 on at a 4-cycle window and two stopped cycles a trial, the search loads the start codes about 95 cycles sooner, and the ff law now locks within 384 cycles at every ratio, as tt and ss do (tests/test_rtl_sequence.py, the laws bent as the fitted ones). The ladder itself is unchanged, so a third intermediate gear that repeats its window still costs 16 cycles a time at a fine LSB of 1.8e-4.
