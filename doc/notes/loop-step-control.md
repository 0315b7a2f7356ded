# Transient step control for the loop decks

Every loop deck (block fits, settling run, transistor run) uses one step control:

    .option method=trap reltol=1e-4 chgtol=1e-16 itl1=2000
    .include NAME.ic      (every node pinned to an operating point found at reltol=1e-3)
    set xtrtol=7          (in .control, before tran)
    tran 1p STOP 0 100p

The reasons are four failures met while setting the decks up.

## Charge tolerance

The settling-run deck (nc_refbuf and nc_bbpd on transistors) stopped on the first rising reference edge with "Timestep too small ... trouble with node ref_in". The default chgtol of 1e-14 C is larger than the whole charge of a node in this kit (1 fF at 0.7 V is 7e-16 C), so the truncation-error test let the step grow through the StrongARM's regeneration and Newton could not recover. With chgtol=1e-16 the detector runs. A looser reltol (1e-3) fails the same way with that chgtol. On a 100-cycle phase sweep of the detector (fb walking 0.6 ps a cycle through the reference edge, tt) the decision flipped at a phase error of 5.34 ps, against 5.30 ps with a 0.5 ps maximum step, with 41 times fewer time points.

## Operating point

With reltol=1e-4 the operating point of the DCO failed (gmin and source stepping both gave up) at some codes, and more Newton iterations (itl1=2000) cured that. With the MMD in place it failed at every setting we tried (itl1 up to 5000, vntol 1e-5, gmin 1e-10, more gmin and source steps): the fb shaper's cells hold dynamic nodes that only leakage defines while the ring is stopped. At reltol=1e-3 it converges. Every loop deck therefore runs twice: a first ngspice run finds the operating point at reltol=1e-3, and the transient's own operating point is then computed with every node voltage pinned by .ic to that solution and released at the first step. Pinning with uic instead does not work, because the kit devices start from zero charge and the first step moves every node.

## trtol under XSPICE

Any XSPICE device (the d_cosim logic, the bridges) makes ngspice lower trtol from 7 to 1 for the whole circuit, so the loop runs would step differently from the block fits that feed them. `set xtrtol=7` keeps the default everywhere.

## Accuracy of the DCO period

The fits must give the transistor run codes that hold 6.0 GHz to about one fine LSB (1.2e-4), so the step control must err the same way in the fits and in the loop. We measured one DCO at three codes (band 224, fine 256 and 288, prop 8 and 15) under several controls, tt, 6 ns of simulation each, with a development version of the DCO:

| Control | Time points | CPU s | Periods (ps) | Error against the reference |
|---|---|---|---|---|
| reference: reltol 1e-3, chgtol 1e-18, trtol 1, 0.25 ps maximum step | 28,110 | 322 | 169.875 170.717 170.344 | |
| reltol 1e-3, chgtol 1e-17, trtol 7 | 2,910 | 63 | 170.036 170.830 170.589 | +0.16, +0.11, +0.25 ps |
| reltol 1e-3, chgtol 1e-17, trtol 1 | 8,038 | 107 | 169.890 170.736 170.363 | +0.015 to +0.020 ps |
| reltol 1e-3, chgtol 1e-17, trtol 7, 2 ps maximum step | 4,302 | 61 | 169.926 170.771 170.397 | +0.051 to +0.054 ps |
| reltol 1e-4, chgtol 1e-16, trtol 7 (chosen) | 5,090 | 69 | 169.915 170.762 170.391 | +0.040 to +0.047 ps |

The chosen control errs by a nearly constant 0.04 ps (2.6e-4 of the period), which the fit carries into the settling run and which the transistor run repeats, and its slopes (fine and prop) are within 0.6% of the reference. The loose control in the second row errs by different amounts at different codes, up to 1.5e-3, which would put the transistor run 8 LSB off its fitted code. A 2 ps maximum step is as good, but it would also hold the step at 2 ps while the ring is stopped before the start, which makes the transistor run's start-up sequence about ten times as expensive.
