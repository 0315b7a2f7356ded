# Operating point of the oscillator bench

## What was seen

The DCO deck with `.option klu` found its operating point at tt only after dynamic
gmin stepping that printed singular-matrix warnings on internal device nodes (the
fine load's helper, the ring stacks, a tap buffer), so every run was refused by the
log check. The same deck on the default solver went through the same gmin stepping
with no warning. At ff the operating point failed on both solvers, through gmin and
source stepping, with the ring stopped and fine and prop at 0 and with band 0 or
band 255 (schematic, osc deck, ff). With the plate hold in the bank and rshunt, the
operating point at ff still failed at band 191, and converged at band 255.

## Cause

With KLU the intermediate matrices of gmin stepping are singular on nodes held only
by off devices, which the default solver pivots around. At -40 C those nodes carry
so little subthreshold current that Newton cannot pin them at all. With the ring
stopped n2 sits at vss, so an off capacitor on n2 has its switch off and its hold
PMOS off too, and its plate is one of those nodes.

## Fix

The osc bench finds the operating point on the default solver with
`.option rshunt=1e10`, at band 255 with fine and prop at 0 and the ring stopped, so
that every plate is grounded. It pins every node voltage with `.ic`, runs the
transient on KLU with the same rshunt, and loads the wanted codes 0.45 ns before
the ring starts. The shunt gives an operating point at ff. On the whole
top it moved the period at tt by 0.0002 ps, far less than a fine LSB, and we have
not measured its effect on this deck apart.
