# Band search

The cold start finds the band and fine code for the ratio from trials of the stopped ring. Each trial sets its codes and releases the ring and the MMD on one reference edge, stops them after its window, and reads the fb cycle count (the Gray counter of nc_slip through its synchroniser) two edges after the reading edge. That edge also sets the next trial's codes and releases it. The detector's level sample is not used, because it aliases once the trial is a few percent off.

| Phase | Trials | Window (reference cycles) | Result |
|---|---|---|---|
| band bits 7 to 0, fine at 256 | 8 | 2, 2, 4, 4, 4, 4, 4, 4 | last band that read fast |
| one band slower, then the check | 2 | 4, 4 | band b, fast at 256 with b + 1 slow |
| fine bits 8 to 0 at band b | 9 | 4 | fine crossing F1 |
| fine offset at band b ± 1 | 8 | 4 | band step B in fine LSB |
| fine offset at b, threshold moved 1.1 to 1.9% | 8 | 4 to 7 | fine gain K (fine LSB per unit of f) |

A trial costs its window plus two stopped cycles, which the synchroniser needs, so the search loads the start codes 230 to 254 cycles after enable, 16 warm-up cycles included. The loop then starts in the second intermediate gear, and lock follows about 100 cycles later.

Every trial from band bit 5 on reads against the fine trials' threshold, so the band that the search ends on, its check and the fine crossing agree to a band code. The trials are counted, so a short window does not alias. It only weighs the DCO's timing noise more: at W = 4 the noise reads as about 0.7 LSB, far below a band step. With windows of 8 and 16 cycles for the last band bits and the checks, and a release cycle of its own after each trial, the search took 319 to 351 cycles.

## Reading a trial without the first-edge offset

The MMD's first fb edge after a release comes on the 16th DCO edge (FIRST_EDGE), not one reference cycle later, and the ring starts RESTART_DELAY after the releasing edge. Reading "W fb edges by the W-th reference edge, less the latency" from a count of whole edges cannot work: the count can only be compared at reference edges, so the comparison threshold moves by the fractional part of 16/N over W. At N = 24 that is a third of a cycle, 2% of f at W = 16, several band steps. A search that subtracted one whole reference cycle made exactly this error and cold starts at N = 20 and 24 failed.

We remove it with the MMD's own modulus. During a trial the MMD runs at a trial modulus M, and the trial reads fast when fb edge m (counted from 0) has come by reference edge W. At exactly N times the reference, FIRST_EDGE + m·M = N·W DCO periods puts that edge on the reading edge, so the threshold sits at the target frequency whatever N. With the defaults every ratio has such a plan for W = 2 and 4. Some examples:

| N | W | m | M | Threshold against N times the reference |
|---|---|---|---|---|
| 16 | 4 | 2 | 24 | −0.36% |
| 20 | 4 | 4 | 16 | −0.20% |
| 24 | 2 | 2 | 16 | −0.19% |
| 24 | 4 | 4 | 20 | −0.09% |

No plan exists for W = 1 at N above 16 (the first edge alone comes before the first reference edge), so bit 7 uses W = 2. The plans are constant tables of nc_seq, built at elaboration from FIRST_EDGE and RESTART_DELAY: for each window the plan whose threshold lies nearest N times the reference, and for the gain the shortest window whose threshold lies 1.1 to 1.9% above or below that of the fine trials. The gain plans used to be picked by their own offset alone. With a first edge of 14.5 periods the fine trials at N = 16 then read 1.35% fast, the shifted plan was the same plan, and the gain fell back to FINE_GAIN.

FIRST_EDGE counts DCO periods from the ring's start to the first fb edge and may hold a fraction: 15.5 by default, since the ring's first rising edge comes half a period after its start and the MMD's first fb rise comes on its 16th. The plans round it and the thresholds keep the fraction. RESTART_DELAY is 70/4096 of a cycle (68 ps), the ring's start and the fb path. Both are nc_ctrl parameters, and nookclock.recurrence holds the same figures (MMD_FIRST_EDGE, RESTART_DELAY_PS) for the model of the tests, with a test that holds them equal.

