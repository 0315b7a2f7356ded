"""Loop bench at one corner: block fits, the settling run and the transistor run."""

import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from nookclock import fit, loopcompare, measure, spice, tracking
from nookclock.deck import (CONTINUE_AT, DCO_SAVE, LINE_EDGE, LINES, LOGIC_DELAY, MAX_STEP, MMD_INPUT,
                            MMD_WHOLE, OP_OPTIONS, OP_OPTIONS_KLU, OPTIONS, RATIO_N, REF_EDGE, REF_PERIOD, REF_T0,
                            TARGET_PERIOD, Bench, Codes, DesignFailure, check_bias, common_values, crossings, ic_lines,
                            line_sources, reference_pwl, run_deck, run_fit, run_split, top_instance, transient,
                            window_cpu)
from nookclock.fit import FitError
from nookclock.measure import MeasureError
from nookclock.spice import SimulationError, say

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "loop"
RTL = ROOT / "rtl"

# settling run
START_PHASE = 40e-12
FINE_OFFSET = 24
HOLD = 200
SETTLE_CYCLES = 1200
FB_RESISTANCE = 100

# transistor run
# Cycles 0 to 7 run in tracking and give the limit cycle and the prop response. The
# filter enters its first intermediate gear on edge MID_EDGE, where the reference moves
# late, and the fine kicks answer the step over the cycles that follow.
TRAN_CYCLES = 14
MID_EDGE = 8
STEP_LATE = MID_EDGE
STEP = 6e-12
# The ring and the MMD come from the hand-over run, where the MMD was released, and
# the first fb edge follows the start by SNAP_LEAD. The reference edge that loads the
# logic's codes comes first, as a short pulse.
SNAP_LEAD = 0.5e-9
RELEASE_EDGE = 0.15e-9
RELEASE_WIDTH = 0.12e-9
# The run ends once the logic has answered the last reference edge, so that the
# kick drawn by the last decision can be read off the prop lines.
TAIL = 0.15e-9
# CPU per simulated ns is taken from here to the end of the run
CPU_WINDOW_FROM = 2e-9
# bound on the first fb edge against its prediction from the hand-over run
PLACEMENT_LIMIT = 1e-12

# fits
BAND_CODES = (0, 40, 80, 120, 160)
FINE_SPAN = 48
SLOPE_STEP = 128
# a fine run that starts this many codes or a band away from the ring's codes settles longer
JUMP_CODES = 16
JUMP_SETTLE = 1.2e-9
FINE_ITERATIONS = 3
FIT_SETTLE = 0.4e-9
START_SETTLE = 1.0e-9
# ring and MMD from a cold start to the second fb edge, with the first fb pulse whole
MMD_RUN = 7.0e-9
MMD_PERIOD_WINDOW = 2.0e-9
SNAP_SETTLE = 0.6e-9
SNAP_WINDOW = 1.0e-9
# the hand-over run lasts until past its first fb edge, 16 DCO cycles after the release
SNAP_RUN = 3.0e-9
# DCO-alone deck for the cost ratio, measured after its first half nanosecond
DCO_COST_RUN = 2.0e-9
DCO_COST_FROM = 0.5e-9

# The band run only picks a band, and the MMD run gives edge timing and counts, so they
# run at reltol=5e-4, about twice as cheap. Its period error (+0.05 ps at tt) never
# reaches the law, which comes from the fine run at the loop's own step control. At
# reltol=1e-3 the band run stopped on a band change with "Timestep too small".
COARSE_OPTIONS = ".option method=trap reltol=5e-4 chgtol=1e-16 itl1=2000 rshunt=1e10 klu"
# The settling run holds no ring and no MMD. KLU with rshunt=1e10 made it four times
# slower (68 against 17 CPU s for 200 ns at tt). rshunt=1e9 carries the detector at ff.
SETTLE_OPTIONS = ".option method=trap reltol=1e-4 chgtol=1e-16 itl1=2000 rshunt=1e9"
SETTLE_MAX_STEP = "20p"


RECORD_FIELDS = {"c": ["cycle", "time_fs", "band", "fine", "prop", "early", "lock", "loss_of_lock",
                       "status", "run", "ratio"]}
FB_FIELDS = {"f": ["time_fs", "level"]}


@dataclass
class MmdFit:
    latency: float
    ref_delay: float
    fb_delay: float
    fb_high: int
    fb_ramp: float
    counts: list


@dataclass
class Settled:
    band: int
    fine: float
    lock_cycles: int
    start_phase: float
    limit_cycle: float
    phase: float


# deck pieces

def logic_bridges(vdd, held):
    """The logic's output vector through dac_bridge and 1 kohm into the code lines.

    A line held high at the start comes inverted from the logic and its bridge swaps
    the levels back, so every line sits at its held level while d_cosim outputs zero.
    """
    levels = held.levels()
    straight = [name for name in LINES if not levels[name]]
    inverted = [name for name in LINES if levels[name]]
    out = [f"Alines [{' '.join(f'd_{name}' for name in straight)}] "
           f"[{' '.join(f'a_{name}' for name in straight)}] lines_out",
           f"Ainverted [{' '.join(f'd_{name}' for name in inverted)}] "
           f"[{' '.join(f'a_{name}' for name in inverted)}] inverted_out"]
    for model, low, high in (("lines_out", 0, vdd), ("inverted_out", vdd, 0)):
        out.append(f".model {model} dac_bridge(out_low={low:.6g} out_high={high:.6g} out_undef={vdd / 2:.6g} "
                   f"t_rise={LINE_EDGE:.3g} t_fall={LINE_EDGE:.3g})")
    for name in LINES:
        out.append(f"Rl_{name} a_{name} {name} {{1k*rfac}}")
    return "\n".join(out)


def detector_reference(vectors, vdd, edges, node="xtop.pd_clk"):
    """Reference edges at the detector (falling pd_clk) that follow each source edge."""
    falls = crossings(vectors, node, vdd / 2, "fall")
    found = []
    for edge in edges:
        later = falls[(falls > edge - 5e-12) & (falls < edge + REF_PERIOD / 4)]
        if later.size != 1:
            raise MeasureError(f"no single detector reference edge after the source edge at {edge:.6g} s")
        found.append(later[0])
    return np.array(found)


# logic

