# Gears that moved back up after a step down

## What was seen

After the sequencer's first fixes, the steps in the model at tt (relock/v1_tt and v2_tt, device noise on) often went 16 LSB gear, 4 LSB gear, and back to 16 LSB, and 23 to 22 took 0.44 µs. The step's prediction was within 2 LSB in those cases.

## Cause

There were two causes. A 16-cycle window over a +++--- limit cycle holds two and a half periods, so its mean decision read up to a quarter of the kick off. In one window it read −4/16 of a 16 LSB kick while the integrator was right, and the 4 LSB gear could not hold the 4 LSB that this left. The step down also came at any point of the old gear's limit cycle, which left up to 18 ps of phase. The 4 LSB kick pulled that back at about 1 ps a cycle, so the next window ran 16 decisions the same way and read as one its gear could not hold.

## Fix

The correction takes the mean decision over whole periods of the pattern, from the first change of sign in the window to the last change the same way. A settled window steps down on the edge where the decisions change sign, and waits at most 8 edges for it. The old kick still moves the code on that edge and brings the phase back near zero, and the new kick takes over on the next edge. The window's correction is held until that edge. With both changes the median relock at tt, seed 1, fell from 0.17 to 0.13 µs (relock/v1_tt against relock/v4_tt), and no step went back into the 16 LSB gear.