The trials are exact only if the logic and the DCO agree on both figures. One DCO period of disagreement reads every fine trial 1/(4N) of f slow, 87 LSB at N = 24 and tt, and the cold start does not lock (tests/test_rtl_sequence.py). A picosecond of restart delay moves the start code by half a LSB at tt, and the second intermediate gear, where the loop starts, holds about 2 LSB, so the delay has to be known to a few picoseconds at each corner.

## The start code

The fine crossing F1 lies where the DCO runs at the fine trials' threshold, up to 0.36% of f (45 LSB at the smallest LSB) from N times the reference, so the start code is F1 moved by that offset times the gain. The gain is learned over the shifted trials, 1.1 to 1.9% of f from F1, and the fine step there differs from the step over the offset: in the loop model's fitted laws the period's step grows by 1.5e-3 of itself a code at tt, ss and ff alike. Taken as it was learned, the gain left the start code 2 to 4 LSB fast at N = 16 and 17 (the largest offsets) on the fitted laws, and the second intermediate gear repeated its window until it had pulled that in.

The logic therefore moves the gain to the middle of the offset itself. The frequency's step grows by 1.14 to 1.34e-3 of itself a code over fine LSB of 1.8 to 0.8e-4, and FINE_BEND (81/65536, a parameter of nc_seq) takes the middle. The correction is the offset times FINE_BEND times the distance between the middle of the shifted trials and the middle of the offset, in 1/16 LSB, computed in one extra cycle. On the fitted laws of the three corners, without noise, this leaves 0.14 LSB at most, where the gain as learned leaves up to 3.0 LSB.

A shift that would take the gain trials beyond the 255 codes they reach (the fine step is smallest at the low codes of the slow corner) counts as 255, which leaves the gain a few percent low. It used to fall back to FINE_GAIN, 40% off on the tests' ss law with the bend.

## Starting in phase

A release at N gives the first fb edge 16/N of a cycle after the edge, up to 1.33 ns early at N = 24. The release into the loop therefore runs the first two fb cycles at alignment moduli M1 + M2 = 3N − FIRST_EDGE, which puts the third fb edge on the third reference edge, and the filter starts on that edge. The restart delay (40 ps in the first version) left a phase error that the second intermediate gear took 20 cycles to pull in, so the start code runs faster over the three cycles by the time that the delay and the rounded part of FIRST_EDGE leave (a table over N of the learned fine gain's share), and returns to the crossing when the filter starts. With the defaults the loop starts within a few picoseconds of phase.

A preset start releases the MMD at N directly, since the loop bench places its reference at the first fb edge. Every later release is aligned, a reacquisition after a preset start included (see the note on the first fb edge after a release).

## Results on the DCO and MMD model

Cold start at every ratio 16 to 24, detector noise 1 ps, laws of tests/cases/rtl_dco_laws.json with the fine law bent as in the fitted laws (run by tests/test_rtl_sequence.py):

| Law | Fine LSB at code 256 | Band step | Lock after enable, worst | Start code against the exact code |
|---|---|---|---|---|
| tt | 1.2e-4 | 36 to 47 LSB | 384 cycles (1.54 µs) | within 0.7 LSB |
| ss | 0.8e-4 | 67 to 89 LSB | 384 cycles (1.54 µs) | within 1.2 LSB |
| ff | 1.8e-4 | 16 to 23 LSB | 384 cycles (1.54 µs) | within 0.7 LSB |

The band step is learned within one LSB (it is read from two whole crossings). A DCO that cannot reach the ratio (fastest band too slow, or the slowest band at fine 511 too fast) ends the search on a rail with the wrong sign and sets cal_fail with the ring stopped, as does a run with no fb edges at all. The results in the loop model under its device noise are in the note on the cold-start time in the model.
