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
| `nookclock/` | Python: the loop bench, its fits and measurements, and the loop recurrence |
| `benches/` | Deck templates and d_cosim wrappers of the loop bench, and the MMD restart deck |
| `tests/` | pytest tests of the measurement code, the recurrence and the logic |
| `signoff/` | The locked limits, the sign-off configuration and the open items |
| `doc/` | The design review table and notes on design failures met on the way |

## Results

Every figure below comes from the schematic netlists (no layout is drawn on this kit) in ngspice at the
typical corner (tt, 0.70 V, 25 C), from a hand run of the loop bench (`make loop`) made with the sources of
this revision. The settling run uses a behavioural DCO and MMD fitted to the transistor blocks at the corner,
with the transistor reference buffer and detector and the RTL through d_cosim.

| Figure | Value | Source |
|---|---|---|
| DCO band range at fine 256 | 2.26 to 9.66 GHz | fit runs `fit_band_tt`, schematic |
| Band for 6.0 GHz, band step there | 54, 0.66% | fit run `fit_band_tt`, schematic |
| Fine LSB | 112 ppm of the period | fit run `fit_fine_tt`, schematic |
| Proportional unit | 16.1 ppm of the period | fit run `fit_fine_tt`, schematic |
| MMD count at N = 24, fb delay after a DCO edge | 24 every cycle, 56 ps | fit run `fit_fine_tt`, schematic |
| Settling run, 40 ps start phase error | gears acquisition, intermediate, tracking, lock after 194 cycles | settling run `settle_tt`, behavioural DCO and MMD |
| Settling run, phase error over the last 64 cycles | 1.22 ps peak to peak | settling run `settle_tt`, behavioural DCO and MMD, noiseless |
| MMD restart, spread of the first fb edge over three states | 0.05 ps (ss 0.04, ff 0.04) | `signoff sim signoff/nookclock.toml mmd_restart`, schematic |

The phase error of the settling run is a noiseless limit cycle, not random jitter. No random-jitter estimate
has been made yet.

The loop is not closed on transistors yet. The 20-cycle transistor run of the loop bench has not been seen to
finish at tt: its start-up pre-run alone took more than 22 CPU minutes. So the row lock_tt is still open, and
the CPU time of one all-transistor reference cycle is not known yet. The loop bench prints its own CPU seconds
(`cpu_s`); at tt the band fit took about 2 CPU minutes, the fine and MMD fit about 15 and the settling run
about 2.
