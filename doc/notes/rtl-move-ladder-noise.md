# The 1 LSB gear of the move ladder under DCO noise

## What was seen

Over three seeds at each corner (relock/v4, model with device noise) 6 of the 144 steps went from the 1 LSB gear back to the 4 LSB gear, although their prediction had settled.

## Cause

A 1 LSB kick moves the phase 0.48 ps a cycle, while the DCO's white FM walks it about 0.6 ps a cycle by the impulse-sensitivity estimate. Its windows read one-sided from noise alone.

## Fix

The move ladder goes to tracking from any kick up to 8 tracking kicks, so with the tracking setting of the model bench (5 units) it runs 64, 16 and 4 LSB and then tracking. The whole-period correction of the 4 LSB gear leaves less than the tracking kick. The acquisition ladder keeps its step of 4 at most. Over the same seeds (relock/v7) no step went back up from the 4 LSB gear.

At tt the tracking gear, which now takes over sooner, let the output timing error leave ±10 ps late in 5 of 48 steps with the logic of relock/v7, and in 2 of 48 with the final logic (relock/v8), up to 0.98 and 0.41 µs after the write. The step itself had settled long before, but the model bench counts that as a late relock. The detector phase was 1.9 ps rms in tracking both before and after the steps, so this is the tracking setting's wander under the DCO noise.
