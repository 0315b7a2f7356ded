# Start-up drift that the bank does not cause

## What was seen

With the plate hold in place the osc bench still read about 1000 ppm of period drift
from 2 to 20 ns after a start: 999 ppm at tt and 987 ppm at ff at band 191, fine 0
(first window plan), and 1047 ppm at tt, 397 ppm at ss and 959 ppm at ff at band
224, fine 256 (present plan, vbp up 1.54, 1.20 and 1.34 mV between the two drift
windows). Over the same 20 ns at tt the period rose from
346.04 to 346.54 ps in 2 ns steps that shrank like an exponential of 4 to 5 ns,
and vbp rose from 304.2 to 306.0 mV along with it. At ff vbp rose 1.2 mV between
the two drift windows.

## Cause

Starting the ring pulls its full current through the header, and the gate
capacitance of the header kicks vbp down. nc_iref then brings vbp back with a time
constant of a few nanoseconds, and the ring's current, so its frequency, follows.
The off plates are not part of it: they follow their nodes, and their mean level
stayed within a few millivolts of the node's. With the plates left floating on
purpose the drift at tt rose only to 1195 ppm, with the same 1.54 mV on vbp.

## Fix

None in the bank. The bench prints drift_vbp_mv beside drift_ppm, so that the part
that belongs to the bias can be told apart. A fine step moves vbp too (about 1.3 mV
from fine 0 to 511 at tt), which is why the bench changes the fine code only at
the slowest band and gives it four periods to settle.
