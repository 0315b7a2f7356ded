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
carries current. vbp settles in about 20 ns with no undershoot, and the filter
capacitors are 200 fF.
