# Band search

The cold start finds the band and fine code for the ratio from trials of the stopped ring. Each trial sets the codes with the ring stopped and the MMD held, releases both on one reference edge, and reads the fb cycle count (the Gray counter of nc_slip through its synchroniser) two edges after the reading edge. The detector's level sample is not used, because it aliases once the trial is a few percent off.

| Phase | Trials | Window (reference cycles) | Result |
|---|---|---|---|
| band bits 7 to 0, fine at 256 | 8 | 2, 2, 4, 4, 8, 8, 16, 16 | last band that read fast |
| one band slower, then the check | 2 | 16, 16 | band b, fast at 256 with b + 1 slow |
| fine bits 8 to 0 at band b | 9 | 4 | fine crossing F1 |
| fine offset at band b ± 1 | 8 | 4 | band step B in fine LSB |
| fine offset at b, threshold moved 1.1 to 1.9% | 8 | 4 to 8 | fine gain K (fine LSB per unit of f) |

A trial costs its window plus three cycles (the release and two synchroniser cycles), so the search takes 16 warm-up cycles and 310 to 330 trial cycles. The loop then starts in the second intermediate gear, and lock follows about 100 cycles later.

## Reading a trial without the first-edge offset

The MMD's first fb edge after a release comes on the 16th DCO edge (FIRST_EDGE), not one reference cycle later, and the ring starts RESTART_DELAY after the releasing edge. Reading "W fb edges by the W-th reference edge, less the latency" from a count of whole edges cannot work: the count can only be compared at reference edges, so the comparison threshold moves by the fractional part of 16/N over W. At N = 24 that is a third of a cycle, 2% of f at W = 16, several band steps. A search that subtracted one whole reference cycle made exactly this error and cold starts at N = 20 and 24 failed.

We remove it with the MMD's own modulus. During a trial the MMD runs at a trial modulus M, and the trial reads fast when fb edge m (counted from 0) has come by reference edge W. At exactly N times the reference, FIRST_EDGE + m·M = N·W DCO periods puts that edge on the reading edge, so the threshold sits at the target frequency whatever N. For FIRST_EDGE = 16 every ratio has such a plan for W = 2, 4, 8 and 16. Some examples:

| N | W | m | M |
|---|---|---|---|
| 16 | 4 | 3 | 16 |
| 20 | 4 | 4 | 16 |
| 24 | 2 | 2 | 16 |
| 24 | 16 | 23 | 16 |

No plan exists for W = 1 at N above 16 (the first edge alone comes before the first reference edge), so bit 7 uses W = 2. The plans are constant tables of nc_seq, built at elaboration from FIRST_EDGE. The restart delay still moves each threshold by RESTART_DELAY/W of a cycle, and the fine crossing is corrected by that amount times the learned fine gain.

FIRST_EDGE counts DCO periods from the ring's start to the first fb edge and may hold a fraction: 15.5 by default, since the ring's first rising edge comes half a period after its start and the MMD's first fb rise comes on its 16th. The plans round it and the thresholds keep the fraction, so its effect is corrected like the restart delay's. RESTART_DELAY is 70/4096 of a cycle (68 ps), the ring's start and the fb path. Both are nc_ctrl parameters, and nookclock.recurrence holds the same figures (MMD_FIRST_EDGE, RESTART_DELAY_PS) for the model of the tests, with a test that holds them equal.

The trials are exact only if the logic and the DCO agree on both figures. One DCO period of disagreement reads every fine trial 1/(4N) of f slow, 87 LSB at N = 24 and tt, and the cold start does not lock (tests/test_rtl_sequence.py). A picosecond of restart delay moves the start code by half a LSB at tt, and the second intermediate gear, where the loop starts, holds about 2 LSB, so the delay has to be known to a few picoseconds at each corner.

## Starting in phase

A release at N gives the first fb edge 16/N of a cycle after the edge, up to 1.33 ns early at N = 24. The release into the loop therefore runs the first two fb cycles at alignment moduli M1 + M2 = 3N − FIRST_EDGE, which puts the third fb edge on the third reference edge, and the filter starts on that edge. The restart delay (40 ps in the first version) left a phase error that the second intermediate gear took 20 cycles to pull in, so the start code runs faster over the three cycles by the time that the delay and the rounded part of FIRST_EDGE leave (a table over N of the learned fine gain's share), and returns to the crossing when the filter starts. With the defaults the loop starts within 1.5 ps of phase. A preset start releases the MMD at N directly, as before, since the loop bench places its reference at the first fb edge.

## Results on the DCO and MMD model

Cold start at every ratio 16 to 24, detector noise 1 ps, laws of tests/cases/rtl_dco_laws.json (run by tests/test_rtl_sequence.py):

| Law | Fine LSB | Band step | Lock after enable, worst | Start code against the exact code | Learned band step, fine gain |
|---|---|---|---|---|---|
| tt | 1.2e-4 | 36 to 47 LSB | 465 cycles (1.86 µs) | within 1.6 LSB | within 1 LSB, 2% |
| ss | 0.8e-4 | 71 to 86 LSB | 465 cycles (1.86 µs) | within 1.6 LSB | within 1 LSB, 2% |
| ff | 1.8e-4 | 16 to 23 LSB | 473 cycles (1.89 µs) | within 1 LSB | within 1 LSB, 2% |

The lock figures are the worst of five seeds a ratio (the test's seed N and seeds 101, 202, 303 and 404, hand runs with the tracking default of one prop unit and shift 6). Before the fix in the note on the ff cold start, ff took 537 cycles at N = 20. A DCO that cannot reach the ratio (fastest band too slow, or the slowest band at fine 511 too fast) ends the search on a rail with the wrong sign and sets cal_fail with the ring stopped, as does a run with no fb edges at all.