def rtl_sources():
    sources = sorted(RTL.glob("*.sv"))
    if not any(path.name == "nc_ctrl.sv" for path in sources):
        raise SimulationError(f"no rtl/nc_ctrl.sv in {RTL}")
    return sources


def register_parameters(band, fine, gear):
    return {"RATIO_N": RATIO_N, "PRESET_BAND": band, "PRESET_FINE": fine, "PRESET_GEAR": gear}


def start_cycle(folder, parameters):
    """Reference edge on which the logic releases the ring and the MMD, from the logic alone."""
    vvp = spice.compile_verilog(
        [BENCH / "nc_loop_clock.sv", BENCH / "nc_loop_logic.sv", BENCH / "nc_loop_log.sv", BENCH / "nc_loop_regs.sv"] + rtl_sources(),
        folder / "clock.vvp", "nc_loop_clock", parameters, folder)
    result = subprocess.run(["vvp", "-n", vvp.name], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError(f"vvp failed on the start sequence:\n{result.stdout}{result.stderr}")
    records = spice.read_records(folder / "records.txt", RECORD_FIELDS)["c"]
    for previous, record in zip(records, records[1:]):
        if record["run"] & 0b011 == 0b010:
            if previous["run"] & 0b011 != 0b001:
                raise SimulationError("ring_run and realign do not change together at the start")
            return previous["cycle"]
    raise SimulationError("the logic never released the ring")


# fits

def band_curve(bands, periods):
    """Period at every band code between the measured ones, on a cubic through them.

    The period rises faster than linearly at the fast end, where a straight line
    between two measured bands puts the fine guess 20 to 30 codes off.
    """
    bands = np.asarray(bands, dtype=float)
    periods = np.asarray(periods, dtype=float)
    if bands.size < 4 or bands.shape != periods.shape:
        raise FitError("the band curve needs four or more (band, period) pairs")
    codes = np.arange(int(bands.min()), int(bands.max()) + 1)
    curve = np.polyval(np.polyfit(bands, periods, 3), codes)
    if np.any(np.diff(curve) <= 0):
        raise FitError("the band curve does not rise with the band code")
    return codes, curve


def fit_band(bench):
    """Period at fine 256 of each band in BAND_CODES, and the fine slope at band 0."""
    # The MMD stays held, which loads the DCO as a running one does and costs half as much.
    # The slow bands at ss run near 500 ps, so their windows are longer. A second window at
    # band 0 gives the fine slope, which in seconds a code hardly moves with the band.
    windows = [(1.6e-9 if band < 100 else 2.2e-9, 0.3e-9, Codes(band, 256, realign=1)) for band in BAND_CODES]
    windows[0] = (2.0e-9, START_SETTLE, windows[0][2])
    windows.insert(1, (1.2e-9, FIT_SETTLE, Codes(BAND_CODES[0], 256 + SLOPE_STEP, realign=1)))
    name = f"fit_band_{bench.corner}"
    _, rows, _, _, _ = run_fit(bench, name, windows, options=COARSE_OPTIONS)
    slope = (rows[1][3] - rows[0][3]) / SLOPE_STEP
    rows = [rows[0]] + rows[2:]
    for band, _, _, period in rows:
        say(f"# {name}: band {band:3d} fine 256 period {period * 1e12:.3f} ps ({1e-9 / period:.4f} GHz), reltol 5e-4")
    say(f"# {name}: fine slope {slope * 1e15:.2f} fs a code at band {BAND_CODES[0]}")
    if not slope > 0:
        raise DesignFailure(f"{name}: the period fell by {-slope * 1e15:.2f} fs a fine code at band {BAND_CODES[0]}")
    return [row[0] for row in rows], [row[3] for row in rows], slope


def mmd_run(bench, band, fine):
    """Ring and MMD from a cold start at the codes from the band run: the MMD's timing, the
    period at those codes, and the state that the fine run continues from."""
    name = f"fit_mmd_{bench.corner}"
    codes = Codes(band, fine, realign=1)
    running = Codes(band, fine)
    vectors, rows, start, _, _ = run_fit(bench, name, [(MMD_RUN, MMD_RUN / 2, running)], MMD_WHOLE,
                                      options=COARSE_OPTIONS, keep_state=True)
    return vectors, start, deck_state(vectors), codes, rows[0][3]


def fine_windows(band, fine, first_settle=0.6e-9):
    low = max(0, fine - FINE_SPAN)
    high = min(511, fine + FINE_SPAN)
    kick = tracking.reset_gear()[0]
    # The first window also takes up the restart, and the last repeats it for the drift. The
    # prop unit comes from whole reference cycles at the tracking gear's own kick, the average
    # that a cycle of the loop sees with the DCO's settling after each code change in it.
    return [(first_settle + 0.8e-9, first_settle, Codes(band, fine, realign=1)),
            (REF_PERIOD, 0.0, Codes(band, fine, 8 + kick, realign=1)),
            (REF_PERIOD, 0.0, Codes(band, fine, 8 - kick, realign=1)),
            (2.0e-9, JUMP_SETTLE, Codes(band, low, realign=1)),
            (1.2e-9, FIT_SETTLE, Codes(band, high, realign=1)),
            (1.2e-9, FIT_SETTLE, Codes(band + 1 if band < 255 else band - 1, fine, realign=1)),
            (1.2e-9, FIT_SETTLE, Codes(band, fine, realign=1))]


def fit_fine(bench, band, fine, state, held):
    """DCO law about (band, fine), continuing the ring of an earlier run."""
    name = f"fit_fine_{bench.corner}"
    # A large step of the fine code kicks the DAC's bias, which settles over nanoseconds
    jump = held.band != band or abs(held.fine - fine) > JUMP_CODES
    windows = fine_windows(band, fine, JUMP_SETTLE if jump else 0.6e-9)
    vectors, rows, _, times, _ = run_fit(bench, name, windows, state=state, held=held, keep_state=True)

    # The reference is still recovering from the ring's start, so the period drifts by as
    # much as the prop step. The last window repeats the first one's codes, which lets the
    # fit take that drift out.
    law, residual = fit.fit_dco(rows, band_ref=band, fine_ref=fine, times=times)
    for row, error in zip(rows, residual):
        say(f"# {name}: band {row[0]} fine {row[1]} prop {row[2]:2d} period {row[3] * 1e12:.4f} ps "
            f"(fit residual {error * 1e15:+.2f} fs)")
    say(f"# {name}: the period moved {(rows[-1][3] - rows[0][3]) * 1e15:+.1f} fs at the same codes "
        f"over {(times[-1] - times[0]) * 1e9:.1f} ns")
    return law, deck_state(vectors), rows[-1]


def dco_cost(bench, state, held):
    """CPU per simulated ns of the DCO with its loads, the fine run's deck continuing its
    ring at its last codes. It runs after the transistor run, so that its pause can move
    no fit."""
    name = f"dco_cost_{bench.corner}"
    *_, cpu_per_ns = run_fit(bench, name, [(DCO_COST_RUN, 0.0, held)], state=state, held=held,
                             cpu_from=CONTINUE_AT + DCO_COST_FROM)
    say(f"# {name}: DCO with its loads, {cpu_per_ns:.2f} CPU s per simulated ns from "
        f"{DCO_COST_FROM * 1e9:.1f} ns to the end of {DCO_COST_RUN * 1e9:.1f} ns")
    return cpu_per_ns


def centre_codes(band, fine, period, slope, codes, curve):
    """Fine code (and band) that bring a measured period at (band, fine) onto 6.0 GHz.

    The band moves when the fine code would leave its window, by the local band step
    of the band curve.
    """
    target = fine + (TARGET_PERIOD - period) / slope
    if FINE_SPAN <= target <= 511 - FINE_SPAN:
        return band, int(round(target))
    index = int(np.clip(band - codes[0], 1, codes.size - 2))
    step = (curve[index + 1] - curve[index - 1]) / 2
    move = int(round((target - 256) * slope / step))
    band = int(np.clip(band + move, 0, 255))
    return band, int(round(np.clip(target - move * step / slope, 0, 511)))


def choose_codes(bench):
    """Band and fine code for 6.0 GHz from the band run, the MMD run at them, then the
    local law from the fine run, which continues the MMD run's ring."""
    bands, periods, slope = fit_band(bench)
    codes, curve = band_curve(bands, periods)
    band, fine_guess = fit.pick_band(codes, curve, TARGET_PERIOD, slope, 256)
    mmd_vectors, mmd_start, state, held, period = mmd_run(bench, band, int(round(fine_guess)))
    band, fine = centre_codes(band, held.fine, period, slope, codes, curve)
    say(f"# fit_mmd_{bench.corner}: band {held.band} fine {held.fine} period {period * 1e12:.3f} ps, "
        f"so the fine run centres on band {band} fine {fine}")
    for _ in range(FINE_ITERATIONS):
        law, fine_state, last = fit_fine(bench, band, min(max(fine, 0), 511), state, held)
        target = law.fine_for(TARGET_PERIOD, band)
        if abs(target - fine) <= FINE_SPAN:
            if not 0 <= target <= 511:
                raise FitError(f"fine code {target:.1f} for 6.0 GHz lies outside 0..511 at band {band}")
            return band, target, law, (mmd_vectors, mmd_start), (fine_state, Codes(band, last[1], realign=1))
        if not 32 <= target <= 480:
            band += int(round((target - 256) * law.fine / law.band))
            band = min(max(band, 0), 255)
            target = law.fine_for(TARGET_PERIOD, band)
        fine = int(round(min(max(target, 0), 511)))
    raise FitError("the fine fit did not settle on a code for 6.0 GHz")


def fit_reference(bench):
    """Delays of the reference buffer: source edge to the detector's edge, and that to ref_clk."""
    name = f"fit_ref_{bench.corner}"
    folder = bench.run_folder(name)
    edges = [REF_T0]
    values = common_values(bench, name, REF_T0 + 0.3e-9, edges)
    values["MAX_STEP"] = "20p"
    vectors, _, _ = run_deck(folder, name, "ref.sp", values)
    reference = detector_reference(vectors, bench.vdd, edges, "pd_clk")
    ref_clk = crossings(vectors, "ref_clk", bench.vdd / 2, "rise")
    ref_clk = np.array([ref_clk[ref_clk > edge - 5e-12][0] for edge in edges])
    ref_delay = float(np.mean(reference - np.array(edges)))
    clk_delay = float(np.mean(ref_clk - reference))
    say(f"# {name}: detector edge {ref_delay * 1e12:.1f} ps after the source edge, ref_clk "
        f"{clk_delay * 1e12:.1f} ps after the detector edge")
    return ref_delay, clk_delay


def fit_mmd(bench, vectors, start, ref_delay, clk_delay):
    """Start-up latency, fb timing and fb edge of the transistor MMD from the MMD run."""
    name = f"fit_mmd_{bench.corner}"
    half = bench.vdd / 2
    fb = crossings(vectors, "fb", half, "rise")
    fb_fall = crossings(vectors, "fb", half, "fall")
    dco = crossings(vectors, "clk_fb", half, "rise")
    fb = fb[fb > start]
    if fb.size < 2:
        raise MeasureError(f"{name}: fewer than two fb edges while the MMD ran")
    counts = list(int(count) for count in measure.edges_between(dco, fb))

    previous = np.array([dco[dco < edge][-1] for edge in fb])
    fb_delay = float(np.mean(fb - previous))
    falls = np.array([fb_fall[fb_fall > edge][0] for edge in fb[:-1]])
    if np.any(falls > fb[1:]):
        raise MeasureError(f"{name}: an fb pulse did not fall before the next one")
    high = falls - fb[:-1]
    end = vectors["time"][-1]
    period = measure.mean_period(dco[dco > end - MMD_PERIOD_WINDOW])
    fb_high = int(round(float(np.mean(high)) / period))

    rise = fit.edge_time(vectors["time"], vectors["fb"], 0.2 * bench.vdd, 0.8 * bench.vdd)
    fb_ramp = fit.ramp_for(float(np.median(rise)))

    # The logic raises ring_run one bridge delay after ref_clk, where the bench raised it at start.
    latency = clk_delay + LOGIC_DELAY + float(fb[0] - start)
    say(f"# {name}: MMD counts {counts}, first fb {(fb[0] - start) * 1e12:.1f} ps after "
        f"the start, fb {fb_delay * 1e12:.1f} ps after a DCO edge, high {np.mean(high) * 1e12:.0f} ps "
        f"({fb_high} DCO cycles of {period * 1e12:.2f} ps), fb 20-80% {np.median(rise) * 1e12:.1f} ps")
    return MmdFit(latency, ref_delay, fb_delay, fb_high, fb_ramp, counts)


# settling run

def placed_edges(start_edge, gap, count, step_cycle=None, step=0.0):
    """Source edges: nominal up to the start edge, then one placed gap after it and the
    rest a period apart, late by step from the step cycle on. The edges in between stay
    nominal and the placed edge keeps more than half a period from the one before."""
    while gap < 0.6 * REF_PERIOD:
        gap += REF_PERIOD
    edges = [REF_T0 + k * REF_PERIOD for k in range(start_edge + 1)]
    whole = max(1, int(np.floor(gap / REF_PERIOD + 0.4)))
    for k in range(1, whole):
        edges.append(edges[start_edge] + k * REF_PERIOD)
    first = start_edge + whole
    for m in range(count):
        late = step if step_cycle is not None and m >= step_cycle else 0.0
        edges.append(edges[start_edge] + gap + m * REF_PERIOD + late)
    return edges, first


def settle_edges(start_edge, latency, phase, cycles):
    """Reference for the settling run: the first fb edge meets its reference edge with
    the given phase error (fb minus reference)."""
    return placed_edges(start_edge, latency - phase, cycles)


def gear_ladder(records):
    ladder = []
    for record in records:
        gear = record["status"] >> 6 & 3
        if not ladder or ladder[-1] != gear:
            ladder.append(gear)
    return ladder


def settling_run(bench, law, band, fine_lock, mmd, start_phase=START_PHASE):
    name = f"settle_{bench.corner}"
    folder = bench.run_folder(name)
    preset = int(min(max(round(fine_lock) + FINE_OFFSET, 0), 511))
    registers = register_parameters(band, preset, 0)
    start_edge = start_cycle(folder, registers)

    edges, first_edge = settle_edges(start_edge, mmd.latency, start_phase, SETTLE_CYCLES)
    stop = edges[-1] + REF_PERIOD / 2

    out_delay = LOGIC_DELAY + mmd.fb_ramp / 2
    parameters = dict(registers)
    parameters.update({
        "HOLD": HOLD,
        "PERIOD_FS": law.period_ref * 1e15, "BAND_REF": law.band_ref, "FINE_REF": law.fine_ref,
        "FINE_FS": law.fine * 1e15, "FINE2_FS": law.fine2 * 1e15, "PROP_FS": law.prop * 1e15,
        "BAND_FS": law.band * 1e15,
        "LATENCY_FS": (mmd.ref_delay + mmd.latency - out_delay) * 1e15,
        "FB_DELAY_FS": mmd.fb_delay * 1e15, "FB_HIGH": mmd.fb_high,
        "REF_T0_FS": REF_T0 * 1e15, "REF_FS": REF_PERIOD * 1e15,
    })
    vvp = spice.compile_verilog(
        [BENCH / "nc_loop_settle.sv", BENCH / "nc_behav_dco.sv", BENCH / "nc_loop_logic.sv",
         BENCH / "nc_loop_log.sv", BENCH / "nc_loop_regs.sv"] + rtl_sources(),
        folder / "settle.vvp", "nc_loop_settle", parameters, folder)

    values = common_values(bench, name, stop, edges)
    values.update({"VVP": vvp.name, "FB_EDGE": f"{mmd.fb_ramp:.4g}", "FB_RES": FB_RESISTANCE,
                   "OPTIONS": SETTLE_OPTIONS, "MAX_STEP": SETTLE_MAX_STEP})
    # At ff a 100 ps step limit let ngspice stop on "Timestep too small" at a decision in
    # lock (doc/notes/loop-bench-cost.md); 20 ps ran through.
    # The detector's fast input makes ngspice step back behind Icarus now and then. The
    # bench allows that notice here alone, and the fb check below holds the logic's edges
    # to the waveform to within 0.5 ps.
    vectors, log, _ = run_deck(folder, name, "settle.sp", values, reversals=True)
    records = spice.read_records(folder / "records.txt", RECORD_FIELDS)["c"]
    fb_events = spice.read_records(folder / "fb_edges.txt", FB_FIELDS)["f"]

    say(f"# {name}: preset band {band} fine {preset} (lock estimate {fine_lock:.1f}), start on reference "
        f"edge {start_edge}, first fb on edge {first_edge}, {len(records)} reference cycles simulated")
    reversals = log.count("time reversal")
    if reversals:
        say(f"# {name}: d_cosim reported {reversals} time-reversal notices")

    # fb left the behavioural MMD exactly: a constant offset from the Verilog edge times
    fb = crossings(vectors, "fb", bench.vdd / 2, "rise")
    verilog = np.array([event["time_fs"] for event in fb_events if event["level"] == 1]) * 1e-15
    pairs = min(verilog.size, fb.size)
    if abs(verilog.size - fb.size) > 1 or pairs < 2:
        raise MeasureError(f"{name}: {verilog.size} fb edges in the logic, {fb.size} at the detector")
    offset = fb[:pairs] - verilog[:pairs]
    say(f"# {name}: fb bridge delay {np.mean(offset) * 1e12:.3f} ps, spread {np.ptp(offset) * 1e15:.1f} fs "
        f"over {fb.size} edges")
    if np.ptp(offset) > 0.5e-12:
        raise MeasureError(f"{name}: fb edges left the bridge with a spread of {np.ptp(offset) * 1e12:.2f} ps")

    # lock, its hold and the gear ladder
    running = [record for record in records if record["cycle"] > start_edge + 1]
    if any(record["loss_of_lock"] for record in running):
        raise DesignFailure(f"{name}: loss_of_lock fired")
    ladder = gear_ladder(running)
    say(f"# {name}: gears {' -> '.join(('acquisition', 'intermediate', 'tracking', 'gear 3')[g] for g in ladder)}")
    if ladder != [0, 1, 2]:
        raise DesignFailure(f"{name}: gear ladder {ladder}, expected acquisition, intermediate, tracking")
    locked_from = next((record["cycle"] for record in running if record["lock"]), None)
    held = 0
    for record in running:
        held = held + 1 if record["lock"] else 0
    if locked_from is None or held < HOLD:
        raise DesignFailure(f"{name}: lock held {held} cycles at the end, {HOLD} needed")

    tail = running[-64:]
    fine = float(np.mean([record["fine"] for record in tail]))
    band_end = tail[-1]["band"]

    reference = detector_reference(vectors, bench.vdd, edges[first_edge:len(records) - 1], "pd_clk")
    errors = measure.phase_errors(fb, reference, REF_PERIOD / 4)
    start_phase = float(errors[0])
    limit = measure.peak_to_peak(errors[-64:])
    phase = float(np.mean(errors[-64:]))
    say(f"# {name}: start phase error {start_phase * 1e12:+.1f} ps, lock after "
        f"{locked_from - start_edge} cycles, held {held}, settled band {band_end} fine {fine:.2f}, "
        f"phase error over the last 64 cycles {limit * 1e12:.2f} ps peak to peak about {phase * 1e12:+.2f} ps")
    return Settled(band_end, fine, locked_from - start_edge, start_phase, limit, phase)


# transistor run

TRACK_GEAR = 2
MID_GEAR = 1
FRAC_BITS = 12

# nodes of the DCO deck that the top holds at the start, named as inside nookclock
TOP_NODES = ("vbp", "vbn", "clk_out", "clk_fb", "div_q", "div_qb")
TOP_BLOCKS = ("xiref.", "xdco.", "xdiv2.", "xclkbuf.")
# and the running MMD with its output, when the hand-over run hands it over too
MMD_NODES = ("fb",)
MMD_BLOCKS = ("xmmd.",)


@dataclass
class TranResult:
    limit_cycle: float
    decisions: list
    kicks: list
    prop_gain: float
    cpu_per_ns: float
    problems: list
    prop_error: float = float("nan")
    fine_error: float = float("nan")
    handover_cpu: float = 0.0
    tran_cpu: float = 0.0
    compare_cpu: float = 0.0


def held_word(codes):
    """The code lines as one number, LINES[0] the most significant bit."""
    levels = codes.levels()
    word = 0
    for name in LINES:
        word = word << 1 | levels[name]
    return word


def deck_state(vectors, index=-1, mmd=False):
    """One point of a DCO deck (the last by default) for the nodes that the top shares
    with it, as named in the deck; with mmd, the MMD's nodes and fb as well."""
    nodes = TOP_NODES + (MMD_NODES if mmd else ())
    blocks = TOP_BLOCKS + (MMD_BLOCKS if mmd else ())
    state = {}
    for node, value in vectors.items():
        if "#" in node or node == "time" or node.startswith("i("):
            continue
        if node in nodes or node.startswith(blocks) or node == "tile_clk":
            state[node] = float(value[index])
    if not any(node.startswith("xdco.xring.") for node in state):
        raise SimulationError("the DCO deck wrote no ring nodes")
    if mmd and not any(node.startswith("xmmd.") for node in state):
        raise SimulationError("the DCO deck wrote no MMD nodes")
    return state


def top_state(state):
    """Node voltages of a DCO deck with the top's names."""
    return {node if node in ("tile_clk", "fb") else f"xtop.{node}": value for node, value in state.items()}


def snapshot_state(vectors):
    """Last point of the DCO deck for the nodes that the top shares with it, with the top's names."""
    return top_state(deck_state(vectors))


@dataclass
class Handover:
    period: float
    state: dict
    first_fb: float
    fb_delay: float


def snapshot_run(bench, band, fine, state, held):
    """The DCO with its loads and the whole MMD at the hand-over codes, continuing the
    fine run's ring, with the MMD released at the start.

    Gives the period at those codes, and the node voltages SNAP_LEAD before the first
    fb edge, which start the ring and the MMD of the transistor run.
    """
    name = f"snap_{bench.corner}"
    codes = Codes(band, fine)
    windows = [(SNAP_SETTLE + SNAP_WINDOW, SNAP_SETTLE, codes), (SNAP_RUN - SNAP_SETTLE - SNAP_WINDOW, 0.0, codes)]
    vectors, rows, start, _, _ = run_fit(bench, name, windows, MMD_WHOLE, state=state, held=held, keep_state=True)
    before, period = rows[0][3], rows[1][3]

    half = bench.vdd / 2
    time = vectors["time"]
    fb = crossings(vectors, "fb", half, "rise")
    if fb.size != 1:
        raise MeasureError(f"{name}: {fb.size} fb edges after the release, expected one")
    dco = crossings(vectors, "clk_fb", half, "rise")
    fb_delay = float(fb[0] - dco[dco < fb[0]][-1])
    index = int(np.searchsorted(time, fb[0] - SNAP_LEAD, side="right")) - 1
    if index < 1 or time[index] < start + SNAP_SETTLE:
        raise MeasureError(f"{name}: the first fb edge at {fb[0]:.4g} s comes too early for the hand-over")
    say(f"# {name}: band {band} fine {fine} prop 8, MMD running, period {period * 1e12:.4f} ps over "
        f"{(windows[1][0]) * 1e9:.1f} ns, {(period - before) / period * 1e6:+.0f} ppm against the window before; "
        f"first fb {(fb[0] - start) * 1e12:.1f} ps after the release, {fb_delay * 1e12:.2f} ps after a DCO edge")
    handed = top_state(deck_state(vectors, index, mmd=True))
    return Handover(period, handed, float(fb[0] - time[index]), fb_delay)


def step_shift(m):
    """Reference displacement of measured edge m: late from STEP_LATE on."""
    return STEP if m >= STEP_LATE else 0.0


def prop_lines(vectors, vdd):
    """Prop units on the code lines at the last point of a run."""
    levels = []
    for k in range(15):
        if f"prop{k}" not in vectors:
            raise SimulationError(f"no vector prop{k} in the raw file")
        levels.append(int(vectors[f"prop{k}"][-1] > vdd / 2))
    code = sum(level << k for k, level in enumerate(levels))
    return int(measure.prop_kicks([code])[0])



def reference_records(folder, edges):
    """Logic records of the bench's reference edges, leaving out the fast start."""
    records = spice.read_records(folder / "records.txt", RECORD_FIELDS)["c"]
    found = []
    for edge in edges:
        near = [record for record in records
                if 0 <= record["time_fs"] * 1e-15 - edge < REF_PERIOD / 4]
        if len(near) != 1:
            raise MeasureError(f"{len(near)} logic records for the reference edge at {edge:.6g} s")
        found.append(near[0])
    return found


def prop_response(fb, records, law):
    """Least-squares gain of the fb period on the prop units, from the waveform.

    Each fb cycle runs on the codes that the logic recorded at its end. Returns the
    gain in seconds of fb period per prop unit, and the one that the fit predicts.
    """
    spans = np.diff(fb)
    units = np.array([measure.prop_kicks([record["prop"]])[0] for record in records], dtype=float)
    fine = np.array([record["fine"] for record in records], dtype=float)
    if spans.size != units.size or spans.size < 4:
        raise MeasureError(f"{spans.size} fb cycles against {units.size} logic records")
    if np.unique(units).size < 2:
        raise DesignFailure("the prop code did not move, so the DCO's response cannot be seen")
    design = np.column_stack([np.ones_like(units), units])
    if np.unique(fine).size > 1:
        design = np.column_stack([design, fine - fine.mean()])
    solution, _, rank, _ = np.linalg.lstsq(design, spans, rcond=None)
    if rank < design.shape[1]:
        raise MeasureError("the prop and fine codes do not separate in the transistor run")
    return float(solution[1]), RATIO_N * law.prop


def loop_checks(counts, gears, decisions, kicks, prop_gain, prop_expected):
    """What the transistor run must show, as a list of the misses.

    decisions[m] is the detector's decision at measured edge m (1 early), kicks[m] the
    prop kick in units that a tracking decision (edges before MID_EDGE) drew, gears[m]
    the gear class in the record of edge m.
    """
    problems = []
    if any(count != RATIO_N for count in counts):
        problems.append(f"MMD counted {sorted(set(int(c) for c in counts))} DCO cycles, not {RATIO_N}")
    if len(decisions) != TRAN_CYCLES or len(kicks) != MID_EDGE or len(gears) != TRAN_CYCLES + 1:
        raise MeasureError(f"{len(decisions)} decisions, {len(kicks)} kicks and {len(gears)} gear records "
                           f"for {TRAN_CYCLES} cycles")
    if any(gear != TRACK_GEAR for gear in gears[:MID_EDGE + 1]):
        problems.append(f"the logic left the tracking gear before edge {MID_EDGE}: {gears}")
    if any(gear != MID_GEAR for gear in gears[MID_EDGE + 1:]):
        problems.append(f"the logic did not hold the intermediate gear after edge {MID_EDGE}: {gears}")
    before = decisions[:STEP_LATE]
    if sum(1 for a, b in zip(before, before[1:]) if a != b) < 2:
        problems.append(f"the decisions before the step changed sign fewer than twice: {before}")
    if not decisions[STEP_LATE]:
        problems.append("the decision where the reference moved late was late")
    for m, (decision, kick) in enumerate(zip(decisions, kicks)):
        if (kick > 0) != bool(decision) or kick == 0:
            problems.append(f"decision {decision} at cycle {m} drew a kick of {kick:+d} units")
    if not 0.5 <= prop_gain / prop_expected <= 2.0:
        problems.append(f"the DCO answered a prop unit with {prop_gain * 1e15:+.1f} fs of fb period, "
                        f"against {prop_expected * 1e15:+.1f} from the fit")
    return problems


def transistor_run(bench, settled, law, handover, ref_delay):
    name = f"tran_{bench.corner}"
    half = bench.vdd / 2

    # hand-over: the fine code and fraction that give the target period on transistors
    fine_start = int(round(settled.fine))
    cpu = spice.child_cpu_seconds()
    snap = snapshot_run(bench, settled.band, fine_start, *handover)
    handover_cpu = spice.child_cpu_seconds() - cpu
    slope = law.fine + 2 * law.fine2 * (fine_start - law.fine_ref)
    fine_real = fine_start + (TARGET_PERIOD - snap.period) / slope
    if not 0 <= fine_real < 511:
        raise DesignFailure(f"{name}: the hand-over fine code {fine_real:.2f} lies outside the DAC")
    preset = int(np.floor(fine_real))
    fraction = int(round((fine_real - preset) * (1 << FRAC_BITS)))
    if fraction == 1 << FRAC_BITS:
        preset, fraction = preset + 1, 0
    say(f"# {name}: settled fine {settled.fine:.2f} in the settling run; on transistors fine {fine_start} "
        f"gives {snap.period * 1e12:.4f} ps, so the integrator starts at {fine_real:.3f}")

    folder = bench.run_folder(name)
    held = Codes(settled.band, fine_start, 8, ratio=RATIO_N, iref_en=1, ring_run=1, realign=0)
    parameters = register_parameters(settled.band, preset, TRACK_GEAR)
    parameters.update({"PRESET_FRAC": fraction, "HELD": f"50'd{held_word(held)}", "MID_EDGE": MID_EDGE})
    vvp = spice.compile_verilog(
        [BENCH / "nc_loop_tran.sv", BENCH / "nc_loop_logic.sv", BENCH / "nc_loop_log.sv", BENCH / "nc_loop_regs.sv"] + rtl_sources(),
        folder / "tran.vvp", "nc_loop_tran", parameters, folder)

    # The first fb edge comes SNAP_LEAD after the start, as in the hand-over run, and
    # the reference is placed to meet it at the settled phase.
    first = snap.first_fb - settled.phase - ref_delay
    edges = [RELEASE_EDGE] + [first + m * REF_PERIOD + step_shift(m) for m in range(TRAN_CYCLES + 1)]
    stop = edges[-1] + TAIL
    # The run pauses at the start of the CPU window to report the CPU spent so far.
    analysis = "\n".join([f"stop when time gt {CPU_WINDOW_FROM:.9e}", f"tran 1p {stop:.9e} 0 {MAX_STEP}",
                          "rusage time", "delete all", "resume", "rusage time"])
    values = common_values(bench, name, stop, edges, RELEASE_WIDTH)
    values.update({"VVP": vvp.name, "LINES": logic_bridges(bench.vdd, held),
                   "LOGIC_OUT": " ".join(f"d_{line}" for line in LINES), "ANALYSIS": analysis})
    cpu = spice.child_cpu_seconds()
    vectors, log, _ = run_deck(folder, name, "tran.sp", values, forced=snap.state, bias="xtop.",
                               op_options=(OP_OPTIONS_KLU, OP_OPTIONS))
    tran_cpu = spice.child_cpu_seconds() - cpu
    spice.check_reached(vectors, stop, name)
    cpu_per_ns = window_cpu(log) / ((stop - CPU_WINDOW_FROM) * 1e9)
    records = reference_records(folder, edges[1:])

    fb = crossings(vectors, "fb", half, "rise")
    reference = detector_reference(vectors, bench.vdd, edges[1:])
    errors = measure.phase_errors(fb, reference, REF_PERIOD / 4)
    fb_lock = np.array([fb[np.argmin(np.abs(fb - edge))] for edge in reference])
    dco = crossings(vectors, "xtop.clk_fb", half, "rise")
    counts = measure.edges_between(dco, fb_lock)
    say(f"# {name}: first fb {(fb_lock[0] - snap.first_fb) * 1e12:+.3f} ps off the hand-over run's, start phase "
        f"{errors[0] * 1e12:+.2f} ps against the settled {settled.phase * 1e12:+.2f} ps")
    if abs(fb_lock[0] - snap.first_fb) > PLACEMENT_LIMIT:
        raise SimulationError(f"{name}: the first fb edge came {(fb_lock[0] - snap.first_fb) * 1e12:+.2f} ps off "
                              f"the hand-over run's, so the reference missed the settled phase")

    # The logic samples each decision at the next edge and kicks in the cycle after
    # that. The last tracking decision's kick is in the record of the gear's second edge.
    decisions = [record["early"] for record in records[1:]]
    units = [int(measure.prop_kicks([record["prop"]])[0]) for record in records]
    kicks = units[2:MID_EDGE + 2]
    gears = [record["status"] >> 6 & 3 for record in records]
    tracking_edges = slice(0, MID_EDGE + 2)
    prop_gain, prop_expected = prop_response(fb_lock[tracking_edges], records[1:MID_EDGE + 2], law)

    say(f"# {name}: phase error fb minus reference at the detector (ps) by cycle: "
        + " ".join(f"{value * 1e12:+.2f}" for value in errors))
    say(f"# {name}: reference moved {STEP * 1e12:+.0f} ps from cycle {STEP_LATE}, where the filter entered "
        f"its first intermediate gear")
    say(f"# {name}: DCO cycles per fb cycle: {' '.join(str(c) for c in counts)}")
    say(f"# {name}: decision (1 early) at each edge: {' '.join(str(d) for d in decisions)}")
    say(f"# {name}: gear class in each record: {' '.join(str(g) for g in gears)}")
    say(f"# {name}: prop kick in units that each tracking decision drew: {' '.join(f'{k:+d}' for k in kicks)}")
    say(f"# {name}: fine code in each record: {' '.join(str(record['fine']) for record in records)}")
    say(f"# {name}: fb period against prop from the waveform {prop_gain * 1e15:+.1f} fs a unit, "
        f"the fit predicts {prop_expected * 1e15:+.1f}")
    say(f"# {name}: {window_cpu(log):.0f} CPU s for the {(stop - CPU_WINDOW_FROM) * 1e9:.2f} ns from "
        f"{CPU_WINDOW_FROM * 1e9:.0f} ns to the end")

    problems = loop_checks(counts, gears, decisions, kicks, prop_gain, prop_expected)
    limit = measure.peak_to_peak(errors[:STEP_LATE])
    result = TranResult(limit, decisions, kicks, prop_gain, cpu_per_ns, problems,
                        handover_cpu=handover_cpu, tran_cpu=tran_cpu)

    cpu = time.process_time()
    cycle_law = loopcompare.CycleLaw(RATIO_N, fine_start, snap.period, slope, law.fine2, law.prop)
    result.prop_error, result.fine_error = compare_with_model(
        name, folder, cycle_law, fb_lock, errors, records, decisions, settled.phase)
    result.compare_cpu = time.process_time() - cpu
    return result


def read_gear_switch(folder):
    """Filter state at the gear switch from gear.txt: edge, integrator, sigma-delta, kick, shift."""
    rows = spice.read_records(Path(folder) / "gear.txt", {"g": ["edge", "integ", "sd_acc", "kick", "shift"]})["g"]
    if len(rows) != 1:
        raise MeasureError(f"{len(rows)} gear switches in {folder}/gear.txt, expected one")
    return rows[0]


def compare_with_model(name, folder, cycle_law, fb, errors, records, decisions, flip):
    """Both parts of the comparison with the model, printed; returns their errors in %."""
    track_kick, _ = tracking.reset_gear()
    spans = np.diff(fb)[1:MID_EDGE + 1]
    fines = [record["fine"] for record in records[2:MID_EDGE + 2]]
    unit = RATIO_N * cycle_law.prop
    gain, prop_error = loopcompare.prop_part(spans, decisions[:MID_EDGE], fines, cycle_law, track_kick)
    say(f"# {name}: prop part, fb period against the prop units that tracking decisions 0 to {MID_EDGE - 1} call "
        f"for: {gain * 1e15:+.1f} fs a unit, the model's unit {unit * 1e15:+.1f}, error {prop_error:.1f}%")

    switch = read_gear_switch(folder)
    if switch["edge"] != MID_EDGE:
        raise MeasureError(f"{name}: the gear switched on edge {switch['edge']}, not {MID_EDGE}")
    state = loopcompare.MidFilter(switch["integ"], switch["sd_acc"], switch["kick"], switch["shift"])
    codes = (records[MID_EDGE + 1]["fine"], int(measure.prop_kicks([records[MID_EDGE + 1]["prop"]])[0]) + 8)
    fine_error, model, own, transistor = loopcompare.step_part(
        cycle_law, state, codes, float(errors[MID_EDGE]), fb[MID_EDGE:], STEP, flip, REF_PERIOD)
    say(f"# {name}: fine part, gear kick {switch['kick'] / 8:g} LSB, integrator gain 2^-{switch['shift']} LSB; "
        f"model decisions {' '.join(str(d) for d in model.decisions)} against the transistors' "
        f"{' '.join(str(d) for d in decisions[MID_EDGE:])}")
    say(f"# {name}: fine part, fb displacement from edge {MID_EDGE} against the reference period (ps): "
        f"transistors {' '.join(f'{v * 1e12:+.2f}' for v in transistor)}, model "
        f"{' '.join(f'{v * 1e12:+.2f}' for v in model.displacement)}, the loop's response in the model "
        f"{' '.join(f'{v * 1e12:+.2f}' for v in own)}, error {fine_error:.1f}%")
    return prop_error, fine_error


# bench

def bench_from_environment(arguments):
    run = spice.bench_setup(arguments)
    return Bench(run.corner, run.vdd, run.folder, run.header, run.netlist)


def main(argv=None):
    arguments = spice.bench_arguments("nookclock.loopbench", argv)

    bench = None
    try:
        bench = bench_from_environment(arguments)
        say(f"# loop bench at corner {bench.corner}, vdd {bench.vdd} V, in {bench.folder}")
        band, fine_lock, law, (mmd_vectors, mmd_start), handover = choose_codes(bench)
        ref_delay, clk_delay = fit_reference(bench)
        mmd = fit_mmd(bench, mmd_vectors, mmd_start, ref_delay, clk_delay)
        say(f"# fits at {bench.corner}: band {band}, fine {fine_lock:.1f} for 6.0 GHz, fine LSB "
            f"{law.fine / TARGET_PERIOD * 1e6:.1f} ppm of the period, prop unit {law.prop / TARGET_PERIOD * 1e6:.2f} ppm, "
            f"band step {law.band / TARGET_PERIOD * 100:.3f}%, start-up latency {mmd.latency * 1e12:.1f} ps")
        if any(count != RATIO_N for count in mmd.counts):
            raise DesignFailure(f"fit_mmd_{bench.corner}: MMD counted {mmd.counts}, not {RATIO_N}")

        fits_cpu = spice.child_cpu_seconds() - bench.cpu_start
        settled = settling_run(bench, law, band, fine_lock, mmd)
        settle_cpu = spice.child_cpu_seconds() - bench.cpu_start - fits_cpu
        result = transistor_run(bench, settled, law, handover, mmd.ref_delay)
        cpu = spice.child_cpu_seconds()
        dco_cpu = dco_cost(bench, *handover)
        dco_deck_cpu = spice.child_cpu_seconds() - cpu
    except DesignFailure as failure:
        say(f"# loop bench: {failure}")
        say("locked = 0")
        say(f"cpu_s = {spice.child_cpu_seconds() - (bench.cpu_start if bench else 0.0):.1f}")
        return 0
    except (SimulationError, MeasureError, FitError, OSError) as fault:
        say(f"# loop bench stopped: {fault}")
        say(f"cpu_s = {spice.child_cpu_seconds() - (bench.cpu_start if bench else 0.0):.1f}")
        return 1

    corner = bench.corner
    for problem in result.problems:
        say(f"# tran_{corner}: {problem}")
    say(f"# locked: settling run settle_{corner} (behavioural DCO and MMD fitted at {corner}, transistor "
        f"reference buffer and detector) locked after {settled.lock_cycles} cycles and held {HOLD}, and "
        f"transistor run tran_{corner} (every block on transistors, {TRAN_CYCLES} reference cycles) "
        + ("passed its checks" if not result.problems else "failed its checks"))
    say(f"locked = {0 if result.problems else 1}")
    # A limit cycle exists only in lock, so a run that failed its checks prints none.
    say(f"# limit_cycle_pp_ps: transistor run tran_{corner}, detector phase error over reference cycles "
        f"0 to {STEP_LATE - 1} after the start in lock, before the step")
    if result.problems:
        say(f"# tran_{corner}: no limit cycle, since the run failed its checks; the phase error spanned "
            f"{result.limit_cycle * 1e12:.3f} ps over those cycles")
    else:
        say(f"limit_cycle_pp_ps = {result.limit_cycle * 1e12:.3f}")
    say(f"# settle_*: settling run settle_{corner}")
    say(f"settle_lock_cycles = {settled.lock_cycles}")
    say(f"settle_start_phase_ps = {settled.start_phase * 1e12:.2f}")
    say(f"settle_limit_cycle_pp_ps = {settled.limit_cycle * 1e12:.3f}")
    say(f"# prop_response_fs: transistor run tran_{corner}, fb period per prop unit from the waveform")
    say(f"prop_response_fs = {result.prop_gain * 1e15:.2f}")
    say(f"# step_error_pct: the worse of the prop part (tracking, cycles 0 to {MID_EDGE - 1} of tran_{corner}) "
        f"and the fine part (the step in the first intermediate gear from edge {MID_EDGE}), in % of the "
        f"loop's own response in the model")
    say(f"step_error_prop_pct = {result.prop_error:.1f}")
    say(f"step_error_fine_pct = {result.fine_error:.1f}")
    say(f"step_error_pct = {max(result.prop_error, result.fine_error):.1f}")
    say(f"# top_cpu_s_per_ns: transistor run tran_{corner}, every block on transistors, ring running, "
        f"from {CPU_WINDOW_FROM * 1e9:.0f} ns to the end; top_cost_ratio against the DCO with its loads "
        f"in dco_cost_{corner} of the same run")
    say(f"top_cpu_s_per_ns = {result.cpu_per_ns:.2f}")
    say(f"dco_cpu_s_per_ns = {dco_cpu:.2f}")
    say(f"top_cost_ratio = {result.cpu_per_ns / dco_cpu:.2f}")
    say(f"# cpu_*_s: CPU seconds by part (ngspice, Icarus and vvp children; the comparison in the bench itself)")
    say(f"cpu_fits_s = {fits_cpu:.1f}")
    say(f"cpu_settle_s = {settle_cpu:.1f}")
    say(f"cpu_handover_s = {result.handover_cpu:.1f}")
    say(f"cpu_tran_s = {result.tran_cpu:.1f}")
    say(f"cpu_compare_s = {result.compare_cpu:.2f}")
    say(f"cpu_dco_deck_s = {dco_deck_cpu:.1f}")
    say(f"# cpu_s: CPU seconds of the bench's children and of the bench itself")
    say(f"cpu_s = {spice.child_cpu_seconds() - bench.cpu_start + time.process_time():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
