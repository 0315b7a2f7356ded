# Slow settling after a band change

## What was seen

At ss a jump from band 53 to band 127 read 2.402 GHz in the first 30-cycle window
(1.5 ns after the change) and 2.385 GHz in a later window at the same code, a 0.7%
difference (schematic, corner run C_ss). At tt a constant code drifts by 3e-4 over
the 10 ns after the ring starts. With the bank as it was then, band 0 at tt went
from 101.24 ps in the 1.3 to 2.3 ns window after the start to 101.74 ps at 4.3 to
5.3 ns, about 5000 ppm in 3 ns, and was still moving (DCO deck with nc_iref and the
loads of the osc bench, tt).

## Cause

A capacitor that is switched off leaves its bottom plate floating. Just after the
switch opens, the plate still sits near vss, so on every low swing of the ring node
it goes below vss and the off switch conducts in reverse. The plate pumps itself up
to its final level over many cycles, and until then the capacitor still loads the
node in part.

## Fix

Each capacitor now has a PMOS beside it from the node to its bottom plate, with its
gate on the same band bit as the switch. When the bit is low the PMOS is on and
ties the plate to the node, so both plates of the off capacitor move together and it
carries no charge. Its load on the node is then only the plate's own parasitic. The
plate swings between the rails with the node, so no junction is forward biased and
the off switch never conducts in reverse. When the bit is high the PMOS is off and
the switch grounds the plate as before. The PMOS bulk needs vdd, so nc_band_bank has
a vdd pin.

Nothing has to settle at a start, since the plate already sits at the node's level
when the ring is stopped. After a bit turns off, the PMOS brings the plate to the
node within a few periods. The osc bench prints how much the period still moves
within a window that follows a change of the band code alone (band_settle_max_ppm).
With the hold it read 142 to 436 ppm at tt, 187 to 563 ppm at ss and 146 to 168
ppm at ff over the window plans we ran. With the hold PMOS gates tied to vdd, which
leaves the plates floating as before, it read 1664 ppm at tt in a plan where the
bank with its hold read 142 ppm. The drift from 2 to 20 ns after a start at band 224
hardly tells the two apart (1047 against 1195 ppm at tt), because the drift of the
bias (see the note "Start-up drift that the bank does not cause") is most of it.

We first gave band_settle_max_ppm a row with a limit of 500 ppm, and took the row
out again, because the figure is not steady enough to hold a limit. The same
window (band 31 after band 32 at ss, 1.2 periods of settling) read +216 ppm in one
run and +563 ppm in another whose windows differed only earlier in the schedule.
Each half of a window holds one or two periods, so the figure carries the slow
recovery of vbp and a few hundred ppm of timing noise. It stays printed, and a
floating plate still shows in it as well over 1000 ppm.
