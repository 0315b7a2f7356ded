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
reference cycle after each decision. Each bank takes every band bit to its switches through a transmission gate that
is open only while its node is low and the input of its stage is still high, so a capacitor turns on or off while
both its plates sit near vss and takes no charge from the ring. A band change that reaches a bank late in its
window is passed only in part, and the capacitor then draws charge as the node rises: at the slow process and
-40 C such a change gives a tile clock cycle under the specification's 97% on transistors (96.82% in the band phase
bench's sweep below, an open row); at tt and ss the same sweep reads 99.27 and 98.10%, and at ff it stops on a time step too small after 71 of its 101 changes (an open row). A StrongARM latch samples the divided clock at every reference edge and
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
| `make crossings` | Runs the osc, band switch, iref, pd, duty, dac and loop benches at both crossings of the specification's ranges, two at a time, rerunning only those whose inputs changed, and writes `doc/crossings.md` |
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

The transistor run then puts every block on transistors and starts in lock. A hand-over run of the DCO with
its loads and the MMD at the settled codes continues the fine fit's ring, and its measured period corrects the
fine code and the integrator's fraction that are handed to the logic. The transistor run starts from that run's
ring and MMD node voltages 0.5 ns before the first fb edge, and the reference is placed so that this edge meets
it at the settling run's phase (the bench stops if the edge lands more than 1 ps from its prediction). Of the 14
reference cycles, cycles 0 to 7 run in tracking and give the limit cycle and the prop response. On edge 8 the
reference moves 6 ps late and the logic enters its first intermediate gear (8 LSB fine kicks, prop at rest),
whose kicks answer the step over the cycles that follow. The run fails unless the MMD counts 24 every cycle,
the logic holds its gears, the decisions change sign before the step and draw prop kicks of their own sign, the
decision at the step is early, and the DCO's fb period, fitted on the waveform against the prop code, moves with
the fitted sign and within a factor of two of the fitted size.

