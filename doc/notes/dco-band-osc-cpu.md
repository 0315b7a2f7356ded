# CPU of the oscillator bench at ff

## What was seen

The first window plan of the osc bench, with windows of a fixed length in
nanoseconds stretched by a factor for each corner and the drift run at band 191,
took 308 CPU s at tt and 478 CPU s at ff, over the 6 CPU minutes that a corner
may take.

## Cause

The deck costs about 270 time points a DCO cycle at every corner, so its cost goes
with the number of cycles, not with simulated time. At ff the 20 ns drift run alone
was 94 cycles at band 191 (4.7 GHz) and half the run's time points, and the fast
bands held more cycles than the measurement needed.

## Fix

Each window is now set in periods (settling and measured periods) from an
expected period at each corner, the drift run sits at band 224 with fine 256, which
is slower, and the prop unit is measured right after the drift run so that no extra
fine step is needed. At ff the bench reads the band step at both ends and at the
major carry (127 to 128) only. At tt and ss, which cost less, it also reads the
carries into bits 5 and 6.

This was not enough at ff. Three runs of one plan at ff took 329, 355 and 367 CPU s,
and a run with a little less settling took 380 CPU s (signoff sim, one corner at a
time, on a shared machine), so the spread comes from the load on the machine, not
from the plan. The plan then took 347 CPU s at tt and 263 at ss in runs made at the
same busy time.

## Second fix

The drift run now sits at the slowest band with the fine code in mid-range (band 255,
fine 256), and the prop windows follow it at the same codes. The fine code moves once
to 511 at band 255, which is read there with four periods of settling, before the
jumps to bands 127 and 0. The plan holds 126, 109 and 136 DCO cycles at tt, ss and ff,
against 129, 110 and 141 before, and its first 20 ns are 46, 32 and 75 of them.
The operating point gave way to the start-up runs of the reference (see
dco-ff-start-up.md), which cost 11 to 14 CPU s at each corner against 5.5 s for the
old operating point at tt.

We also tried the drift run at band 255 and fine 511, whose last window gives the
period there, and the prop windows at the same codes. That plan held 127 cycles at
ff, but a prop step at fine 511 moved the period only 2.7 ppm a unit at tt against
13.0 at fine 256, and less in one direction than in the other, so the prop unit read
there says nothing about the loop's working range.

The cost is still set by the cycles, about 1.3 CPU s each at tt and ss and 1.7 at
ff, where the transient took about 235 of the bench's 250 CPU s. So the bench meets its
6 CPU minutes at every corner in the runs below, but the ff run has no margin on a
machine 1.5 times as busy, as the runs of the first fix met. A real cut at ff needs
fewer cycles in the drift run, which 20 ns at 3.8 GHz does not allow.

| Corner | DCO cycles | CPU s, signoff sim |
|---|---|---|
| tt | 126 | 174.9 |
| ss | 109 | 143.8 |
| ff | 136 | 249.6 |

## Looser step control, tried

A hand run at ff (osc_base_ff) took 231 CPU s, 219 s of it in the transient with 37329 time points.
The same transient deck at reltol=2e-4 instead of 1e-4 took 167 CPU s with 28363 time points, and
moved the band steps by less than 0.5% and the fine LSB by 0.1%, but the prop unit from 11.53 to
13.45 ppm and the drift from 289 to 305 ppm. The prop unit is a difference of about 160 ppm across
14 units in one window pair, so step-control error of a few tens of ppm shows in it directly. The
bench keeps 1e-4, and the ff run keeps no margin on a busy machine.
