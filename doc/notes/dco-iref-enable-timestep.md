# Time step failure after enable at ff

## What was seen

With the core's compensation capacitor Cc at 50 fF, the ff run stopped with
"timestep too small, trouble with node en" 1.5 ns after the enable edge at 0.665 V.
With 100 fF and a kick device on vbp it failed the same way at ff, and at tt 7 ns
after the enable edge at 0.665 V. Trap with
a 10 ps maximum step, or gear, ran through, and so did Cc at 200 fF. The first
cell failed in the same way at ff after its enable edge.

## Cause

Not found. The stop comes while the start-up kick is on and the core and vbn are
still rising, and no waveform shows a fast event there. The node named in the
message (en) only drives gates through 1 kohm.

## Fix

Cc stays at 200 fF (times rfac and cfac as every capacitor), which runs at all
three corners with trap and a 1 ns maximum step, and keeps the core start within
the 64 ns budget (51 ns at ss). A change of the cell must be rerun at ff before it
is trusted.
