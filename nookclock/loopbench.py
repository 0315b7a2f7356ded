"""Loop bench at one corner: block fits, the settling run and the transistor run."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from nookclock import fit, measure, spice
from nookclock.fit import FitError
from nookclock.measure import MeasureError
from nookclock.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "loop"
RTL = ROOT / "rtl"

REF_PERIOD = 4e-9
REF_T0 = 1e-9
REF_EDGE = 30e-12
LINE_EDGE = 20e-12
LOGIC_DELAY = 10e-12
RATIO_N = 24
TARGET_PERIOD = REF_PERIOD / RATIO_N

# settling run
START_PHASE = 40e-12
FINE_OFFSET = 24
HOLD = 200
SETTLE_CYCLES = 1200
FB_RESISTANCE = 100

# transistor run
TRAN_CYCLES = 20
STEP_CYCLE = 12
STEP = 5e-12
SKIP_CYCLES = 2

# fits
BAND_CODES = (0, 51, 102, 153, 204, 255)
FINE_SPAN = 48
FINE_ITERATIONS = 3
FIT_SETTLE = 0.4e-9
START_SETTLE = 1.0e-9

OPTIONS = ".option method=trap reltol=1e-4 chgtol=1e-16 itl1=2000"
OP_OPTIONS = ".option method=trap reltol=1e-3 chgtol=1e-16 itl1=2000"
MAX_STEP = "100p"

# code and control lines, in the order of nookclock's ports and of the logic's output vector
LINES = (["iref_en", "ring_run", "realign"]
         + [f"ratio{k}" for k in range(3, -1, -1)]
         + [f"band{k}" for k in range(7, -1, -1)]
         + [f"fine_t{k}" for k in range(14, -1, -1)]
         + [f"fine_b{k}" for k in range(4, -1, -1)]
         + [f"prop{k}" for k in range(14, -1, -1)])

# lines that the transistor run's logic sends inverted, so that they are high at the operating point
INVERTED = ("iref_en", "realign")

RECORD_FIELDS = {"c": ["cycle", "time_fs", "band", "fine", "prop", "early", "lock", "loss_of_lock",
                       "status", "run", "ratio"]}
FB_FIELDS = {"f": ["time_fs", "level"]}


def say(text=""):
    print(text, flush=True)


class DesignFailure(Exception):
    """A run that completed and measured, but missed what the bench requires."""


@dataclass
class Codes:
    band: int
    fine: int
    units: int = 8
    ratio: int = RATIO_N
    iref_en: int = 1
    ring_run: int = 1
    realign: int = 0

    def levels(self):
        if not (0 <= self.band <= 255 and 0 <= self.fine <= 511 and 0 <= self.units <= 15):
            raise FitError(f"codes out of range: band {self.band} fine {self.fine} prop {self.units}")
        value = {"iref_en": self.iref_en, "ring_run": self.ring_run, "realign": self.realign}
        for k in range(4):
            value[f"ratio{k}"] = (self.ratio - 16) >> k & 1
        for k in range(8):
            value[f"band{k}"] = self.band >> k & 1
        for k in range(15):
            value[f"fine_t{k}"] = int((self.fine >> 5) > k)
            value[f"prop{k}"] = int(self.units > k)
        for k in range(5):
            value[f"fine_b{k}"] = self.fine >> k & 1
        return value


@dataclass
class Bench:
    corner: str
    vdd: float
    folder: Path
    header: Path
    netlist: Path
    cpu_start: float = field(default_factory=spice.child_cpu_seconds)

    def run_folder(self, name):
        folder = self.folder / name
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        return folder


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
    fine: int
    lock_cycles: int
    start_phase: float
    limit_cycle: float


# deck pieces

def reference_pwl(edges, vdd):
    """PWL points of a reference with rising edges centred on edges and a 50% duty cycle."""
    points = ["+ 0 0"]
    half = REF_EDGE / 2
    for index, edge in enumerate(edges):
        fall = edge + REF_PERIOD / 2
        if index + 1 < len(edges) and edges[index + 1] - fall < REF_EDGE:
            raise SimulationError("reference edges too close for the falling edge")
        for time, level in ((edge - half, 0), (edge + half, vdd), (fall - half, vdd), (fall + half, 0)):
            points.append(f"+ {time:.9e} {level:.6g}")
    return "\n".join(points)


def line_sources(schedule, vdd):
    """Bench sources for the code lines: PWL through 1 kohm with 20 ps edges, as the logic drives them."""
    out = []
    for name in LINES:
        levels = [(time, codes.levels()[name]) for time, codes in schedule]
        present = levels[0][1]
        points = [f"0 {present * vdd:.6g}"]
        for time, level in levels[1:]:
            if level != present:
                points.append(f"{time:.9e} {present * vdd:.6g}")
                points.append(f"{time + LINE_EDGE:.9e} {level * vdd:.6g}")
                present = level
        out.append(f"Vl_{name} s_{name} vss PWL({' '.join(points)})")
        out.append(f"Rl_{name} s_{name} {name} {{1k*rfac}}")
    return "\n".join(out)


def logic_bridges(vdd):
    """The logic's output vector through dac_bridge and 1 kohm into the code lines.

    The INVERTED lines come inverted from the logic and their bridge swaps the levels back.
    """
    straight = [name for name in LINES if name not in INVERTED]
    out = [f"Alines [{' '.join(f'd_{name}' for name in straight)}] "
           f"[{' '.join(f'a_{name}' for name in straight)}] lines_out",
           f"Ainverted [{' '.join(f'd_{name}' for name in INVERTED)}] "
           f"[{' '.join(f'a_{name}' for name in INVERTED)}] inverted_out"]
    for model, low, high in (("lines_out", 0, vdd), ("inverted_out", vdd, 0)):
        out.append(f".model {model} dac_bridge(out_low={low:.6g} out_high={high:.6g} out_undef={vdd / 2:.6g} "
                   f"t_rise={LINE_EDGE:.3g} t_fall={LINE_EDGE:.3g})")
    for name in LINES:
        out.append(f"Rl_{name} a_{name} {name} {{1k*rfac}}")
    return "\n".join(out)


def top_instance():
    return "Xtop vdd vss ref_in ref_clk early fb tile_clk " + " ".join(LINES) + " nookclock"


def common_values(bench, name, stop, ref_edges):
    return {
        "HEADER": bench.header, "NETLIST": bench.netlist, "ROOT": ROOT,
        "OPTIONS": OPTIONS, "MAX_STEP": MAX_STEP, "STEP": "1p", "STOP": f"{stop:.9e}",
        "RAW": f"{name}.raw", "VDD": f"{bench.vdd:.6g}", "HALF_VDD": f"{bench.vdd / 2:.6g}",
        "REF_PWL": reference_pwl(ref_edges, bench.vdd), "LOGIC_DELAY": f"{LOGIC_DELAY:.3g}",
        "TOP": top_instance(),
    }


def run_deck(folder, name, template, values):
    """Operating point at the looser tolerance, then the transient from it.

    The operating point with the MMD's held dynamic nodes does not converge at
    reltol=1e-4, so a first run finds it at 1e-3 and every node voltage is then
    pinned with .ic for the transient's own operating point.
    """
    text = (BENCH / template).read_text()
    op_name = f"{name}_op"
    op_text = re.sub(r"(?ms)^\.control$.*?^\.endc$", f".control\nop\nwrite {op_name}.raw\n.endc", text)
    op_values = dict(values, OPTIONS=OP_OPTIONS, INITIAL="")
    (folder / f"{op_name}.sp").write_text(spice.fill(op_text, op_values))
    spice.run_ngspice(folder / f"{op_name}.sp", folder)
    point = spice.read_raw(folder / f"{op_name}.raw")
    pins = [f".ic v({node})={value[0]:.9g}" for node, value in point.items()
            if "#" not in node and not node.startswith("i(")]
    (folder / f"{name}.ic").write_text("\n".join(pins) + "\n")

    deck = folder / f"{name}.sp"
    deck.write_text(spice.fill(text, dict(values, INITIAL=f".include {name}.ic")))
    log = spice.run_ngspice(deck, folder)
    return spice.read_raw(folder / f"{name}.raw"), log


def crossings(vectors, node, level, direction):
    if node not in vectors:
        raise SimulationError(f"no vector {node} in the raw file")
    return measure.crossings(vectors["time"], vectors[node], level, direction)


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

def run_fit(bench, name, windows, template="fit.sp", dco_node="xtop.clk_fb"):
    """One transient with bench-driven codes, a window of codes after another.

    The ring and the MMD start together at the first window. Returns the vectors,
    one row (band, fine, prop units, period) a window, and the start time.
    """
    folder = bench.run_folder(name)
    start = REF_T0 + LOGIC_DELAY
    first = windows[0][2]
    schedule = [(0.0, Codes(first.band, first.fine, first.units, ring_run=0, realign=1))]
    spans = []
    time = start
    for length, settle, codes in windows:
        schedule.append((time, codes))
        spans.append((time + settle, time + length, codes))
        time += length
    stop = time
    edges = [REF_T0 + k * REF_PERIOD for k in range(int(stop / REF_PERIOD) + 1)]

    values = common_values(bench, name, stop, edges)
    values["LINES"] = line_sources(schedule, bench.vdd)
    vectors, _ = run_deck(folder, name, template, values)
    spice.check_reached(vectors, stop, name)

    dco = crossings(vectors, dco_node, bench.vdd / 2, "rise")
    rows = []
    for begin, end, codes in spans:
        period = measure.mean_period(dco[(dco > begin) & (dco < end)])
        rows.append((codes.band, codes.fine, codes.units, period))
    return vectors, rows, start, edges


def fit_band(bench):
    windows = [(1.6e-9, 0.3e-9, Codes(band, 256)) for band in BAND_CODES]
    windows[0] = (2.0e-9, START_SETTLE, windows[0][2])
    name = f"fit_band_{bench.corner}"
    _, rows, _, _ = run_fit(bench, name, windows, "band.sp", "clk_fb")
    for band, _, _, period in rows:
        say(f"# {name}: band {band:3d} fine 256 period {period * 1e12:.3f} ps ({1e-9 / period:.4f} GHz)")
    return [row[0] for row in rows], [row[3] for row in rows]


def fit_fine(bench, band, fine):
    low = max(0, fine - FINE_SPAN)
    high = min(511, fine + FINE_SPAN)
    windows = [(9.0e-9, 6.0e-9, Codes(band, fine)),
               (2.0e-9, FIT_SETTLE, Codes(band, low)),
               (2.0e-9, FIT_SETTLE, Codes(band, high)),
               (2.0e-9, FIT_SETTLE, Codes(band, fine, 1)),
               (2.0e-9, FIT_SETTLE, Codes(band, fine, 15)),
               (2.0e-9, FIT_SETTLE, Codes(band + 1 if band < 255 else band - 1, fine)),
               (2.0e-9, FIT_SETTLE, Codes(band, fine))]
    name = f"fit_fine_{bench.corner}"
    vectors, rows, start, edges = run_fit(bench, name, windows)

    # The first window holds the ring's start-up, so the law comes from the later ones.
    law, residual = fit.fit_dco(rows[1:], band_ref=band, fine_ref=fine)
    say(f"# {name}: band {band} fine {fine} period {rows[0][3] * 1e12:.4f} ps 6 to 9 ns after the start")
    for row, error in zip(rows[1:], residual):
        say(f"# {name}: band {row[0]} fine {row[1]} prop {row[2]:2d} period {row[3] * 1e12:.4f} ps "
            f"(fit residual {error * 1e15:+.2f} fs)")
    say(f"# {name}: the period moved {(rows[-1][3] - rows[0][3]) * 1e15:+.1f} fs at the same codes "
        f"from 6 to 9 ns to 19 to 21 ns after the start")
    return law, vectors, start, edges


def choose_codes(bench):
    """Band and fine code for 6.0 GHz from the band run, then the local law from the fine run."""
    bands, periods = fit_band(bench)
    slope_guess = (periods[-1] - periods[0]) / (bands[-1] - bands[0]) / 32
    band, fine_guess = fit.pick_band(bands, periods, TARGET_PERIOD, slope_guess, 256)
    fine = int(round(fine_guess))
    for _ in range(FINE_ITERATIONS):
        law, vectors, start, edges = fit_fine(bench, band, min(max(fine, 0), 511))
        target = law.fine_for(TARGET_PERIOD, band)
        if abs(target - fine) <= FINE_SPAN:
            if not 0 <= target <= 511:
                raise FitError(f"fine code {target:.1f} for 6.0 GHz lies outside 0..511 at band {band}")
            return band, target, law, vectors, start, edges
        if not 32 <= target <= 480:
            band += int(round((target - 256) * law.fine / law.band))
            band = min(max(band, 0), 255)
            target = law.fine_for(TARGET_PERIOD, band)
        fine = int(round(min(max(target, 0), 511)))
    raise FitError("the fine fit did not settle on a code for 6.0 GHz")


def fit_mmd(bench, vectors, start, edges, law, band):
    """Start-up latency, fb timing and fb edge of the transistor MMD from the fine run."""
    half = bench.vdd / 2
    fb = crossings(vectors, "fb", half, "rise")
    fb_fall = crossings(vectors, "fb", half, "fall")
    dco = crossings(vectors, "xtop.clk_fb", half, "rise")
    fb = fb[fb > start]
    if fb.size < 3:
        raise MeasureError("fewer than three fb edges in the fine run")
    counts = list(measure.edges_between(dco, fb))

    previous = np.array([dco[dco < edge][-1] for edge in fb])
    fb_delay = float(np.mean(fb - previous))
    falls = np.array([fb_fall[fb_fall > edge][0] for edge in fb[:-1]])
    high = falls - fb[:-1]
    period = law.period(band, law.fine_ref)
    fb_high = int(round(float(np.mean(high)) / period))

    rise = fit.edge_time(vectors["time"], vectors["fb"], 0.2 * bench.vdd, 0.8 * bench.vdd)
    fb_ramp = fit.ramp_for(float(np.median(rise)))

    # reference at the detector against the source, and ref_clk against it
    reference = detector_reference(vectors, bench.vdd, edges[:2])
    ref_delay = float(reference[0] - edges[0])
    ref_clk = crossings(vectors, "ref_clk", half, "rise")
    ref_clk_delay = float(ref_clk[ref_clk > edges[0]][0] - reference[0])

    # The logic raises ring_run one bridge delay after ref_clk, where the bench raised it at start.
    latency = ref_clk_delay + LOGIC_DELAY + float(fb[0] - start)
    say(f"# fit_fine_{bench.corner}: MMD counts {counts}, first fb {(fb[0] - start) * 1e12:.1f} ps after "
        f"the start, fb {fb_delay * 1e12:.1f} ps after a DCO edge, high {np.mean(high) * 1e12:.0f} ps "
        f"({fb_high} DCO cycles), fb 20-80% {np.median(rise) * 1e12:.1f} ps")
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


def settling_run(bench, law, band, fine_lock, mmd):
    name = f"settle_{bench.corner}"
    folder = bench.run_folder(name)
    preset = int(min(max(round(fine_lock) + FINE_OFFSET, 0), 511))
    registers = register_parameters(band, preset, 0)
    start_edge = start_cycle(folder, registers)

    edges, first_edge = settle_edges(start_edge, mmd.latency, START_PHASE, SETTLE_CYCLES)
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
    values.update({"VVP": vvp, "FB_EDGE": f"{mmd.fb_ramp:.4g}", "FB_RES": FB_RESISTANCE})
    vectors, log = run_deck(folder, name, "settle.sp", values)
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
    fine = int(round(np.mean([record["fine"] for record in tail])))
    band_end = tail[-1]["band"]

    reference = detector_reference(vectors, bench.vdd, edges[first_edge:len(records) - 1], "pd_clk")
    errors = measure.phase_errors(fb, reference, REF_PERIOD / 4)
    start_phase = float(errors[0])
    limit = measure.peak_to_peak(errors[-64:])
    say(f"# {name}: start phase error {start_phase * 1e12:+.1f} ps, lock after "
        f"{locked_from - start_edge} cycles, held {held}, settled band {band_end} fine {fine}, "
        f"phase error over the last 64 cycles {limit * 1e12:.2f} ps peak to peak")
    return Settled(band_end, fine, locked_from - start_edge, start_phase, limit)


# transistor run

def transistor_edges(start_edge, latency, cycles, step_cycle, step):
    """Reference for the transistor run: on the fb edges, late by step from step_cycle on."""
    return placed_edges(start_edge, latency, cycles, step_cycle, step)


def transistor_deck(bench, name, folder, vvp, edges, stop):
    values = common_values(bench, name, stop, edges)
    values.update({"VVP": vvp, "LINES": logic_bridges(bench.vdd),
                   "LOGIC_OUT": " ".join(f"d_{line}" for line in LINES)})
    vectors, log = run_deck(folder, name, "tran.sp", values)
    spice.check_reached(vectors, stop, name)
    return vectors, log


def transistor_run(bench, settled, latency_guess):
    name = f"tran_{bench.corner}"
    folder = bench.run_folder(name)
    registers = register_parameters(settled.band, settled.fine, 2)
    start_edge = start_cycle(folder, registers)
    vvp = spice.compile_verilog(
        [BENCH / "nc_loop_tran.sv", BENCH / "nc_loop_logic.sv", BENCH / "nc_loop_log.sv", BENCH / "nc_loop_regs.sv"] + rtl_sources(),
        folder / "tran.vvp", "nc_loop_tran", registers, folder)
    half = bench.vdd / 2

    # pre-run to the first fb edge for the start-up latency
    pre = f"pre_{bench.corner}"
    edges = [REF_T0 + k * REF_PERIOD for k in range(start_edge + int(latency_guess / REF_PERIOD) + 3)]
    stop = edges[start_edge] + latency_guess + REF_PERIOD / 2
    vectors, _ = transistor_deck(bench, pre, folder, vvp, edges, stop)
    fb = crossings(vectors, "fb", half, "rise")
    fb = fb[fb > edges[start_edge]]
    if fb.size == 0:
        raise DesignFailure(f"{pre}: no fb edge within {(stop - edges[start_edge]) * 1e9:.2f} ns of the start")
    start_reference = detector_reference(vectors, bench.vdd, edges[start_edge:start_edge + 1])[0]
    latency = float(fb[0] - start_reference)
    say(f"# {pre}: start on reference edge {start_edge}, first fb {latency * 1e12:.1f} ps after it "
        f"at the detector (fit estimate {latency_guess * 1e12:.1f} ps)")

    # 20 cycles in lock, with the reference placed on fb and a step late in the run
    (folder / "records.txt").unlink()
    edges, first_edge = transistor_edges(start_edge, latency, TRAN_CYCLES, STEP_CYCLE, STEP)
    stop = edges[-1] + REF_PERIOD / 4
    vectors, _ = transistor_deck(bench, name, folder, vvp, edges, stop)
    records = {record["cycle"]: record for record in
               spice.read_records(folder / "records.txt", RECORD_FIELDS)["c"]}

    fb = crossings(vectors, "fb", half, "rise")
    fb = fb[fb > edges[start_edge]]
    reference = detector_reference(vectors, bench.vdd, edges[first_edge:])
    errors = measure.phase_errors(fb, reference, REF_PERIOD / 4)
    fb_lock = np.array([fb[np.argmin(np.abs(fb - edge))] for edge in reference])
    dco = crossings(vectors, "xtop.clk_fb", half, "rise")
    counts = measure.edges_between(dco, fb_lock)

    kicks = []
    for m in range(TRAN_CYCLES):
        record = records.get(first_edge + m)
        if record is None:
            raise MeasureError(f"{name}: no logic record for reference edge {first_edge + m}")
        kicks.append((record["early"], measure.prop_kicks([record["prop"]])[0], record["status"] >> 6 & 3))
    say(f"# {name}: phase error fb minus reference (ps) by cycle: "
        + " ".join(f"{value * 1e12:+.2f}" for value in errors))
    say(f"# {name}: DCO cycles per fb cycle: {' '.join(str(c) for c in counts)}")
    say(f"# {name}: early / prop kick / gear at each edge: "
        + " ".join(f"{e}/{k:+d}/{g}" for e, k, g in kicks))

    limit = measure.peak_to_peak(errors[SKIP_CYCLES:STEP_CYCLE])
    decision = kicks[STEP_CYCLE + 1][0]
    kick = kicks[STEP_CYCLE + 2][1]
    problems = []
    if any(count != RATIO_N for count in counts):
        problems.append(f"MMD counted {sorted(set(int(c) for c in counts))} DCO cycles, not {RATIO_N}")
    if any(gear != 2 for _, _, gear in kicks):
        problems.append("the logic left the tracking gear")
    if decision != 1:
        problems.append(f"the decision after the {STEP * 1e12:.0f} ps reference step was late, not early")
    if kick <= 0:
        problems.append(f"the kick after the step was {kick:+d} units, not above 8")
    return limit, decision, kick, problems


# bench

def bench_from_environment(arguments):
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
        return Bench(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), folder,
                     Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]))
    if arguments.out is None:
        raise SimulationError("give --out DIR when not run by signoff")
    folder = Path(arguments.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.sp"
    header.write_text(spice.corner_header(arguments.corner))
    netlists = sorted(Path(arguments.netlists).glob("*.spice"))
    if not netlists:
        raise SimulationError(f"no netlists in {arguments.netlists}: run make netlists")
    netlist = folder / "netlist.spice"
    netlist.write_text("".join(path.read_text() for path in netlists))
    spice.write_spiceinit(folder)
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    return Bench(arguments.corner, spice.CORNERS[arguments.corner]["vdd"], folder, header, netlist)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nookclock.loopbench")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--out", help="run folder for a hand run")
    parser.add_argument("--netlists", default=str(ROOT / "build" / "netlist"),
                        help="folder of the leaf-cell netlists for a hand run")
    arguments = parser.parse_args(argv)

    bench = None
    try:
        bench = bench_from_environment(arguments)
        say(f"# loop bench at corner {bench.corner}, vdd {bench.vdd} V, in {bench.folder}")
        band, fine_lock, law, vectors, start, edges = choose_codes(bench)
        mmd = fit_mmd(bench, vectors, start, edges, law, band)
        say(f"# fits at {bench.corner}: band {band}, fine {fine_lock:.1f} for 6.0 GHz, fine LSB "
            f"{law.fine / TARGET_PERIOD * 1e6:.1f} ppm of the period, prop unit {law.prop / TARGET_PERIOD * 1e6:.2f} ppm, "
            f"band step {law.band / TARGET_PERIOD * 100:.3f}%, start-up latency {mmd.latency * 1e12:.1f} ps")
        if any(count != RATIO_N for count in mmd.counts):
            raise DesignFailure(f"fit_fine_{bench.corner}: MMD counted {mmd.counts}, not {RATIO_N}")

        fits_cpu = spice.child_cpu_seconds() - bench.cpu_start
        settled = settling_run(bench, law, band, fine_lock, mmd)
        settle_cpu = spice.child_cpu_seconds() - bench.cpu_start - fits_cpu
        limit, decision, kick, problems = transistor_run(bench, settled, mmd.latency)
        tran_cpu = spice.child_cpu_seconds() - bench.cpu_start - fits_cpu - settle_cpu
        say(f"# CPU seconds: fits {fits_cpu:.0f}, settling run {settle_cpu:.0f}, "
            f"transistor pre-run and run {tran_cpu:.0f}")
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
    for problem in problems:
        say(f"# tran_{corner}: {problem}")
    say(f"# locked: settling run settle_{corner} (behavioural DCO and MMD fitted at {corner}, transistor "
        f"reference buffer and detector) locked after {settled.lock_cycles} cycles and held {HOLD}, and "
        f"transistor run tran_{corner} (every block on transistors) "
        + ("passed its checks" if not problems else "failed its checks"))
    say(f"locked = {0 if problems else 1}")
    say(f"# limit_cycle_pp_ps: transistor run tran_{corner}, detector phase error over reference cycles "
        f"{SKIP_CYCLES} to {STEP_CYCLE - 1} after the start in lock, before the step")
    say(f"limit_cycle_pp_ps = {limit * 1e12:.3f}")
    say(f"# settle_*: settling run settle_{corner}")
    say(f"settle_lock_cycles = {settled.lock_cycles}")
    say(f"settle_start_phase_ps = {settled.start_phase * 1e12:.2f}")
    say(f"settle_limit_cycle_pp_ps = {settled.limit_cycle * 1e12:.3f}")
    say(f"# step_kick_units: transistor run tran_{corner}, prop kick two edges after the {STEP * 1e12:.0f} ps step")
    say(f"step_kick_units = {kick}")
    say(f"# cpu_s: CPU seconds of the bench's ngspice, Icarus and vvp children")
    say(f"cpu_s = {spice.child_cpu_seconds() - bench.cpu_start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
