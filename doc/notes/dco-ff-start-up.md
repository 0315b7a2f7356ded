# Operating point of the osc and dac benches at ff

## What was seen

With the present nc_iref, the osc bench (DCO with its reference and loads) and the dac bench (nc_iref into
two nc_fine_load helpers) found no operating point at ff (0.735 V, -40 C). Gmin stepping, source stepping
and the transient operating point all failed, and every node was NaN after the first Newton solve. At tt
and ss both benches passed. A closer look at -40 C (schematic, hand runs of the two decks):

| Deck | Dynamic gmin stepping | Source stepping |
|---|---|---|
| nc_iref alone | stalls at 2.655 uS | completes |
| osc deck, reference enabled | stalls at 2.655 uS | stalls at 1.68% of the supply (12 mV) |
| osc deck, reference disabled | stalls at 23.9 uS | stalls at 1.67% of the supply |
| osc deck, vbp and vbn from fixed sources | completes (9.5 CPU s) | not needed |
| dac deck, prop sweep at fine 256 | stalls at 2.655 uS | stalls at 14% of the supply |

With reltol 1e-3 instead of 1e-4, source stepping got through the osc deck, which is how the loop bench's
operating point passes at ff. With the ff models at 25 C, gmin stepping completed.

## Cause

The reference's core (Nf, Npm, Nr1 and the pmos diode) is a loop whose gain exceeds one at low current,
which is why it has a start-up. Gmin holds every node towards ground, and under large gmin the core rests
in a low-current state (ra near 80 mV at 2.7 uS) with the start-up's weak sense node held low. That branch
ends at 2.655 uS, and gmin stepping cannot follow the jump to the running state. The value is the same
in every deck that holds the reference, so the fold is the core's. Source stepping in turn has to pass
supplies of a few millivolts, where at -40 C every device carries femtoamperes and Newton stalls.
At 25 C the subthreshold currents are large enough to carry both methods through. No node of the
running reference is left undefined. Its DC solution just cannot be reached by continuation at -40 C.

A plain start-up transient met two more faults on the way:

- In the osc deck with trap and steps of 100 ps or more, Newton failed near 0.4 V of the supply ramp. There
  nc_div2's output latch (q, qb and the keepers on na, nb) resolves from mid-rail, because oa and ob
  float while the clock stands low. With steps of 30 ps or less, or gear, the ramp runs through.
- The dac deck had no rshunt. Its start-up failed within 40 ps of the enable edge, when the stack nodes
  su1 to su7 of the start-up (held by leakage alone while disabled) charge in tens of picoseconds. With
  `rshunt=1e10`, as in the osc deck, it runs with 1 ns steps.

The node named in these time-step messages (iref_en) is never the one at fault. Removing nc_div2 or adding
rshunt removed the failure, while nothing on the enable net changed.

## Fix

Both benches now start as the chip does, with no DC operating point of their own. The supply ramps from
0 to vdd in 10 ns with every code line following it at its level (1 kohm and 0.5 fF on each line) and
iref_en low, and iref_en rises at 12 ns. The osc bench runs this with trap and a 25 ps step limit up to
20 ns (the divide-by-2 event and the enable edge), then pins that state with .ic and lets the reference
settle for 150 ns with a 1 ns limit. The dac bench runs 162 ns with a 100 ps limit and rshunt, once at
the first point of each sweep, and gives the last point to the sweep as nodesets.

Each bench then checks the reference's state, with the loop bench's windows for vbp, vbn and the sense
node sn, and requires vbp to move less than 5 uV over the last 10 ns of the start-up. The dac bench
checks the windows at every sweep point, because its prop sweep still falls back to source stepping at
about 11 points at ff. A copy of nc_iref without the kick device Nk (vbp stays at 0.729 V) failed the osc
bench, and one without the sense pull-down Nss (kick left on, vbp 0.290 V) failed the dac bench, both at ff.

The start-up settles at the drift codes of the osc bench (band 255, fine 511, prop 8) with the ring
stopped, so the transient needs no code change before the ring starts. The osc transient keeps its step
control (trap, reltol 1e-4, KLU, 10 ps step limit).

nc_div2's floating oa and ob with the clock stopped are left as they are, since that cell belongs to the
divider's own benches. They stand against the rule that every storage node is defined with the ring
stopped.
