# Cold start with the band search, in the model

## What was seen

With the model's stop mended, the model bench at tt (run `base_model_tt`, tracking kick 5, shift 4) put the cold
start at 1.60 to 1.99 us after enable at N = 17 to 24 and at 3.73 us at N = 16. Sixteen seeds a ratio at tt, ss
and ff with the same tracking setting and the bench's own measure (run `cold/base_sweep`, model parameters of
`base_model_*`) raised the lock flag 1.60 to 2.08, 1.60 to 2.12 and 1.60 to 2.31 us after enable, and 9, 5 and 5
of the 144 starts at each corner took more than 2 us.

## Cause

Three things made up the time.

The 3.73 us at N = 16 is not the start. Lock rose 1.92 us after enable, and the output's timing error then stayed
within 10 ps until it reached 10.5 ps at 3.73 us, 450 cycles later in the tracking gear. The detector phase in
lock is about 2 ps rms, but the flicker walk of the DCO now and then carries it past 10 ps for a few cycles. In
`cold/base_sweep` 7 of the 144 starts at tt and 3 at ss did so after lock, none at ff. The cold-start figure
counts such an excursion, since it asks for the output within 10 ps from lock to the end of the 4 us run.

The search took 319 to 351 cycles. Band bits 1 and 0 and the two checks had 16-cycle windows, bits 3 and 2 had 8,
the gain trials had up to 8 (at N = 16), and every trial was followed by three stopped cycles, one of them only to
release the next trial.

The start code was 1 to 5 LSB fast, by -2.0, -1.1 and -3.0 LSB on average at tt, ss and ff. The fine trials read
against a threshold up to 0.36% below N times the reference, and the start code is the crossing they find moved
by that offset times the learned gain. The gain comes from the shifted trials 1.1 to 1.9% of f away, where the
fine step is not the step over the offset itself, because the fitted laws bend (the period's step grows by 1.5e-3
of itself a code at every corner). The error grows with the offset, so it was largest at N = 16 and 17. The loop
starts in the second intermediate gear, whose 2 LSB kick cannot hold such an error, and that gear repeated its
16-cycle window up to five times.

## Fix

nc_seq changed in three ways (the note on the band search has the details). Every trial from band bit 5 on,
the checks included, takes the fine trials' 4-cycle window, and the edge that reads a trial releases the next,
so a trial costs its window and two cycles. The gain trials take the shortest window whose threshold lies 1.1 to
1.9% from the fine trials'. The gain that moves the start code is taken at the middle of the move itself, with
the bend of the fitted laws (FINE_BEND). The search now loads the start codes 230 to 254 cycles after enable.

## Results

Sixteen seeds a ratio, every ratio 16 to 24, tracking kick 5 and shift 4, model parameters of `base_model_*`,
device noise on (run `cold/v8_sweep`, 144 starts a corner):

| Corner | Lock flag after enable | Start code against the settled code | Starts whose output left 10 ps after lock |
|---|---|---|---|
| tt | 1.25 to 1.60 us | -0.3 LSB mean, 0.8 rms | 4, of which 2 beyond 2 us (2.59 and 2.96 us) |
| ss | 1.25 to 1.60 us | -0.6 LSB mean, 1.0 rms | 2, of which 1 beyond 2 us (2.95 us) |
| ff | 1.25 to 1.57 us | -0.5 LSB mean, 0.7 rms | none |

The model bench now runs four seeds a ratio. With the tracking setting that it picks at each corner (kick 5,
shift 4 at tt and ff, kick 7, shift 3 at ss) it printed cold_lock_us of 1.568, 2.880 and 1.536 us at tt, ss and
ff (runs `cold/model_final_tt`, `_ss`, `_ff`), with the lock flag up 1.25 to 1.57, 1.25 to 1.44 and 1.25 to 1.54
us after enable. The ss figure is a start at N = 20 that locked after 1.41 us and whose integrator later left 2
LSB of its final mean in that tracking setting.

The lock flag's tail has two parts. The second intermediate gear still repeats its window in about a quarter of
the starts, on the DCO noise rather than the start code, and the 64-cycle lock window fails its first try in 2 to
4% of the starts and adds 64 cycles. The excursions after lock belong to the tracking gear and its setting, not to
the start.

Under the planted fault of the MMD's modulus bits (a patched copy, block fits at tt, run `cold/fault_mmd/run_tt`)
32 of the 36 starts did not lock on N x 250 MHz within the 4 us run (N = 24 ran at 2.72 GHz), the four at N = 20,
whose ratio code the swap leaves alone, locked after 2.50 to 3.07 us, and cold_lock_us read 3.992 us, the run's
length, where the bench without the fault read 1.568 us at tt.
