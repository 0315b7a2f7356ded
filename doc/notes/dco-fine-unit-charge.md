# Fine units placed directly on the ring node

## What was seen

The first fine load put every code unit on the ring node as its own small helper
(switch, current source, input device in series). At 5.8 GHz (tt, schematic, fixed
bias) the 32 LSB thermometer unit gave 4.7e-3, close to the plan, but the binary
bits did not scale: the 1 LSB bit moved the frequency by about 3 LSB, and bits 0 to 3
all gave between 2.7e-4 and 4.7e-4.

## Cause

The small bits were made from one-fin devices in stacks of two and four. Each
internal net carries its 0.15 fF wire load, so every unit brings about 0.5 fF of
internal capacitance whatever its current. That capacitance is recharged to a rail
through the unit's switch and dumps its charge into the node on every edge, so a
unit's effect was mostly a switched charge, not its current. One fine LSB is only
about 0.01 fF of node capacitance, so any code-dependent charge of this size swamps
it. A second arrangement with the current source at the node showed the same
problem from the source's drain capacitance (8 fins gave a 1.1e-3 shift with the
source turned off).

## Fix

The node now sees two fixed helpers whose devices never change with the code. The
codes switch currents inside two current DACs (integral from vbp, proportional from
vbn), and each DAC sum reaches its helper through a mirror. Only the DC bias of the
helper moves with the code.

The two DACs have since been merged into one sum at vg, from which both helpers
take their current (dco-fine-dac.md). The proportional units reach that sum through
a mirror, so they still switch nothing on the ring node.
