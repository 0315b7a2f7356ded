# Tracking bandwidth from the jitter transfer

## What was seen

The model bench took the bandwidth where the raw transfer from a white reference stimulus to fb's phase first
fell below 1/√2. With a 1 ps rms stimulus and 40,000 cycles a run, two seeds of the same setting (kick 3,
shift 5 at tt, N = 24) read 1.95 and 6.97 MHz, and kick 4, shift 5 read 1.08 and 7.97 MHz (hand runs
`/work/runs/track/scratch/s1`, model with device noise). One run at ss could not be read at all, because the
first bin above DC was already under −3 dB.

Fitting the loop's linear transfer to the measured one steadied the figure, but on a linear loop with a known
answer (gain 0.05 a cycle, integral ratio 0.08, 4.69 MHz) the fit read 4.28 MHz, with the integral ratio at
0.066. With 128-point segments it read 3.5 to 3.7 MHz.

## Cause

The loop's own phase noise swamps the stimulus's share of fb's phase. At tt the DCO walks 0.66 ps a cycle and
the tracking kick pulls the phase back at 0.16 ps a cycle, so the phase wanders 3.4 ps rms, against a 1 ps
stimulus spread over 62.5 MHz. The coherence near the −3 dB point is a few percent, so a single bin scatters by
tens of percent and the first crossing lands wherever one bin dips.

The fit's bias came from the Hann window of Welch's method. It multiplies the loop's impulse response by the
window's autocorrelation, which smooths the transfer over a few bins and flattens the small peak that the
integral path makes near DC. A bare closed-loop transfer fitted to that smoothed curve needs a smaller integral
ratio and comes out low.

## Fix

`nookclock.tracking.bandwidth` pools the cross and auto spectra of all runs, weights each bin by the spread
its coherence gives, and fits the linearised loop, a gain and an integral ratio with two cycles of delay, to
the complex transfer up to 40 MHz. The model is compared with the measurement as Welch's window sees it
(`welch_view`), so a noiseless run of a known loop reads its corner exactly, and the bandwidth is the −3 dB
point of the fitted loop. A transfer the loop cannot explain, such as a response of the wrong sign, fails on
its reduced chi-square. The model bench pools eight runs of 40,000 cycles and prints the figure of each half
of the pool next to it.
