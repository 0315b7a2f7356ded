# Reference stuck with its start-up on

## What was seen

The iref bench (nc_iref into the stopped DCO) found the first reference in a second
stable state. At tt the operating point, the return from a dip to 0.60 V and the end
of a 1 us supply ramp all left the fine DAC probe current 108% high (pmos side) and
93% high (nmos side), with vbp at 0.218 V instead of 0.306 V. At ss the operating
point and the ramp gave 70% and 59%. At ff the bench could not run at all: the supply
sweep stopped at 0.735 V, and a plain enable step at 0.665 V stopped with a time step
too small 13 ns after enable.

| Corner | Right state vbp, vbn | Stuck state vbp, vbn | Worst probe error |
|---|---|---|---|
| tt | 0.306 V, 0.362 V | 0.218 V, 0.423 V | +107.6% |
| ss | 0.292 V, 0.349 V | 0.215 V, 0.396 V | +70.4% |
| ff | 0.326 V, 0.370 V | no run | no run |

## Cause

The core stacked two gate-source voltages (Nr1 and the follower Nr2) under the pmos
mirror, so at 0.70 V Nr2 and Npm were left in triode with 21 and 41 mV across them.
The start-up sensed ra, but with Nr2 in triode ra followed vbp, and the kick device
Nsk on vbp then held the sense in the state that kept it on.

## Fix

The core now has one gate-source voltage and one pmos in each branch. Nr1's gate
voltage across R sets the current as before, and the loop closes through Nf into a
separate core diode (pg), so every device keeps more than 0.1 V of headroom down to
0.60 V. vbn and vbp are copies of the core current into their own diodes, with the
vbp diode run at twice the current to slew its 1 pF filter. The start-up kicks pg
only, and its sense node sn is pulled down by a 6-fin device on ra, which nothing
but the core's own current sets. The kick therefore cannot hold itself on, and
with the core running sn sits near 22 mV. The new cell gives 0.000% error in every
case at all three corners, and settles to 2% in 30, 51 and 18 ns (tt, ss, ff).
