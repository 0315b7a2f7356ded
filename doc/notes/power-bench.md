# Power bench

The power bench (`nookclock/power.py`, deck `benches/power/power.sp`) runs the whole analog top on
transistors at 3.0 GHz out and reports the supply power of each block. The specification's row
holds the total to 12 mW at tt, and the power budget is 5 mW.

## How it runs

We want the DCO at 6.0 GHz without the loop, so the bench first runs the DCO alone with its loads
(current reference, divide-by-2, clock buffer into 100 fF, and the MMD's input stage) at bands 32
and 72 with fine 256 and prop at rest. It interpolates the period linearly in the band code and
takes the nearest band at fine 256 as the lock codes. The search uses the loop's DCO deck
(`benches/loop/band.sp`), with the ring starting 0.1 ns into the run as in the power run.

The power deck then builds its top from `spice/nookclock.sp` itself, as `nookclock_power`, with a
supply pin for each block instance, so the two never differ in wire loads or ports. Each pin
takes vdd through a zero-volt sense source. The reference comes through 1 kohm with 30 ps edges,
the codes are static lines through 1 kohm, the MMD runs at N = 24, and the tile clock drives
100 fF. ref_clk, early and fb each carry one flop pin of the logic (0.59 fF). The ring and the MMD
start together 0.1 ns into the run, and power is averaged over the one reference cycle from
1.6 to 5.6 ns.

The bench fails, and prints no total, when:

- the operating point fails or the current reference is not in its running state,
- the DCO or the tile clock has fewer than three rising edges in the window (a stopped ring),
- either is more than 1% off 6.0 or 3.0 GHz,
- fb does not stay high for N - 9 = 15 DCO cycles in its first whole pulse (the MMD's shape at N = 24),
- the blocks do not add up to the supply within 0.1%, which catches current that passes no sense source.

The window opens 1.5 ns after the start because the MMD's first fb pulse rises about 2.7 ns after
the start and falls 2.5 ns later, and that fall must lie inside the run.

## Results at tt

`signoff sim signoff/nookclock.toml power --corner tt` on the schematic netlists, with the step
control and operating points described below, gave band 52, fine 256, prop 8 and ratio 24, in
49 and 52 CPU s in two runs with the same figures.

| Block | Power (mW) | Budget group | Group budget (mW) |
|---|---|---|---|
| nc_dco (ring, banks, fine load, tap buffers) | 1.223 | ring and loads | 2.0 |
| nc_div2 | 0.037 | div2 and clock buffer | 1.2 |
| nc_clkbuf into 100 fF | 0.240 | div2 and clock buffer | |
| nc_mmd | 0.036 | MMD | 0.8 |
| nc_bbpd | 0.002 | detector and reference buffer | 0.4 |
| nc_refbuf | 0.001 | detector and reference buffer | |
| nc_iref | 0.083 | current reference | 0.1 |
| Total | 1.622 | | 5.0 with the logic's 0.5 |

The DCO ran at 6.0231 GHz (+0.38%) and the tile clock at 3.0115 GHz. Over the window the DCO
period moved 214 ppm from the first half to the second, and the DCO's power by 0.01%. The DCO
period is within 0.05% of its later value from the first cycle after the start, so the 1.5 ns
before the window is there for the fb check alone. The logic is not in the deck, so its power is
not counted. The current reference is the block nearest its budget, at 83%.

The row is at tt only, and the bench does not run through at the other corners. At ss the
search's first window holds two DCO edges, and at ff the band extrapolated from bands 32 and 72
(band 124) leaves the DCO 1.1% slow. Hand runs at ss and ff stopped there both before and after
the changes below.

## Step control

Both runs take reltol=5e-4 where the loop decks take 1e-4, and the search shares the power run's
step control so that the band it picks holds in the power run. We compared step controls by
rerunning one power deck at tt (band 52) with only its options changed.

| reltol | Time points | CPU s | DCO (GHz) | div2 (mW) | Total (mW) |
|---|---|---|---|---|---|
| 3e-4 | 4430 | 55 | 6.0244 | 0.0372 | 1.6215 |
| 5e-4 | 3365 | 41 | 6.0231 | 0.0373 | 1.6216 |
| 7e-4 | 2709 | 33 | 6.0216 | 0.0374 | 1.6219 |
| 1e-3 | stopped 0.29 ns in on a time step too small at ref_in | | | | |

Every other block moved by less than 0.3% from 3e-4 to 5e-4. An earlier comparison on the same
deck found 1e-4 and 3e-4 within 0.01% in every block, with 6901 against 4430 time points. The
search deck at 1e-4, 3e-4 and 7e-4 gave band 32 at 140.99, 141.02 and 141.18 ps and band 72 at
191.64, 191.68 and 191.79 ps, so every step control picks band 52.

## Operating points

Each run finds its operating point in a run of its own at reltol=1e-3 and pins every node with
.ic for the transient, as the loop decks do. Those decks start with up to 2000 Newton iterations
and gmin stepping. On the search deck that failed through dynamic and true gmin stepping before
source stepping converged, in 8.7 CPU s, and on the power deck dynamic gmin stepping converged
in 9.9 CPU s. With `itl1=50 gminsteps=0` both go straight to source stepping and converge in 0.6
and 1.2 CPU s.

On the search deck at tt and ss and on both decks at ff, every node landed within 1 mV of the gmin
solution. On the power deck at tt the detector's kit flip-flop (nc_bbpd's X3) landed in its
other stable state, and the power run from that point gave the same figures except nc_bbpd at
0.0020 instead of 0.0019 mW. The current reference's state is checked on every operating point,
as before.

## Cost

| Run | Search (op and transient) | Power op | Power transient | Bench |
|---|---|---|---|---|
| hand run `r3`, before (3e-4, gmin op) | 27 s | about 9 s | 66 s | 101 s |
| `signoff sim`, before | 24 s | about 9 s | 55 s | 89 s |
| `signoff sim`, now (5e-4, source stepping) | 7.6 s | about 1 s | 40 s | 49 s |
| `signoff sim`, now, again | 7.8 s | about 1 s | 43 s | 52 s |

The runs shared the machine with other benches, which moves CPU figures by up to 1.5 times. The
first signoff run now ran beside one other ngspice process of this bench, the second at a load of
about 4.5 of 8 cores. The power transient costs
7 CPU s per simulated ns, and 5.62 ns of it remain: one reference cycle is the shortest whole
window, and the MMD check needs fb's first fall at 5.36 ns. That check cannot move to fb's first
rise, because that rise comes 16 DCO cycles after the start at N = 24 and at N = 17 alike (the
ratio bus reversed below).

## Wrong designs

Five scratch copies, each run once through the bench at tt, failed it with exit 1 and no total.
The first three ran before the power run took reltol=3e-4, and the others before the search and
the power run took 5e-4 and source stepping. The reversed ratio bus was run again on the present
bench (hand run `w_ratio_tt`) and failed the same way, fb high for 8 DCO cycles.

| Wrong design | What the bench printed |
|---|---|
| nookclock.sp ties the DCO's ring enable to vss | the DCO has 0 rising edges from 1.600 to 5.600 ns: it is stopped |
| nookclock.sp feeds nc_clkbuf from clk_out | the tile clock runs at 6.0256 GHz, +100.85% from 3.0000 GHz |
| nc_ring's NAND stage never pulls down | search_tt: no DCO period in a search window, so the DCO alone is stopped |
| nookclock.sp takes the band bus into nc_dco in reversed order | the DCO runs at 6.4187 GHz, +6.98% from 6.0000 GHz |
| nookclock.sp takes the ratio bus into nc_mmd in reversed order | fb stayed high for 8 DCO cycles, not 15 |

The balance of the blocks against the supply was not seen failing on a wrong design, because the
split of the top refuses any element on vdd outside a block before a deck is written. Its tests
stand in.

The stopped whole top cost 97 CPU s for its 5.6 ns at reltol=1e-4, with 1030 time points
against 6901 with the ring running, so a stopped ring does not make the bench cheaper.
