# Frequency drift after the ring starts

## What was seen

After run rises the period at band 48 kept growing for about 10 ns, by 0.46% with
the first reference and by 0.3% with the final one (tt, schematic, constant codes).

## Cause

Starting the ring pulls 1.7 mA through the header, whose gate capacitance kicks
vbp. With the first reference (7 uA branches, 200 fF filter) vbp dipped 7 mV and
recovered in about 5 ns. The floating bottom plates of the band capacitors that are
off also move their DC level over several nanoseconds.

## Fix

The reference now runs three times the current with a 1 pF filter on vbp, which
cuts the dip to 2 mV. The bottom-plate drift remains, about 0.3% in the first 10 ns
after a cold start, so the bench waits 10 ns before its first window. The band
search should see less than this, since the plates keep most of their level while
the ring is stopped between trials, but that has not been simulated.
