# DC sweep of the fine codes

## What was seen

The first version of the DAC bench swept one voltage over the 512 fine codes and
made each code line from it with a B-source that jumped by the full supply at the
code where its bit changes. On the fine load of the time, the sweep fell back to
gmin stepping at many codes, took 150 CPU s at tt and stopped at code 328
("Timestep too small"). At ff the same deck found no operating point at all.

## Cause

A gate that moves by 0.7 V between two sweep points turns a 32-fin unit fully on
or off in one Newton solve, starting from the previous code's solution. With the
old unit stacks whose inner nets were held only by subthreshold current (see
dco-op-convergence.md), Newton could not get there. At ff those nets had no
solution even at the first point.

## Fix

The sweep now runs in eighths of a code and each line changes linearly over the
middle half between two whole codes, so each solve starts close to its answer.
Only the whole codes are measured. In quarter codes the new load still fell back
to gmin stepping at most 16- and 32-fin switchings, and in eighths it does not.
The old load sweeps at tt in 37 CPU s and at ss in 15 CPU s, and still has no
operating point at ff. The new load, whose off units keep their inner net at vdd,
sweeps at every corner in about 15 CPU s.

The first operating point also met a singular matrix on the way (a warning that
the deck runner rightly treats as a failure) once the prop mirror changed from 8
to 9 fins. A nodeset of vbp and vbn near the reference's working state removes it.
