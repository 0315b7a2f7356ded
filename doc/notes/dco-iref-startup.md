# Reference start-up overshoot

## What was seen

With the start-up NOR sensing vbn, nc_iref pulled vbp down to 0.16 V after enable
and took about 30 ns to settle (tt, transistor start-up run with a 1200-fin load on
vbp).

## Cause

vbn is the slowest node of the reference (a one-fin mirror charging its filter
capacitor), so the start-up kick stayed on long after the core had started.

## Fix

The start-up NOR now senses the resistor node ra, which rises as soon as the core
carries current, and vbp settles without the undershoot. With the final filters
(1 pF on vbp, 500 fF on vbn) and three times the branch current, vbn reaches 95% of
its final value 37 ns after enable at ss and 13 ns at ff, inside the 16 reference
cycles that the sequencer waits (3200-fin header load on vbp).
