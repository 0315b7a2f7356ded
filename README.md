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
| `nookclock/` | Python: the loop bench, the osc, dac and pd benches, their fits and measurements, and the loop recurrence |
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

@RESULTS@
