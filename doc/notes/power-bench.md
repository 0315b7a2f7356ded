# Power bench

The power bench (`nookclock/power.py`, deck `benches/power/power.sp`) runs the whole analog top on
transistors at 3.0 GHz out and reports the supply power of each block. The specification's row
holds the total to 12 mW at tt, and the power budget is 5 mW.

## How it runs

We want the DCO at 6.0 GHz without the loop, so the bench first runs the DCO alone with its loads
(current reference, divide-by-2, clock buffer into 100 fF, and the MMD's input stage) at bands 32
and 72 with fine 256 and prop at rest. It interpolates the period linearly in the band code and
takes the nearest band at fine 256 as the lock codes.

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

Hand run `r3` (`python -m nookclock.power --corner tt`), schematic netlists, band 52, fine 256,
prop 8, ratio 24. `signoff sim signoff/nookclock.toml power --corner tt` gave the same figures
in 89 CPU s.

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

The DCO ran at 6.0244 GHz (+0.41%) and the tile clock at 3.0122 GHz. Over the window the DCO
period moved 228 ppm from the first half to the second, and the DCO's power by less than 0.01%.
The logic is not in the deck, so its power is not counted. The current reference is the block
nearest its budget, at 83%.

## Step control

The power run takes reltol=3e-4 where the loop decks take 1e-4. On one deck at tt, 1e-4 gave
6901 time points and 3e-4 gave 4430, with every block's power within 0.01% and the DCO 0.02%
faster. At 1e-3 the run stopped 0.29 ns in, on a time step too small at ref_in. The DCO-alone
search keeps the loop's 1e-4, and the 1% check in the power run covers the difference.

## Cost

The bench took 101 CPU s in hand run `r3` on a machine loaded to about 8 runnable processes:
27 s for the DCO run with its operating point, about 9 s for the top's operating point, and 66 s
for 5.62 ns of the whole top (11.7 CPU s per simulated ns). At reltol=1e-4 the bench took 119
and 144 CPU s (runs `r1`, `r2`). That is still over the one CPU minute budgeted for the
bench. One reference cycle is the shortest whole window, and the fb check sets where it ends, so
the remaining ways down are cheaper operating points or a check of the MMD that needs no whole
fb pulse.

## Wrong designs

Five scratch copies, each run once through the bench at tt, failed it with exit 1 and no total.
The first three ran before the power run took reltol=3e-4.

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
