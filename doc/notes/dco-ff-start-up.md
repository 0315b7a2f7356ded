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

A plain start-up transient met more faults on the way. In each, ngspice cut the time step to about
1e-21 s, and in the one traced node by node (ss, the header's turn-on) every node went NaN, so a device
model, not the step control, gave way:

- In the osc deck with trap and steps of 100 ps or more, Newton failed near 0.4 V of the supply ramp. There
  nc_div2's output latch (q, qb and the keepers on na, nb) resolves from mid-rail, because oa and ob
  float while the clock stands low. With steps of 30 ps or less, or gear, the ramp runs through.
- At ss the same happened 20 to 30 ns after enable, while vbp falls and the stopped ring's header turns
  on, with trap at 100 ps and 1 ns steps and with gear at 1 ns. Trap with 25 ps steps ran through.
- At ss, with longer steps after that, the MMD's first cell (hold tied low in the bench) changed state by
  itself about 54 ns into the start-up with its clock stopped, as its dynamic nodes leak at 125 C, and the run failed
  there.
- The dac deck had no rshunt. Its start-up failed within 40 ps of the enable edge, when the stack nodes
  su1 to su7 of the start-up (held by leakage alone while disabled) charge in tens of picoseconds. With
  `rshunt=1e10`, as in the osc deck, it runs with 1 ns steps.

The node named in these time-step messages (iref_en) is never the one at fault. Removing nc_div2 or adding
rshunt removed the failure, while nothing on the enable net changed.

## Fix

Both benches now start as the chip does, with no DC operating point of their own. The supply ramps from
0 to vdd in 5 ns with every code line following it at its level (1 kohm and 0.5 fF on each line) and
iref_en low, and iref_en rises at 6 ns. In the osc bench the MMD's clock gate and first cell are held
until the ring starts, as the logic holds the MMD while the ring is stopped. The osc bench runs trap
with a 25 ps step limit up to 50 ns, past the ramp, the enable edge and the header's turn-on, then pins
that state with .ic and lets the reference settle for 100 ns with a 100 ps limit. This costs 11 to 14
CPU s. The dac bench runs 106 ns with a 100 ps limit and rshunt, once at the first point of each
sweep, and gives the last point to the sweep as nodesets.

Each bench then checks the reference's state, with the loop bench's windows for vbp, vbn and the sense
node sn, and requires vbp to move less than 5 uV over the last 10 ns of the start-up. The dac bench
checks the windows at every sweep point, because a point that falls back to source stepping could land
the reference elsewhere. Its prop sweep fell back at about 11 prop switchings at ff in eighths of a
count, and once failed there (at 6.625 counts), so it now runs in 32nds, which take 1 CPU s and need no
fallback at any corner. A copy of nc_iref without the kick device Nk (vbp stays at 0.726 V) failed the osc
bench, and one without the sense pull-down Nss (kick left on, vbp 0.290 V) failed both benches, all at ff.

The start-up settles at the drift codes of the osc bench (band 255, fine 256, prop 8) with the ring
stopped, so the transient needs no code change before the ring starts, and the hold is released as the
ring starts. The osc transient keeps its step control (trap, reltol 1e-4, KLU, 10 ps step limit).

nc_div2's floating oa and ob with the clock stopped were left as they were here, since that cell belongs to
the divider's own benches. nc_div2 has since become a static master-slave whose nodes all sit at a rail with
the clock stopped (div2-stopped-clock.md). The start-up stack of nc_iref while it is disabled still stands
against the rule that every storage node is defined with the ring stopped.
