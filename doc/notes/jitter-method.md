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
expected periods give for 6.0 GHz. It runs at reltol=3e-4, because at 1e-3 it stopped at ff on a time
step too small. The band whose period lies nearest 166.7 ps is taken, fine 256 and
prop at rest. The estimate is made at the frequency that this band gives, and the record states it.

## Impulse sensitivity

Two transients of the same deck start from one operating point and share their step control: a plain
run and a kicked run. The ring starts 0.2 ns into the run and the first kick comes 0.8 ns later, when
the period has settled to 0.01%. The kicked run carries 12 triangular current pulses a ring node (4 ps
wide, 0.3 fC), one node after the other, each 1.5 + 1/12 periods after the one before, so the kicks on
a node land once on every twelfth of the cycle. The count must not share a factor with count / 2 + 1:
ten kicks would land on five phases only, and the kick plan refuses such a count. Every pulse is placed in both decks, with zero charge in the plain one,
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
1e-3, with a maximum step of 2 ps. A kick also moves slow nodes such as the header's vr, whose recovery keeps shifting the phase
after the window closes. Windows of 0.8 to 1.4 and of 0.8 to 1.9 periods after the kick gave shifts
that differ by up to 12 fs of 400, so that part is missing from the sensitivity at the 3% level.

## Noise envelope

At 16 evenly spaced points of the plain run's last cycle, a noise deck holds every node of the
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
row. CPU figures come from a machine shared with other benches (load 5 to 6 of 8 cores).

| Corner (run) | Band, DCO | a2 (rad^2 Hz) | a3 (rad^2 Hz^2) | L at 1, 10, 100 MHz (dBc/Hz) | Period jitter | High pass 2 MHz, 10 MHz | CPU |
|---|---|---|---|---|---|---|---|
| ss (jit_G_ss) | 14, 5.986 GHz | 12629 | 9.27e9 | -79.6, -101.7, -122.0 | 172 fs | 2.49, 1.18 ps | 184 s |
| tt (jit_G_tt) | 49, 5.987 GHz | 7591 | 7.64e9 | -81.2, -103.8, -124.2 | 133 fs | 2.00, 0.93 ps | 205 s |
| ff (run_ff1, 20 kicks) | 122, 5.990 GHz | 4466 | 5.09e9 | -83.2, -106.0, -126.5 | 102 fs | 1.56, 0.72 ps | 257 s |

These rows were made with a maximum step of 1 ps and the detector method before
doc/notes/jitter-detector-ff.md, which stopped at ff, so the ff row is the older run_ff1 with 20 kicks
a node, made before the detector was added to the estimate. The model bench now runs the estimate at
every corner, and its figures are in the table of the next section.

