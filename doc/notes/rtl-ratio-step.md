# Ratio steps and re-banks

A ratio step and a re-bank are both moves of the sequencer. It works out new band and fine codes from the present ones, moves both on one edge, and nudges the filter into the ladder of commanded moves, which never restarts the ring. The arithmetic runs in u, the fine code referred to code 256 with the bend of the fine step taken out:

u = d + (β/2)·d², with d = fine − 256

β is nc_seq's FINE_BEND, 1450 × 2⁻²⁰ (1.38e-3 a code), the growth of the fine step per code on a log scale. The model's DCO fits give 1.39e-3 at tt, 1.34e-3 at ss and 1.42e-3 at ff, so one figure serves every corner. One u is one fine LSB at code 256 wherever the code lies, and the fine step itself runs from 0.65 to 1.35 of that over the codes.

## Learned figures

The search learns the fine gain K over a span from its found code towards the middle, and the band step B between the found code and the neighbouring band's match. We refer both to code 256 through the bend at the middle of their spans, and take B to the found band itself by adding or removing half of B²/K, depending on the side its trial measured. Without this the gain learned off the middle was 5 to 8% high and every step was 25 to 85 LSB off (see rtl-step-prediction-bend.md). After a preset start B and K are nc_ctrl's BAND_STEP and FINE_GAIN, and no re-bank is taken. The period grows linearly with the band code, so the band part of a jump of J codes is K·ln(1 + J·B/K), and the band step at the band a move lands on is B/(1 + J·B/K).

## Ratio step

A write of N' while locked is worked out over 13 edges.

| Edge after the write | Action |
|---|---|
| 1 | present fine code and its square, K·(ln N' − ln N) |
| 2 | target u: u of the present code less the word change (a faster DCO is a smaller u) |
| 3 | band jump J, the target over B rounded |
| 4 to 8 | band part K·ln(1 + J·B/K) to third order, and B at the landing band |
| 9 to 11 | fine code of the rest, three steps of d = u − (β/2)·d² |
| 12 | fine code rounded (to the slow side for a step up), the MMD gets N' and settling is set |
| 13 | band and fine move together on the edge where the MMD's cycle at N' begins |

1/K and 1/B come from a divider that runs whenever either changes (21 and 17 cycles), and a move waits for it. Lock stays asserted and loss of lock is disarmed for at most 200 cycles from the first write of a burst.

The filter enters the move ladder, whose kicks are 64, 16 and 4 LSB and then tracking, at the deepest gear whose kick bounds the expected error.

| Move | Error bound |
|---|---|
| ratio step, band step as learned | 4 LSB plus, for every code of the jump, 1 LSB and B/16 |
| ratio step, band step refined | 4 LSB plus 0.5 LSB for every code of the jump |
| jump across a change of band bits 7 to 5 | at least B/2 |
| re-bank | 4 LSB |

When the filter reaches tracking after a step, the settled code's distance from the code the step set, in u, gives B its error over J, at most a quarter of B at a time. The way back over the same bands then starts from the refined step. A test law with bit 7 heavy by 0.6 of a band step left 17.6 LSB on the step out and 2.4 LSB on the way back (tests/test_rtl_steps.py).

## Re-bank

The fine code is kept inside a window with 1.3 band steps of headroom at each end. Leaving it starts a move with J = ±1 and no word change, so the fine code of the rest is worked out in u and the band step is counted with the local fine gain at the codes it lands on. One learned figure left about 12 LSB at both window edges. On a test law whose fine step grows 2× over the codes, two re-banks in a 1.4% drift landed within 0.7 and 1.4 LSB of the law's code (tests/test_rtl_sequence.py). The lock detector's frequency word uses B, so a re-bank and a refinement of B restart both 256-cycle loss-of-lock windows (word_jump). A ratio step does not, because loss of lock is disarmed then, and a step taken after the disarmed time has run out must still be caught.

## Gear ladder of a move

Every 16-cycle window above tracking corrects the integrator by the kick times the mean decision, taken over whole periods of the decision pattern, from its first change of sign to its last change the same way. A settled window steps down on the edge where the decisions change sign, so the smaller kick starts near zero phase (see rtl-gear-step-down-phase.md). A window that its gear could not hold (the last 8 decisions alike with one change of sign at most, or a slip) moves the filter up one gear and corrects the integrator by one and a half of the failed gear's kicks. At the top of the move ladder the filter stays and corrects the same way. Only acquisition restarts the ring. The move ladder goes to tracking from the 4 LSB gear, because its 1 LSB gear sat below the DCO's own walk (see rtl-move-ladder-noise.md). A move whose error no kick holds rails the integrator without counting as a railed acquisition, and loss of lock takes it once armed again (see rtl-move-rail.md).

## Results on the model

These results come from the model with the estimated device noise on and GEAR_TRACK at kick 5 and shift 4, on the fitted parameters of base_model_tt, base_model_ss and base_model_ff. Each run covers every adjacent step up from a cold start and back (16 steps). Relock is measured as the model bench does it. The model bench runs are seed 1, and the three-seed runs cover the same steps with seeds 1 to 3. No step restarted the ring, and every step began in lock.

| Corner | Model bench relock_us | Model bench min_cycle_pct | Worst relock, three seeds | Median relock, three seeds | Shortest cycle, three seeds |
|---|---|---|---|---|---|
| tt | 0.260 µs | 99.06% | 0.409 µs | 0.19 µs | 99.05% |
| ss | 0.276 µs | 98.74% | 0.265 µs | 0.18 µs | 98.70% |
| ff | 0.522 µs | 99.16% | 0.522 µs | 0.19 µs | 98.80% |

The runs are relock/bench_tt, bench_ss and bench_ff (the model bench by hand on saved parameters) and relock/v8 (three seeds).

Two steps of the 144 miss 0.4 µs. At ff, seed 1, 23 to 24 was 15 LSB off its prediction. The 16 LSB gear's whole-period mean read about zero where 3.5 LSB was left, so the 4 LSB gear moved back up once, and tracking took over 2 LSB low. The output timing error then left ±10 ps at 0.52 µs. At tt, seed 3, 23 to 24 was within 5 LSB and in tracking from 67 cycles after the write, and the tracking gear's own wander took the output timing error past ±10 ps at 0.41 µs (see rtl-move-ladder-noise.md).
