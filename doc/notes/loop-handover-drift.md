# Transistor run walked away from its hand-over phase

## What was seen

The first transistor run of the new loop bench at tt (schematic, tran_tt, hand-over state taken 3.5 ns
after the ring started) read late at every edge. The phase error grew by 1.25 ps a reference cycle from
+0.2 ps, every prop kick stayed at -3 units, and the run failed its checks (no sign change before the
step, late decisions after the reference moved late, and no prop response to fit on the waveform).

## Cause

The hand-over run's period was still rising 320 ppm in 1.5 ns when its state was taken. After the ring
starts, the reference's vbp is pulled off and comes back over tens of ns through its 1 pF filter, and the
ring's header current, and with it the period, follows vbp. The transistor run inherits that recovery, a
drift of about 300 ppm in a reference cycle, which a tracking kick of 3 units (about 40 ppm) cannot hold.

## Fix

The hand-over run lasts 20 ns before its state is taken. The fine fit takes the same drift out of its law
with a term linear in time, fitted on a window whose codes it repeats at the end.
