# Phase noise of the ring from kicks and .noise along the cycle

ngspice has no periodic noise analysis and its devices make no noise in a transient, so the DCO's
phase noise is an estimate from simulated sensitivities and device noise. We split it the usual way:
how far a unit of charge on a ring node moves the later edges (the impulse sensitivity), and how much
noise current each device drives into each ring node at each point of the cycle (the noise envelope).
`nookclock/jitter.py` does both at one corner, and `python -m nookclock.jitter --corner ss --out DIR`
prints the result.

## Operating codes

A short run of the DCO deck (nc_iref, nc_dco, div2 with the clock buffer and tile load, and the MMD's
clock gate and first cell) measures three bands at fine 256 around the band that the oscillator bench's
expected periods give for 6.0 GHz. The band whose period lies nearest 166.7 ps is taken, fine 256 and
prop at rest. The estimate is made at the frequency that this band gives, and the record states it.

## Impulse sensitivity

Two transients of the same deck start from one operating point and share their step control: a plain
run and a kicked run. The kicked run carries 20 triangular current pulses a ring node (4 ps wide,
0.3 fC), one node after the other, each 1.55 periods after the one before, so the kicks on a node
walk once across the cycle. Every pulse is placed in both decks, with zero charge in the plain one,
so that both runs see the same breakpoints. We take the crossings of n1, n2 and n3 at half the supply
in both directions, pair each edge of the kicked run with the plain run's, and read the shift that a
kick adds as the mean offset of the edges from 0.8 to 1.4 periods after it, less that of the edges
before it. The shift divided by the charge is the sensitivity in s/C (fs/fC), positive when the
edges come later. The phase of a kick is its time after the plain run's last rising n1 crossing,
as a share of that period.

Three checks stop the estimate when the kicks are wrong:

| Check | Fails when |
|---|---|
| charge of every pulse, integrated from the source's own current in the run | it is more than 2% off the planned charge |
| node step at the end of every pulse, kicked run against the plain run read at the accumulated shift | the node moved against the charge |
| a third run with the kicks on n1 at twice the charge | the shifts depart from twice the single ones by more than 5% of the largest shift |

At ss both runs gave the same shifts within 1 fs at reltol=1e-3 as at 1e-4, so the kick runs use
1e-3. A kick also moves slow nodes such as the header's vr, whose recovery keeps shifting the phase
after the window closes. Windows of 0.8 to 1.4 and of 0.8 to 1.9 periods after the kick gave shifts
that differ by up to 12 fs of 400, so that part is missing from the sensitivity at the 3% level.

## Noise envelope

At 20 evenly spaced points of the plain run's last cycle, a noise deck holds every node of the
circuit at its transient voltage through a 1 MH inductor to a DC source. The inductor fixes the
operating point and is open at every noise frequency, so the small-signal circuit is the transient's
own linearisation at that instant. Each ring node is also shorted for noise through a noiseless
1 ohm and 1 F, so its noise voltage is the noise current that the rest of the circuit drives into
it, with the ring held. The current reference, the header node vr, the fine load's vg and vgp and
the stack nodes stay free, so noise reaches the ring through them as it does in the circuit.

Each point runs .noise (default solver) with each ring node as output and with the three
differences of ring nodes as output. The optional last argument keeps every device's contribution,
flicker apart, so the single outputs give each device's power into each node and the differences
give the sign of its current into one node against another. The node that a device drives hardest
is taken positive. A device of the current reference or of the fine load's bias ahead of vg moves
both fine-load branches together, so its current into n2 has one sign while n1 is high (the
pull-down branch conducts) and the other while n1 is low. The estimate uses that rule for those
devices, because a noise run at one instant cannot see a sign change from one instant to another.

## Combination

For each device the effective sensitivity is the sum over the three nodes of the sensitivity times
its signed noise amplitude. With f0 the DCO frequency:

| Part | Density used | Coefficient (S_phi one-sided, rad^2/Hz) |
|---|---|---|
| flicker | 1/f part at 1 MHz, times 1 MHz | a3 = f0^2 (cycle mean)^2 |
| white, slow part | thermal at 1 MHz | a2 += f0^2 (cycle mean)^2 |
| white, mixed down from the harmonics | thermal at 1 GHz | a2 += f0^2 (mean square less square of mean) |

