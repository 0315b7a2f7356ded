# Kicks bunched in pairs of phases

## What was seen

In the first full run at ss, the 20 kicks on each ring node landed in ten pairs of nearly equal
phase (for n1: 0.059 and 0.072, 0.231 and 0.245, 0.324 and 0.339, and so on) instead of one every 0.05
of a cycle. Half of the kicks added no new point to the sensitivity.

## Cause

The kicks were planned 1.55 periods apart from the target period (166.7 ps), while band 14 runs
at 167.0 ps and drifts slowly longer. With a spacing of one and a half periods the even and the odd
kicks form two interleaved combs that are 0.05 apart, and a period error of 0.2% moves one comb by
nine times the error per kick against the other, which closes that gap within the 20 kicks.

## Fix

The plan now uses the period that the band search measured at the chosen band. The phases are
still read from the plain run's own edges, so the small error left only moves the points.