The current reference is the largest source at every corner (at ss -81.0 dBc/Hz at 1 MHz, against
-88.0 for the ring stages and -89.0 for the fine load). Its small devices set the header's and the
fine load's currents through vbp and vbn, so their relative noise reaches the ring's current almost
whole. Doubled kicks departed 0.8% (tt) and 1.1% (ss) of the largest shift from twice the single
ones. The plot in doc/plots comes from the model bench's run sim2_model_ss (`signoff sim
signoff/nookclock.toml model --corner ss`), drawn by tools/plot_phase_noise.py from the record
jitter_ss/phase_noise_ss.json in that run's folder.

## Kick count and cost

Twelve kicks a node instead of twenty, the first kick 0.8 ns instead of 1.5 ns after the ring starts,
operating points by source stepping and the band search at reltol=3e-4 moved the figures by less than
3%. The kick runs of the detector stop 10 ps after the reading, which gives exactly the same readings.
The baseline runs used the code before these changes, on the same netlists.

| Corner | Runs | a2 | a3 | L(1 MHz) | CPU |
|---|---|---|---|---|---|
| ss | jit_base_ss, then jit_G_ss | 12666 to 12629 (-0.3%) | 9.225e9 to 9.267e9 (+0.5%) | -79.61 to -79.61 dBc/Hz | 273 to 184 s |
| tt | jit_base_tt and jit_G_tt, side by side | 7819 to 7591 (-2.9%) | 7.866e9 to 7.640e9 (-2.9%) | -81.06 to -81.18 dBc/Hz | 280 to 205 s |

The two tt runs ran at the same time, so their CPU figures compare directly (-27%). The ss baseline ran
on a less loaded machine than jit_G_ss, so its reduction is if anything understated. Side by side on the tt runs, the parts went as follows:
band search 31 to 18 s, impulse sensitivity 167 to 108 s (plain run 71 to 48 s, kicked 68 to 42 s,
doubled 25 to 18 s), noise envelope 18 to 18 s and detector 62 to 58 s. The operating points by
source stepping took 0.5 to 0.6 s where the loop's order of Newton and gmin stepping first took 3 s
at tt and 8.5 s at ss.

Fewer kicks were tried at ss and rejected. Eight kicks a node (runs jit_C_ss and jit_D_ss) gave a2 and
a3 6 to 7% low and L(1 MHz) of -79.87 and -79.89 dBc/Hz. Taking every other kick of a twenty-kick run gave 4% low, and
every fourth kick 23% low.

With the planted half-charge kick (tests/faults/jitter_kick_charge.patch) the present estimate still
stops at ss on the charge check, "kick 0 on xdco.n1: 1.5e-16 C injected, 3e-16 C planned" (run
jit_fault_charge_ss).

## The estimate in the model bench

The model bench runs the estimate at its own corner or point, after the block fits, and keeps the
record as jitter_CORNER/phase_noise_CORNER.json in its run folder. No bench reads a recorded estimate.
To fit the bench's budget of 12 CPU minutes a corner, four changes cut the estimate's cost:

| Change | Effect on the figures | CPU | Runs |
|---|---|---|---|
| maximum step of the plain, kicked and doubled runs 2 ps instead of 1 ps | ss: a2 -0.4%, a3 -0.9% | plain 62 to 28 s, kicked 45 to 29 s, doubled 19 to 11 s | jit_base_ss against ring_step2_ss |
| 16 bias points instead of 20 | ss: a2 -0.2%, a3 -0.3% (12 points: -2.4%, -2.6%) | about 4 s | env_points_ss |
| detector runs from one ramped state with shared breakpoints | the method of doc/notes/jitter-detector-ff.md | detector at ss 42 s, where the part before took about 80 s (by difference in run base_model_ss) | det_C_ss |
| 8 decision instants instead of 12 | detector sigma +1.6% at ss, +0.4% at ff | 42 to 32 s at ss, 39 to 26 s at ff | det_points8_ss, det_points8_ff |

A maximum step of 4 ps cost the same as 2 ps (plain 27 s, kicked 28 s, run ring_step4_ss), since the
step control then sets the step. Each pair of runs ran beside one other job of ours on a machine
shared with other benches, so the CPU figures compare only roughly.

The whole estimate against the method before, on the same netlists:

| Corner | Method before (run) | Estimate in the bench (run) | a2 | a3 | L(1 MHz) | Detector sigma | CPU |
|---|---|---|---|---|---|---|---|
| ss | jit_base_ss | sim2_model_ss | 12629 to 12558 (-0.6%) | 9.267e9 to 9.156e9 (-1.2%) | -79.61 to -79.64 dBc/Hz | 0.302 to 0.299 ps | 261 to 120 s |
| tt | jit_base_tt | sim2_model_tt | 7591 to 7798 (+2.7%) | 7.640e9 to 7.850e9 (+2.7%) | -81.18 to -81.07 dBc/Hz | 0.218 to 0.207 ps | 223 to 130 s |
| ff | run_ff1 (20 kicks, 1 ps step, no detector) | sim2_model_ff | 4466 to 4324 (-3.2%) | 5.09e9 to 4.92e9 (-3.4%) | -83.2 to -83.35 dBc/Hz | assumed 1 ps to 0.156 ps | 181 s |

The method before took band 53 at tt and band 14 at ss, as the bench did. Its tt run ran beside the
bench's ss run. The tt detector falls by 5% and the ss one by 1% with the shared breakpoints and the
slope over +-0.05 ps, which remove a bias of the method before, not with the cuts. The ff row of the
method before is an older run on older code, so it compares only roughly. The bench's ff run ran on
a machine loaded to more than 8 of 8 cores, and its CPU figure is high for that reason (164 s in an
earlier run of the same code, bench_ff, which gave the same figures). Every figure is an estimate
from simulated sensitivities and device noise.

In the whole bench the estimate is the third largest part. The MMD fit and the runs of the model
cost more:

| Corner (run) | DCO fit | MMD fit | Detector fit | Noise estimate | Model runs | Bench |
|---|---|---|---|---|---|---|
| ss (sim2_model_ss) | 78 s | 164 s | 10 s | 120 s | 291 s | 673 s |
| tt (sim2_model_tt) | 105 s | 202 s | 11 s | 130 s | 267 s | 720 s |
| ff (sim2_model_ff) | 130 s | 278 s | 17 s | 181 s | 300 s | 909 s |

The ff bench stays under 40% of its 40-minute time-out (960 s) with 5% to spare on that machine, but
not within 12 CPU minutes. The MMD fit runs nine copies of nc_mmd for 43 DCO edges, and its cost
would fall by about four ninths if the counts of codes 3, 5, 6 and 7 came from the bit weights of
codes 1, 2, 4 and 8, as those of 9 to 15 already do. The bandwidth pool (119 to 136 s) and the 1 ms
run (96 to 117 s) are most of the model runs. In the estimate, the kicked and doubled runs repeat
the plain run's first 1.0 ns of ring start. Starting them from the plain run's state there would
save about a tenth of the kicked run and a quarter of the doubled one, which was not tried.

![Phase noise by source at ss](../plots/phase_noise.png)

## Detector timing noise

The record also carries the detector's input-referred timing noise, which sets the model's tracking
bandwidth. A deck of nc_refbuf, the MMD's output stage on fb and the StrongARM with its SR latch
(each input through 1 kohm with 30 ps edges) gives one reference and one fb edge. The supply is
ramped up once with uic, because the deck has no operating point, and every later run starts from
the node voltages of that run at 0.37 ns, just ahead of the edges. A bisection over fb's delay finds
the flip point (fb 7.10 ps behind the reference at the sources at ss, 4.40 ps at ff), and fb is then
placed 0.3 ps behind it.

The edges ahead of the StrongARM's ramps (the buffer's a, b and pd_clk, and fb's driver, fb and fbb)
are each held at their crossing of half the supply, and the node's noise from 1 MHz to 100 GHz is
divided by its slope. Holding an edge's noise at its stationary value overstates it.

The decision takes the ring's method. rp - rn is read where it first parts by 5% of the supply.
Runs with fb 0.05 ps either side of that delay give the gain from fb's timing to the reading, and
kicks of 2 aC (1 ps wide) on xp, xn, rp, rn, gp and gn at 8 instants from 5 ps before the clock
falls to the reading give the gain from charge on each node. A run with fb 0.6 ps behind the flip
point must read between 1.6 and 2.4 times the parting (1.90 at ss, 1.75 at ff), and doubled kicks at
the middle instant must stay within 10% of twice the single ones. Every one of these runs carries
the pulse corners of a kick at every instant and of fb's edge at every delay, so that all of them
take the same breakpoints (doc/notes/jitter-detector-ff.md). At the same instants the
deck is held, those six nodes are shorted for noise, and .noise at 1 GHz with every node and every
pair of nodes as output gives each device's signed noise current into them. Each device's white
noise then adds S/2 times the integral of its squared gain, referred to fb's timing.

The two parts are summed in power. The decision window starts before the clock falls, so the last
stage of the reference buffer is counted in both, which errs on the high side. Flicker noise of the
detector is not in it.