The bench then holds the model (the fitted DCO law with a Python copy of the filter's law, not the RTL) to the
transistor run in two parts and prints the worse as step_error_pct: the fb period against the prop units that
the tracking decisions call for, against the law's prop unit, and the fb displacement after the step in the
intermediate gear against the model's from the same codes, phase and filter state, in % of the loop's response
in the model (doc/notes/loop-model-comparison.md). Copies of the RTL with the prop kick or the fine kick swapped
(tests/faults/loop_*_sign.patch) score beyond 100% in hand runs. The bench prints its CPU by part and the whole
top's CPU per simulated ns against a DCO-alone deck run at the end (top_cost_ratio).

## Band switch bench

The band switch bench (`python -m nookclock.bandswitch`, the `band_switch` bench of signoff) runs the DCO with
nc_iref, the MMD's input stage on the feedback tap, and nc_div2 and nc_clkbuf into 100 fF, with every code line
driven through 1 kOhm with 20 ps edges. A first run measures the period at every 16th band from 8 to 248 and the
fine step at band 40, which places every ratio N = 16 to 24 on a band and fine code. For each of band bits 5, 6
and 7, the adjacent ratio step that carries into it and turns the most band weight on is then run with the ring
going: its two code sets take turns ten times, each held for 9 1/10 DCO periods, so each direction meets the ring
at five phases a fifth of a cycle apart, and the run fails unless four of them are distinct. The bench reads every
tile clock cycle from the one that holds a change to the end of its hold, and prints the shortest against the
shorter of the settled periods before and after (`min_cycle_pct`, row `band_switch_min_cycle`, limit 97%).

The band phase bench (`python -m nookclock.bandswitch --sweep`, the `band_phase` bench of signoff) runs the same
band law and then a phase sweep of the crossing step of the highest ratio (the fastest ring, whose bank windows
are the shortest), with each code edge placed by a trigger in the bench: an edge comes a set delay after a rising edge of
clk_fb, at every 0.02 of a ring cycle in each direction, one change about three ring periods after the last.
Every tile clock cycle from the first change on is held to the shorter of the settled periods at the start and
the end of the run (`phase_min_cycle_pct`, rows `band_phase_min_cycle` at tt, ss and ff and
`band_phase_min_cycle_cold` at the slow process and -40 C, limit 97%); the bench fails if an edge lands more than
0.015 of a cycle from its aim, past the edges' common delay, or leaves a gap over 0.03 in either direction.
Where no solver finds the law run's operating point (ss at -40 C), every run of either bench starts from a 2 ns
supply ramp with the reference enabled and the ring started at 70 ns. The hand runs `bs11_*` ran the switch run
and the sweep one after the other in one bench, before the two were split; each split bench runs the same code
for its part, and the split benches were not run by hand.

## Model and logic benches

The model bench (`python -m nookclock.modelbench`, the `model` bench of signoff) fits the loop model of
`nookclock/model.py` at the corner: the DCO period law from a transistor run of the DCO with its loads, the MMD
count of every ratio code and its first fb edge from a transistor run of nc_mmd, the detector's offset and
window, the DCO's phase noise and the detector's timing noise from the impulse-sensitivity estimate, run at
the bench's own corner or point, and the band kick. The kick is the largest shortfall of a tile clock cycle
below the settled period in the band switch bench's run of one carrying step at the corner, for each unit of
band weight turned on, and the model brings the DCO's next edge that much earlier at every band change. It then closes the RTL around the model under
cocotb, with the tracking gear at its reset setting in every run: cold starts at every ratio, every adjacent
ratio step both ways, the tracking bandwidth from the jitter transfer pooled over eight seeds, a 1 ms noisy run
for false alarms, and the random jitter. The lock detector's thresholds are RTL constants chosen by `make tune`
from long noisy tracking runs of the model at tt, ss and ff, whose record is `doc/lock-thresholds.md`.

The logic bench (`python -m nookclock.logicbench`) runs a reset test of nc_ctrl in Icarus that counts unknown
output bits, and 13 closed-loop cases around the model at nominal parameters (`tests/cases/logic_model.json`),
each with its own checks: cold starts, ratio steps and a burst of writes, a preset start, frequency shifts, a
slow ramp, bad writes, enable low, and a DCO that cannot reach N = 24, which must end in cal_fail with lock low.
Its cases are listed in `benches/logic/README.md`.

## Results

Every figure below comes from the schematic netlists (no layout is drawn on this kit) in ngspice, or from the
loop model fitted to them, as its source says. The loop figures come from `signoff sim signoff/nookclock.toml
loop --corner C` (the fits from runs `c2_loop_tt`, `c2_loop_ss` on the sources before the logic's last changes,
the settling, transistor-run, comparison and CPU figures from runs `snap5_loop_tt`, `snap1_loop_ss` and
`snap6_loop_ff` on the loop bench, logic and blocks before the gated band banks; hand run `loop9_tt` on the gated banks
below the table),
the model
figures from `python -m nookclock.modelbench --corner C` on this revision (hand runs `model10_tt`, `model10_ss`, `model10_ff`, machine shared with up to eleven other runs), the band switch figures from `python -m nookclock.bandswitch --corner C` (hand runs `bs11_*`, `bs11_ss40` with `--temp -40`) and the logic
figures from `python -m nookclock.logicbench` on this revision (run `logic4`). The block figures come from `signoff sim ... BENCH --corner C` and the benches' own hand runs,
as named. The wire loads of nc_band_bank's local nets (the switch gates and the gate control) came after the
loop, osc, iref, power and duty runs named here, which were not run again on them; the model and band switch
figures are on them.

| Figure | Value | Source |
|---|---|---|
| Band for 6.0 GHz, fine code, fine LSB, prop unit, band step (tt) | 53, 235.9, 113.3 ppm, 15.16 ppm, 0.83% | loop bench fits, `c2_loop_tt` |
| MMD count at N = 24, fb after a DCO edge, fb high (tt) | 24, 38.0 ps, 15 DCO cycles | loop bench fit `fit_mmd_tt`, `c2_loop_tt` |
| Settling run from 40 ps and a fine code 24 LSB slow (tt, ss, ff) | lock after 153, 148 and 182 cycles, held 200 | `snap*_loop_*`, behavioural DCO and MMD |
| Settling run, phase error over its last 64 cycles (tt, ss, ff) | 0.79, 1.51, 1.02 ps peak to peak, noiseless | `snap*_loop_*` |
| Transistor run, every block on transistors, 14 reference cycles (tt, ss, ff) | MMD counts 24 every cycle, all checks passed, locked = 1 | `snap*_loop_*` |
| Limit cycle, tracking cycles 0 to 7 before the step (tt, ss, ff; limit 15 ps) | 1.27, 0.46, 1.06 ps peak to peak, noiseless | `snap*_loop_*` |
| Decisions from edge 8, reference 6 ps late and the first intermediate gear (tt, ss, ff) | 1 1 1 0 0 0 on transistors and in the model at each corner | `snap*_loop_*` |
| DCO response to a prop unit on the waveform against the fit on whole cycles at the tracking kick (tt, ss, ff) | +48.7, +64.8, +46.0 fs of fb period against +53.0, +62.8, +51.7 | `snap*_loop_*` |
| Model against transistors, prop part and fine part (tt, ss, ff; limit 20%) | 6.8 and 1.2%, 2.8 and 4.0%, 7.6 and 0.9%; planted sign swaps at tt 189.5% (prop) and 140.6% (fine), on the earlier settled prop fit | `snap*_loop_*`, hand runs `fault_prop`, `fault_fine` |
| Whole top, CPU per simulated ns, ring running, and against the DCO-alone deck of the same run (tt, ss, ff) | 15.3, 13.2, 21.0 CPU s; 1.74, 2.59, 2.38 | `snap*_loop_*`, machine shared with five other runs |
| Loop bench CPU (tt, ss, ff; fits, settling, hand-over, transistor run) | 1404, 1396, 1831 s; at ff 312, 242, 60, 1190 s | `snap*_loop_*`, machine shared with five other runs |
| Cold start with band search to lock, worst of N = 16 to 24 and four seeds a ratio (tt, ss, ff; limit 2 us) | 3.99, 3.96, 3.06 us by the ±10 ps rule | model, `model10_*` |
| Relock after a ratio step, worst of 16 (tt, ss, ff; limit 0.4 us) | 1.06, 1.31, 1.45 us | model, `model10_*` |
| Tracking bandwidth at the reset setting, kick 3 and shift 4 (tt, ss, ff; limit 2 to 10 MHz) | 5.38, 5.96, 6.02 MHz from a 1 ps stimulus over eight seeds | model, `model10_*` |
| Random jitter 1 to 125 MHz at 3.0 GHz, ss (limit 5 ps), an estimate from impulse sensitivity and device noise | 2.98 ps rms (tt 3.10, ff 2.01), the noise estimated in the bench at each corner | model, `model10_*` |
| Loss-of-lock false alarms in 1 ms of tracking (tt, ss, ff) | 0, 0, 0 | model, `model10_*` |
| Model bench CPU (tt, ss, ff; budget 720 s) | 1389, 1224, 1985 s, the block fits 741, 640 and 1087 s of them | `model10_*`, machine shared with up to eleven other runs |
| Logic reset test: unknown output bits | 0 | Icarus, `c2_logic` |
| Logic bench: failed checks | 0 of 180 in 13 cases | RTL around the model, `logic4` |
| Shortest output cycle during a ratio step (tt, ss, ff; limit 97%) | 98.95, 98.65, 99.14%, with the band kick of 16.8, 15.1 and 1.5 fs a unit of band weight turned on | model, `model10_*` |
| Tracking across two re-banks while the DCO drifts 2.4 to 2.9% (tt, ss, ff) | no loss of lock, restart or unlocked cycle | model, `snap*_model_*` |
| Tracking across one fine DAC step of 0.1 and of 4 mean steps at the lock code, 20,000 cycles each (tt, ss, ff) | no loss of lock, restart or unlocked cycle | model, `snap*_model_*` |
| Shortest tile clock cycle while a carrying ratio step's codes change with the ring running, worst of five phases each way (tt, ss, ff; limit 97%) | 99.82, 99.88, 99.97% | band switch bench, `bs11_*` (ff from its switch run's waveforms through the bench's own `evaluate`, the run having stopped later in its sweep) |
| Shortest tile clock cycle in the phase sweep, the fastest crossing step's codes changed at every 0.02 of a ring cycle both ways (tt, ss, ff, ss at -40 C; limit 97%) | 99.27, 98.10%; at ff the run stops after 71 of 101 changes, which read 99.91% or more against the band law's period; 96.82% (unmet) | band phase bench's sweep, `bs11_*` |
| Band cover, overlap, largest band step (tt, ss, ff) | 2.22 to 9.70 GHz, 765%, 1.04%; 1.36 to 7.12 GHz, 767%, 1.35%; 3.66 to 12.42 GHz, 718%, 0.64% | osc bench hand runs `osc_tt`, `osc_ss`, `osc_ff`, start-up from a supply ramp |
| Fine DAC worst step, share of the mean step (tt, ss, ff) | 0.77, 0.70, 0.79 | dac bench, `signoff sim ... dac` |
| Detector offset, worst of 32 seeds, fb loaded by the slip counter's buffer (tt, ss, ff; limit 3 ps) | 1.40, 2.33, 0.96 ps | pd bench hand runs `pd_load_tt`, `_ss`, `_ff` |
| Reference bias error after dip, ramp and low-supply enable; settling (tt, ss, ff) | 0.000%; 30.2, 50.7, 18.0 ns | iref bench hand runs `iref9_*` |
| MMD restart spread of the first fb edge (tt, ss, ff) | 0.002 ps at tt with fb's slip load; 0.049, 0.020 ps at ss and ff before it | `signoff sim ... mmd_restart`, tt run `mmd_restart_tt` |
| Duty cycle error, worst of nominal and 32 seeds at 2.0 and 3.0 GHz (tt, ss, ff; limit 1.5%) | 0.28, 0.42, 0.25% | `signoff sim ... duty --corner C`, runs `duty_tt`, `_ss`, `_ff` |
| nc_div2 with its clock held low and high for 2 us, worst node from a rail (tt, ss, ff) | 0.0, 0.3, 0.0 mV | the same duty runs |
| Power at 3.0 GHz in lock codes, tt (limit 12 mW) | 1.67 mW: DCO 1.27, clock buffer 0.24, iref 0.083, div2 0.039, MMD 0.036, fb's slip buffer 0.001, detector and reference buffer 0.003 | power bench hand run `power9_tt` |
| DCO phase noise at 1 MHz, 6.0 GHz, and detector timing noise (ss, tt, ff), an estimate from impulse sensitivity and device noise | -79.3, -81.1, -83.1 dBc/Hz; 0.299, 0.207, 0.156 ps rms | model bench, `model10_*` |

The block benches' rows at the two crossings of the specification's ranges, the slow process at -40 C and
the fast process at 125 C and 0.665 V, are in `doc/crossings.md`, which `make crossings` writes from its runs.

The phase errors of the settling and transistor runs are noiseless limit cycles, not random jitter. The
random-jitter figure is the model's: the DCO's phase noise estimated by `nookclock.jitter` from impulse
sensitivity and device noise, shaped by the loop of the RTL around the model.

In a whole `signoff run` on a clean clone of the revision before the band switch bench and the band kick (CI, 2661 s of
wall time on 8 cores), the loop bench locked at tt, ss and ff with limit cycles of 1.27, 0.46 and 1.06 ps (noiseless), model
agreement of 6.8, 4.0 and 7.6%, the whole top at 13.2, 10.3 and 16.5 CPU s per simulated ns (2.28, 2.27 and 2.16
times the DCO-alone deck), and 1175, 1047 and 1472 CPU s for the bench. The model bench took 627, 564 and 873 CPU s,
and every block row met at every corner.

On the gated band banks, before their local nets' wire loads, the loop bench at tt (hand run `loop9_tt`, machine shared with seven other
runs) locked with a limit cycle of 0.93 ps (noiseless) and model agreement of 3.7%, the whole top at 25.8 CPU s per
simulated ns, 1.80 times the DCO-alone deck, and took 2298 CPU s. The banks' gate control toggles with the ring: the whole top's CPU per simulated ns went
from 15.3 to 25.8 CPU s at tt (runs `snap5_loop_tt` and `loop9_tt`).

The rows that are not met yet, with their best figures, stand in `signoff/pending`: cold start and relock in
the model, the band phase bench's sweep at the slow process and -40 C and at ff, the flow rows, and the CPU of the loop, model and band switch benches and of a whole CI run. Cold start
and relock fail on the tracking gear's wander under the estimated DCO noise, not on the acquisition
(doc/notes/model-settling-attempts.md).
