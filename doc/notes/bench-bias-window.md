# Bias windows that follow the run

## What was seen

Every bench that starts the current reference checks, after its operating point or start-up, that
nc_iref sits in its running state: vbp and vbn inside a window and the start-up sense node sn low.
The windows were a table keyed to the corner's name, 10 mV either side of the corner's own bias. At
the crossings of the specification's ranges the osc bench stopped on it while the reference was
right: at ss and -40 C vbp read 0.2527 V against 0.29 to 0.31 V, and at ff, 125 C and 0.665 V it read
0.3171 V against 0.321 to 0.341 V. The iref bench found a bias error of 0.001% at ss and -40 C
(run points/x1_iref_ss_cold), so the reference was in its right state there.

## Cause

vbp follows the temperature and the supply as much as the process: over the specification's ranges
it moves from 0.25 to 0.34 V, more than the 90 mV that separated the stuck state of the first
reference (doc/notes/dco-iref-stuck-state.md) from its running state. A window keyed to the corner
cannot be both narrow enough for the stuck state and wide enough for the ranges.

## Fix

The window now comes from the run itself. `nookclock.deck.enable_bias` enables nc_iref alone
(benches/iref/enable.sp) after a supply ramp, under the run's own header, so at its supply,
temperature, process and passives, and keeps its settled vbp and vbn. Every check in the run then
takes vbp and vbn 10 mV either side of those values, and sn below 0.1 V as before. The clean enable
costs about 1.3 CPU s and runs once a bench. It matched the start-ups of the dac bench at tt to
0.01 mV (vbp 309.60 mV, vbn 362.78 mV) and read vbp 252.68 mV at ss and -40 C, the osc bench's value.

| Point | vbp, clean enable | vbn, clean enable |
|---|---|---|
| tt, 25 C, 0.70 V | 309.60 mV | 362.78 mV |
| ss, -40 C, 0.665 V | 252.68 mV | 386.34 mV |

The check still fails on a stuck reference. The planted bug tests/faults/iref_stuck_osc.patch gives
the osc deck a copy of nc_iref whose sense pull-down never turns on, so that its start-up kick stays
on (three fins), while the clean enable runs the real cell. A hand run of the osc bench at tt on a copy
with the patch applied (run points/stuck_osc_tt) stopped after its start-up with "current reference in a
wrong state: vbp = 0.2177 V outside 0.2996 .. 0.3196 V", 92 mV below the clean enable's 309.60 mV and near
the first reference's stuck 0.218 V.

A reference whose own cell is stuck even after a clean enable moves the window with it; the iref
bench's unit current rows (half to twice the tt value) catch that case.