The sources are summed by group: ring stages, ring header, fine load, band switches, current
reference, taps and loads, and the code lines' 1 kohm drivers. For the loop model the record gives
S_phi(f) = a2/f^2 + a3/f^3 at the DCO, L(f) = S_phi/2, the period jitter sqrt(a2 / (2 f0^3)) of
independent periods, and h0 = a2/f0^2 and h-1 = a3/f0^2 of the fractional frequency.

Taking the bias network's thermal noise at 1 MHz is pessimistic above the corner of its filters
(vbp's 1 pF and the header's 200 fF), which lies in tens of MHz. Taking the harmonics' density at
1 GHz is pessimistic too, since the bias paths filter more at 6 GHz.

## Results

Hand runs of `python -m nookclock.jitter` on the schematic netlists, fine 256 and prop at rest. Every
figure is an estimate from simulated sensitivities and device noise. The last two columns put the DCO
noise alone through a first-order high pass, only to show its size, since the loop model shapes the
row.

| Corner (run) | Band, DCO | a2 (rad^2 Hz) | a3 (rad^2 Hz^2) | L at 1, 10, 100 MHz (dBc/Hz) | Period jitter | High pass 2 MHz, 10 MHz | CPU |
|---|---|---|---|---|---|---|---|
| ss (run_ss4) | 14, 5.986 GHz | 12732 | 9.28e9 | -79.6, -101.7, -121.9 | 172 fs | 2.50, 1.19 ps | 239 s |
| tt (run_tt1) | 49, 5.987 GHz | 7825 | 7.84e9 | -81.1, -103.7, -124.0 | 135 fs | 2.03, 0.95 ps | 239 s |
| ff (run_ff1) | 122, 5.990 GHz | 4466 | 5.09e9 | -83.2, -106.0, -126.5 | 102 fs | 1.56, 0.72 ps | 257 s |

The current reference is the largest source at every corner (at ss -80.9 dBc/Hz at 1 MHz, against
-87.9 for the ring stages and -89.2 for the fine load). Its small devices set the header's and the
fine load's currents through vbp and vbn, so their relative noise reaches the ring's current almost
whole. Doubled kicks departed 1.1 to 1.3% of the largest shift from twice the single ones. The tt
and ff runs were made before the detector's edges were added to the estimate, which does not touch
the DCO figures (the ss run gave the same DCO figures both ways). The plot in doc/plots comes from
run_ss4.

![Phase noise by source at ss](../plots/phase_noise.png)

## Detector timing noise

The record also carries the detector's input-referred timing noise, which sets the model's tracking
bandwidth. A deck of nc_refbuf, the MMD's output stage on fb and the StrongARM with its SR latch
(each input through 1 kohm with 30 ps edges, the supply ramped up with uic because the deck has no
operating point) gives one reference and one fb edge. A bisection over fb's delay finds the flip
point (fb 7.10 ps behind the reference at the sources at ss), and fb is then placed 0.3 ps behind it.

The edges ahead of the StrongARM's ramps (the buffer's a, b and pd_clk, and fb's driver, fb and fbb)
are each held at their crossing of half the supply, and the node's noise from 1 MHz to 100 GHz is
divided by its slope. Holding an edge's noise at its stationary value overstates it.

The decision takes the ring's method. rp - rn is read where it first parts by 5% of the supply.
A second run with fb 0.6 ps behind the flip point gives the gain from fb's timing to that reading
(1.9 times the parting at ss, so it is linear), and kicks of 2 aC (1 ps wide) on xp, xn, rp, rn,
gp and gn at 12 instants from 5 ps before the clock falls to the reading give the gain from charge
on each node. Doubled kicks at the middle instant must stay within 10%. At the same instants the
deck is held, those six nodes are shorted for noise, and .noise at 1 GHz with every node and every
pair of nodes as output gives each device's signed noise current into them. Each device's white
noise then adds S/2 times the integral of its squared gain, referred to fb's timing.

The two parts are summed in power. The decision window starts before the clock falls, so the last
stage of the reference buffer is counted in both, which errs on the high side. Flicker noise of the
detector is not in it.
