# Slow settling after a band change

## What was seen

At ss a jump from band 53 to band 127 read 2.402 GHz in the first 30-cycle window
(1.5 ns after the change) and 2.385 GHz in a later window at the same code, a 0.7%
difference (schematic, corner run C_ss). At tt a constant code drifts by 3e-4 over
the 10 ns after the ring starts.

## Cause

A capacitor that is switched off leaves its bottom plate floating. Just after the
switch opens, the plate still sits near vss, so on every low swing of the ring node
it goes below vss and the off switch conducts in reverse. The plate pumps itself up
to its final level over many cycles, and until then the capacitor still loads the
node in part. The bank has no vdd pin, so the plates cannot be parked at a defined
level.

## Fix

Not fixed in this cut. The settling is recorded so that the band search and the
ratio-step prediction allow for it: a band change is followed by a frequency error
of up to 0.7% at ss that decays over a few tens of nanoseconds. A parking device per
plate needs a vdd pin on nc_band_bank and is left for a later revision.
