# NookClock

NookClock is a per-tile clock generator for a many-tile accelerator. Each tile gets its own bang-bang digital
PLL, so it can move its clock for voltage and frequency scaling without disturbing its neighbours. The output
runs from 2.0 to 3.0 GHz in 125 MHz steps (ratios 16 to 24 from a 250 MHz reference, at half the oscillator
frequency) into a 100 fF tile clock load, with lock and loss-of-lock flags. The analog blocks are ASAP7
low-threshold FinFETs simulated in ngspice, and the loop logic is synthesisable SystemVerilog. This is a
pre-layout design on predictive models.

```
 ref_in --> nc_refbuf --+-------------------------------------> ref_clk --> nc_ctrl (SystemVerilog, 250 MHz)
                        +--> nc_bbpd: StrongARM -> SR latch -> retiming flop -> early -->+   |    |
                               ^ fb                                                       |   |    |
        nc_mmd (/16..24) <-----+<------------------------- ratio, realign ----------------+   |    |
             ^ clk_fb                                   band, fine, prop, ring_run <----------+    |
 nc_iref --> nc_dco (nc_ring, 3 x nc_band_bank, nc_fine_load) --> clk_out --> nc_div2 --> nc_clkbuf --> tile_clk
                                                        lock, loss_of_lock, status <------------+
```

The three-stage ring runs at N times the reference (4.0 to 6.0 GHz). A switched capacitor bank on each ring
node sets the band, current-biased loads set the fine code, and a proportional code kicks the frequency for one
reference cycle after each decision. A StrongARM latch samples the divided clock at every reference edge and
says whether it came early. The logic integrates those decisions into the fine code through a sigma-delta,
and steps down a ladder of gears (acquisition, intermediate, tracking) as the integrator settles.

## Getting started

