# Ratio steps and re-banks

A write of a new N while locked is predicted from the present codes and the two figures the search learned, the band step B (fine LSB a band code) and the fine gain K (fine LSB per unit of relative frequency). The word change is K·ln(N'/N), and the band jump is the one that brings the fine code nearest the middle of its window. The fine code takes the rest, rounded to the slow side for a step up. A ln table of N = 16 to 24 is built at elaboration, so no division by N is needed.

| Edge after the write | Action |
|---|---|
| 1 | present fine code and new ratio captured |
| 2 to 3 | word change K·(ln N' − ln N) |
| 4 to 12 | band jump, one quotient bit a cycle |
| 13 | fine code after the jump; the MMD gets N' and settling is set |
| 14 | band and fine move together on the edge where the MMD's cycle at N' begins |

The MMD latches the new modulus while it is open after the fb edge in that cycle, so the first cycle at N' starts with fb on the next edge, where the codes move. Lock stays asserted and loss of lock is disarmed for at most 200 cycles from the first write of a burst, as before. A write before lock waits for it, so acquisition finishes first.

## Gear after the jump

The filter enters the deepest intermediate gear whose kick is at least half the expected prediction error, because a gear pulls in about twice its kick inside the budget. The error is about 3 LSB plus 0.75 LSB a band code of jump (the learned B is good to one LSB), or 0.3 of a band step when bits 7 to 5 of the band code change, since those capacitors carry the bank's weight errors.

Both parts came from failures. With a fixed first intermediate gear, a step at ss from N = 16 to 17 crossed from band 98 to 89, a change of bit 5, whose weight error in the test law (0.35 of a step, 30 LSB) took 166 cycles to pull in with an 8 LSB kick. Sending every carry into acquisition then made a tt step (band 130 to 119) that the prediction had within 1 LSB take 102 cycles, because acquisition's windows swing the phase by 30 ps and correct on it. At ff, the band step of 18 LSB is learned to a LSB, so a jump of 15 codes was 8 LSB off, and a gear chosen from 3 LSB of expected error took 161 cycles.

## Re-banks

The fine code is kept inside a window with 1.3 learned band steps of headroom at each end, narrowed when a band step is too large for both to fit (B above 140 LSB). Leaving it moves the band one code and the integrator by B on the same edge, in any gear, and the filter then runs the second intermediate gear (acquisition carries on as it was). The frequency word of the lock detector uses the same learned B, so a re-bank leaves it in place. No re-bank is taken for 32 cycles after the loop starts or 64 after a step, and none before the search has measured a band step: after a preset start nc_ctrl's BAND_STEP can be half a band step off, so the fine code is left to run to its rail instead (which counts as a railed acquisition).

## Results on the DCO and MMD model

Every adjacent step up and back, from a cold start, detector noise 1 ps, relock counted from the write until the phase stays within ±10 ps and the integrator within ±2 LSB (tests/test_rtl_sequence.py):

| Law | Worst relock | Shortest DCO period over the step, of the shorter period |
|---|---|---|
| tt | 46 cycles (184 ns) | 0.998 |
| ss | 78 cycles (312 ns) | 0.995 |
| ff | 55 cycles (220 ns) | 0.991 |

A drift of 0.1% over 3000 cycles at N = 20 with band steps near 1% (law "wide") re-banked once with the integrator moving by the learned 128 LSB, and lock held with no loss of lock. After a preset start the figures are nc_ctrl's parameters BAND_STEP (64) and FINE_GAIN (8333), since nothing was learned.
