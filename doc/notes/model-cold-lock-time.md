# Cold start with the band search, in the model

## What was seen

With the sequencer merged, the model bench (runs `final_tt` and `final_ss` of `signoff sim ... model`, blocks
fitted on the schematic, device noise on) ran the band search and lock from enable at every ratio. At tt
the lock flag rose 3.26 to 3.38 us after enable at N = 16, 20 and 24, and the output's timing error had
last left ±10 ps 2.8 to 2.9 us after enable, so cold_lock_us came to 3.99 us (the run's length, from N = 18)
against 2 us. At ss every ratio locked, in 2.96 to 3.44 us. At ff (`final_ff`) N = 18, 19, 22 and 24 locked in 1.67 to
3.46 us, and N = 16, 17, 20, 21 and 23 ran 0.1 to 5% off N x 125 MHz to the end of the 4 us run. At tt the search at N = 18 ended on band 81
with the fine trials all reading fast, railed the fine code at 511 and set cal_fail after 206 cycles.

## Cause

Not settled yet. The sequencer's own results (doc/notes/rtl-band-search.md, about 460 cycles) come from
its recurrence with 1 ps of detector noise and no DCO noise. The model adds the DCO's estimated walk of
about 0.66 ps a reference cycle and runs the tracking setting that the bench chose for the corner (kick 5,
shift 4 at tt), and lock then qualifies about 800 cycles after enable. The N = 18 miss at tt points at a
band check near a boundary of the band table (bands 64 and 76 were measured, 81 and 82 interpolated).

## Fix

Open, in nc_seq, nc_filter and nc_lockdet: the lock qualification under the estimated DCO noise, and the
band check at N = 18. The model bench prints each ratio's time, frequency and state.