The project needs the tools of the `chip` machine on PATH: `signoff` (the project's sign-off command), xschem,
ngspice 45 with OSDI, Icarus Verilog 13, Verilator 5, Yosys with read_slang, GNU make and Python 3.11, and the
ASAP7 kit under `$PDK_ROOT`. The Makefile builds a virtual environment from `requirements.txt` (NumPy, SciPy,
Matplotlib, cocotb and pytest) and the cell netlists from the schematics by itself.

| Command | What it does |
|---|---|
| `make loop` | Builds what it needs and runs the loop bench at the typical corner, then prints its results table |
| `make test` | Builds what it needs and runs the tests (pytest, with cocotb benches of the logic in Icarus) |
| `make signoff` | Runs `signoff run signoff/nookclock.toml`, as CI does |

Only a run of `signoff` whose last line reads SIGNOFF PASS is signed off. Today it ends in SIGNOFF OPEN, since
the open items in `signoff/pending` are still failing by design: they are parts and rows not built yet.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | Leaf cells as xschem schematics, each size with its reason beside the device |
| `xschem/` | The device symbols and the xschemrc the netlister uses |
| `spice/` | The levels above the leaves, written by hand: `nc_dco`, `nc_mmd`, `nc_bbpd`, `nookclock` |
| `rtl/` | Loop logic: `nc_ctrl` with `nc_regs`, `nc_seq`, `nc_filter`, `nc_lockdet` and `nc_slip` |
| `nookclock/` | Python: the loop bench, the osc, dac, pd, duty and power benches, the jitter estimate, their fits and measurements, and the loop recurrence |
| `benches/` | Deck templates and d_cosim wrappers of the loop bench, the block benches' decks, and the MMD restart deck |
| `tests/` | pytest tests of the measurement code, the recurrence and the logic; planted faults in `tests/faults/` |
| `signoff/` | The locked limits, the sign-off configuration and the open items |
| `doc/` | The design review table and notes on design failures met on the way |

## Loop bench

The loop bench is the split form of the closed loop. Its fits measure the transistor DCO (with its current
reference, the divide-by-2 and clock buffer into 100 fF, and the MMD or its input stage on the feedback tap)
and the MMD at the corner. The settling run closes the loop from preset codes and a 40 ps phase error with a
behavioural DCO and MMD fitted to those runs, the transistor reference buffer and detector, and the RTL in
Icarus through d_cosim, until lock has held for 200 reference cycles.

The transistor run then puts every block on transistors and starts in lock. A run of the DCO with its loads at
the settled codes gives the node voltages that start the ring, and its measured period corrects the fine code
and the integrator's fraction that are handed to the logic. The logic reaches its preset state on a fast clock
of its own in the first picoseconds, while the code lines hold the levels the ring was started with, and the
first reference edge loads the codes and releases the MMD. A short pre-run finds the first fb edge, and the
reference is then placed so that this edge meets it at the settling run's phase. Of the 14 measured cycles,
cycles 1 to 8 give the limit cycle, the reference moves 6 ps late from cycle 9 and 6 ps early of its place
from cycle 11. The run fails unless the MMD counts 24 every cycle, the logic stays in the tracking gear, the
decisions change sign at least twice before the steps, all decisions after each step have the step's sign,
every decision draws a prop kick of its own sign, and the DCO's fb period, fitted on the waveform against the
prop code, moves with the fitted sign and within a factor of two of the fitted size.

## Results

Every figure below comes from the schematic netlists (no layout is drawn on this kit) in ngspice. The loop
figures at tt come from a hand run of the loop bench with the sources of this revision but for its last two
changes (the fine fit is local again and a failed transistor run prints no limit cycle), run `m_tt`
(`python -m nookclock.loopbench --corner tt`, which `make loop` runs). The block figures come from
`signoff sim signoff/nookclock.toml BENCH --corner C` and the bench's own hand runs, as named.

| Figure | Value | Source |
|---|---|---|
| Band for 6.0 GHz, fine code, fine LSB, prop unit, band step | 52, 289.5, 116.6 ppm, 13.4 ppm, 0.62% | fits `fit_band_tt`, `fit_fine_tt` of `m_tt` |
| MMD count at N = 24, fb after a DCO edge, fb high | 24, 37.9 ps, 15 DCO cycles | fit `fit_fine_tt` of `m_tt` |
| Settling run from 40 ps and a fine code 24 LSB slow | acquisition, intermediate, tracking; lock after 146 cycles, held 200 | `settle_tt` of `m_tt`, behavioural DCO and MMD |
| Settling run, phase error over its last 64 cycles | 1.03 ps peak to peak about +0.13 ps, noiseless | `settle_tt` of `m_tt`, behavioural DCO and MMD |
| Hand-over period at the settled codes (band 52, fine 289) | 166.6664 ps, 0 ppm drift, integrator handed over at 289.015 | `snap_tt` of `m_tt`, DCO with its loads |
| Transistor run, every block on transistors, 12 reference cycles | MMD counts 24 every cycle, all checks passed, locked = 1 | `tran_tt` of `m_tt` |
| Limit cycle, cycles 0 to 7 before the steps (limit 15 ps) | 0.99 ps peak to peak, noiseless | `tran_tt` of `m_tt` |
| Decisions, reference moved +6 ps from cycle 8 and -6 ps from cycle 10 | 0 0 1 1 1 1 1 0, then 1 1, then 0 | `tran_tt` of `m_tt` |
| DCO response to a prop unit on the waveform against the fit | +57.2 fs of fb period against +53.7 | `tran_tt` of `m_tt` |
| Whole top, CPU per simulated ns, ring running (limit 20) | 18.8 CPU s (19.4 in an earlier run of the same deck) | `tran_tt` of `m_tt` |
| One all-transistor reference cycle | about 75 CPU s | `tran_tt` of `m_tt` |
| Loop bench CPU at tt | 1707 s: fits 335, settling run 175, hand-over, pre-run and transistor run 1197 | `m_tt` |
| Band cover, overlap, largest band step (tt, ss, ff) | 2.21 to 9.63 GHz, 702%, 0.92%; 1.35 to 7.08 GHz, 663%, 1.21%; 3.65 to 12.33 GHz, 844%, 0.54% | `signoff sim ... osc --corner C`, start-up from a supply ramp |
| Fine DAC worst step, share of the mean step (tt, ss, ff) | 0.77, 0.70, 0.79 | dac bench, `signoff sim ... dac` |
| Detector offset, worst of 32 seeds (tt, ss, ff; limit 3 ps) | 1.39, 2.35, 0.88 ps | pd bench hand runs; tt also through `signoff sim` |
| Reference bias error after dip, ramp and low-supply enable; settling (tt, ss, ff) | 0.000%; 30.3, 50.8, 18.1 ns | iref bench, `signoff sim ... iref` |
| MMD restart spread of the first fb edge (tt, ss, ff) | 0.038, 0.049, 0.020 ps | `signoff sim ... mmd_restart` |
| Duty cycle error, worst of nominal and 32 seeds at 2.0 and 3.0 GHz (tt, ss, ff; limit 1.5%) | 0.52, 0.75, 0.39% | `signoff sim ... duty --corner C` |
| Power at 3.0 GHz in lock codes, tt (limit 12 mW) | 1.62 mW: DCO 1.22, clock buffer 0.24, iref 0.083, div2 0.037, MMD 0.036, detector and reference buffer 0.003 | `signoff sim ... power --corner tt` |
| DCO phase noise at 1 MHz, 6.0 GHz (ss, tt), an estimate from impulse sensitivity and device noise | -79.6, -81.2 dBc/Hz; no ff figure, since the estimate stops there on the detector's linearity check | `python -m nookclock.jitter` hand runs `jit_G_ss`, `jit_G_tt` at twelve kicks a node |

The phase errors of the settling and transistor runs are noiseless limit cycles, not random jitter. The
DCO's phase noise is estimated by `nookclock.jitter`, but the loop model that shapes it into random jitter
is not in this revision, so no random-jitter figure is given.

In a whole `signoff run` on a clean clone of the revision before this text, the loop bench met lock at
tt, ss and ff, with limit cycles of 0.99, 1.19 and 0.70 ps, 15.1, 11.8 and 18.4 CPU s per simulated ns, and
1424, 1363 and 1797 CPU s for the whole bench. The same run met the detector offset (worst 2.35 ps at ss),
the reference rows and the MMD restart row at every corner. At ff the osc and dac benches found no
operating point with the new current reference loaded by the DCO; they now start from a supply ramp and
meet their rows at ff as well (`signoff sim`). The
loop bench takes 23 to 30 CPU minutes, over its budget of 20, and `make loop` on a fresh clone therefore
takes about half an hour. The CPU budget stands in `signoff/pending`.
