# Ring header too weak

## What was seen

With a 300-fin stacked header and vbp from a 4-fin pmos diode, the ring's virtual
supply fell to 0.38 to 0.41 V once it ran, and the ring current stayed at 1.35 mA
from 5 to 19 GHz (tt, schematic, first DCO bench).

## Cause

vbp sat at 0.40 V (2 uA a fin), so the header worked as a saturated current source
and starved the ring hard. That makes the frequency follow the reference current
rather than the supply and puts the header's flicker noise straight onto the
frequency.

## Fix

vbp now comes from a one-fin diode (about 7 uA a fin at 0.31 V) and the header is
two stacked devices of 1600 fins. The virtual supply now sits about 33 mV below vdd
at tt, so the ring is only lightly starved.
