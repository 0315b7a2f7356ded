# .noise without an AC input

## What was seen

The first noise deck at a bias point used the supply source as the noise input. ngspice printed
"Noise input source vdd has no AC value", "ac input not found" and "noise simulation(s) aborted",
then exited with code 1.

## Cause

.noise needs an input source with an AC value to refer the noise to, and the supply has none. The
input-referred figures are not used here, only the output noise by device.

## Fix

Every noise deck has its own source `Vnin nin 0 dc 0 ac 1` into a noiseless 1 kohm, unconnected
to the circuit, and names it as the input.
