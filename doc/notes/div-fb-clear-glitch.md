# fb cleared early when cell 3 swallows

## What was seen

The first fb latch of the lean MMD was cleared by mo4 & !mo3 & !fo2. In the cycle model of the chain (every N from 16 to 31, from the hold state), fb stayed high N-5 input cycles at most ratios but only 3 to 6 cycles at N = 20 to 23 and 28 to 31.

## Cause

When cell 3 swallows (p2 high), fo3 rises one fo2 period late, so cell 4 clears mo4 five input cycles after fb rises instead of one. mo3 has already fallen by then, so the clear term was true from 2 to 5 cycles after fb and cut the pulse short.

## Fix

The clear term is now fo4 & !fo3 & !fo2. fo4 is high for exactly eight input cycles ending N-7 cycles after the fb rise, and fo3 is low in the second half of them, so fb falls N-9 input cycles after it rises at every N (44% of the cycle at N = 16, 62% at N = 24). Cells 3 and 4 change state only in the cascade that follows a rising fo2, so a term that includes !fo2 cannot glitch. A search over every product of up to three cell 3 and cell 4 states, in the same model, found no term closer to 50% over 16 to 31.
