# Reacquisition ran the fine code into its rail

## What was seen

With reacquisition signed by the slip but without a ring restart, a 2% fast shift in lock (tests/test_rtl_relock.py, seed 52) fired loss of lock 54 cycles after the shift. Acquisition then moved the integrator from 270 to 511 and raised cal_fail, although the code that held the new frequency was 434.

## Cause

At the loss the phase was about 4000 ps late. Acquisition windows kept reading one way while the kick pulled that phase in, and each one-sided window added another acquisition kick. By the time the phase came back the integrator had passed the right code by more than 70 LSB and reached the rail, which counts as a railed acquisition. A window's mean decision tells the frequency error only when the phase starts near zero.

## Fix

Every reacquisition stops the ring and holds the MMD for one cycle and releases them together, as the start-up sequence does, so acquisition starts from the fixed start-up phase. A window in acquisition whose decisions stayed one-sided also moves the integrator by one and a half kicks and restarts the ring, so that the phase it ran up cannot bias the next window. The 2% case now relocks 251 cycles after the loss with the integrator at 433.8.
