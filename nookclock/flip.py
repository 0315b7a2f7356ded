"""Flip-point search of fb against the reference at nc_bbpd's inputs, nominal and over mismatch seeds."""

import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from nookclock import deck, measure, spice
from nookclock.measure import MeasureError
from nookclock.mismatch import SIGMA_VT, check_values, subcircuits, threshold_shifts, transistors
from nookclock.spice import SimulationError, say

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "pd"

REF_PERIOD = deck.REF_PERIOD
REF_EDGE = deck.REF_EDGE
FIRST_EDGE = 2.5e-9
READ_BEFORE = 100e-12

# The kit flop has no operating point, so every deck powers up from zero. The ramp
# carries a breakpoint every 10 ps, because longer steps on it stall in the flop at ff.
RAMP = 200e-12
RAMP_POINTS = 20

# search
WIDE_CYCLES = 8
SEED_CYCLES = 4
WIDE_SPAN = 42e-12
SEED_SPAN = 1.5e-12
SEED_START = 1.5e-12
NOMINAL_RESOLUTION = 0.06e-12
SEED_RESOLUTION = 0.25e-12
ORDER_TOLERANCE = 0.02e-12
MAX_PASSES = 8

# One deck of 33 detectors took 148 CPU s for a seed pass at ff, three decks of 11
# took 113 s. Decks of 6 and of 11 cost about the same.
GROUP = 6

# Source corners of different detectors a few attoseconds apart squeezed the step
# to nothing ("timestep too small"), so every PWL time sits on a 10 fs grid.
TIME_GRID = 10e-15

# mismatch
SEEDS = tuple(range(1, 33))
MISMATCH_CELLS = ("nc_bbpd", "nc_refbuf")

# The retiming flop takes qb at the rising pd_clk edge, behind the SR latch, so a
# decision must be in well before it. 100 ps covers the latch and the flop's setup
# at every corner.
RETIME_MARGIN = 100e-12

# rshunt gives the uic power-up a path at every node. Without it the supply ramp
# stalls in the kit flop at ff.
OPTIONS = ".option klu method=trap reltol=1e-4 chgtol=1e-16 rshunt=1e9"
MAX_STEP = "100p"



class DesignFailure(Exception):
    """A detector that simulated and measured, but whose decisions have no valid flip point."""


@dataclass
class Sample:
    offset: float
    early: object
    decision: object
    late: bool


@dataclass
class Copy:
    index: int
    seed: object
    resolution: float
    path: float = 0.0
    plan: list = field(default_factory=list)
    samples: list = field(default_factory=list)
    mismatch: dict = field(default_factory=dict)

    @property
    def name(self):
        return "nominal" if self.seed is None else f"seed {self.seed}"

    def bracket(self):
        return flip_bracket([(s.offset, s.early) for s in self.samples if not s.late])

    def done(self):
        low, high = self.bracket()
        return high - low <= self.resolution


# search

def flip_bracket(samples, tolerance=ORDER_TOLERANCE):
    """Last early and first late fb offset, from (offset, early) pairs.

    Undecided samples (early None) are left out. A side with no sample is
    infinite. Decisions that do not split at one offset fail, and so do
    decisions of the wrong sense.
    """
    early, late = [], []
    for offset, decision in samples:
        if not np.isfinite(offset):
            raise MeasureError(f"flip_bracket: fb offset {offset}")
        if decision is None:
            continue
        (early if decision else late).append(offset)
    if not early and not late:
        raise MeasureError("flip_bracket: no decided sample")
    low = max(early) if early else -np.inf
    high = min(late) if late else np.inf
    if low > high + tolerance:
        if min(early) > max(late):
            raise DesignFailure(f"the detector reads early for every fb after {min(early) * 1e12:.2f} ps and late "
                                f"for every fb before {max(late) * 1e12:.2f} ps, the wrong sense")
        raise DesignFailure(f"decisions do not split at one fb offset: early up to {low * 1e12:.3f} ps, "
                            f"late from {high * 1e12:.3f} ps")
    return low, high


def next_targets(low, high, count, reach):
    """fb offsets for the next pass: inside a closed bracket, or stepping out of an open one."""
    if np.isfinite(low) and np.isfinite(high):
        return list(np.linspace(low, high, count + 2)[1:-1])
    if np.isfinite(low):
        return [low + reach * (k + 1) / count for k in range(count)]
    if np.isfinite(high):
        return [high - reach * (count - k) / count for k in range(count)]
    raise MeasureError("next_targets: the bracket is open on both sides")


# deck

def grid_time(time):
    """A PWL time on the TIME_GRID, written exactly in femtoseconds."""
    return f"{round(time / TIME_GRID) * round(TIME_GRID / 1e-15)}e-15"


def edge_pwl(times, vdd, prefix="+ "):
    """A clock with 50% duty cycle and 30 ps edges, rising edges centred on times.

    It rises with the supply and falls half a period before the first edge. The
    ramp pull-up stacks in nc_strongarm keep their middle node from the last fall,
    and a first cycle straight from power-up found them lower and flipped 0.1 to
    0.2 ps away from the cycles after it.
    """
    half = REF_EDGE / 2
    warm = times[0] - REF_PERIOD / 2
    points = [f"{prefix}0 0", f"{prefix}{grid_time(RAMP)} {vdd:.6g}",
              f"{prefix}{grid_time(warm - half)} {vdd:.6g}", f"{prefix}{grid_time(warm + half)} 0"]
    for time in times:
        for at, level in ((time - half, 0), (time + half, vdd),
                          (time + REF_PERIOD / 2 - half, vdd), (time + REF_PERIOD / 2 + half, 0)):
            points.append(f"{prefix}{grid_time(at)} {level:.6g}")
    return points


def reference_edges(cycles):
    return [FIRST_EDGE + k * REF_PERIOD for k in range(cycles)]


def copy_lines(copy, delays, vdd):
    """One reference buffer, fb driver and detector, each with its next stage as load."""
    k = copy.index
    times = [edge + delay for edge, delay in zip(reference_edges(len(delays)), delays)]
    pwl = " ".join(edge_pwl(times, vdd, prefix=""))
    return "\n".join([
        f"* {copy.name}",
        f"Rref{k} ref_src ref_in{k} {{1k*rfac}}",
        f"Cref{k} ref_in{k} vss {{0.5f*cfac}}",
        f"Xrefbuf{k} vdd vss ref_in{k} pd_clk{k} ref_clk{k} nc_refbuf",
        f"Cpd_clk{k} pd_clk{k} vss {{0.5f*cfac}}",
        f"Cref_clk{k} ref_clk{k} vss {{0.5f*cfac}}",
        f"Xlogic{k} vdd vss ref_clk{k} logic{k} nc_tapbuf",
        f"Vfb{k} fb_src{k} vss PWL({pwl})",
        f"Rfb{k} fb_src{k} fb_in{k} {{1k*rfac}}",
        f"Xmmd{k} vdd vss fb_in{k} fb{k} nc_tapbuf",
        f"Cfb{k} fb{k} vss {{0.5f*cfac}}",
        f"Xbbpd{k} vdd vss pd_clk{k} fb{k} early{k} nc_bbpd",
        f"Xslip{k} vdd vss fb{k} nc_slip_load",
        f"Cearly{k} early{k} vss {{0.5f*cfac}}",
        f"Xretime{k} vdd vss early{k} retime{k} nc_tapbuf",
        ""])


def saved_nodes(copy):
    k = copy.index
    return [f"pd_clk{k}", f"fb{k}", f"early{k}", f"xbbpd{k}.outp", f"xbbpd{k}.outn"]


def shifted_names(copy):
    """The copy's mismatch with the device names of its own instances."""
    out = {}
    for name, value in copy.mismatch.items():
        cell, rest = name.split(".", 2)[1:]
        out[f"n.{cell}{copy.index}.{rest}"] = value
    return out


def pass_stop(cycles):
    return FIRST_EDGE + cycles * REF_PERIOD - READ_BEFORE / 2


def build_deck(bench, copies, delays, name):
    vdd = bench.vdd
    cycles = len(next(iter(delays.values())))
    alters, readback = [], []
    for copy in copies:
        shifts = shifted_names(copy)
        alters += [f"alter @{device}[delvtrand]={value:.9e}" for device, value in shifts.items()]
        if shifts:
            first = next(iter(shifts))
            readback.append(f"print @{first}[delvtrand]")
    values = {
        "HEADER": bench.header, "NETLIST": bench.netlist, "ROOT": ROOT, "OPTIONS": OPTIONS,
        "RAMP_PWL": " ".join(f"{grid_time(RAMP * k / RAMP_POINTS)} {vdd * k / RAMP_POINTS:.6g}"
                             for k in range(RAMP_POINTS + 1)),
        "REF_PWL": "\n".join(edge_pwl(reference_edges(cycles), vdd)),
        "COPIES": "\n".join(copy_lines(copy, delays[copy.index], vdd) for copy in copies),
        "SAVE": " ".join(node for copy in copies for node in saved_nodes(copy)),
        "ALTERS": "\n".join(alters), "READBACK": "\n".join(readback),
        "STEP": "1p", "STOP": f"{pass_stop(cycles):.12e}", "MAX_STEP": MAX_STEP, "RAW": f"{name}.raw",
    }
    return spice.fill((BENCH / "search.sp").read_text(), values)


def check_readback(log, copies):
    """Fail unless ngspice holds the threshold shift that the deck set on each copy."""
    expected = {}
    for copy in copies:
        shifts = shifted_names(copy)
        if shifts:
            device = next(iter(shifts))
            expected[device] = shifts[device]
    check_values(log, expected)


# measurement

def level_at(time, value, at, vdd):
    """Logic level of value at a time: 1, 0, or None between 20% and 80% of vdd."""
    level = float(np.interp(at, time, value))
    if level > 0.8 * vdd:
        return True
    if level < 0.2 * vdd:
        return False
    return None


def one_crossing(edges, after, before, what):
    found = edges[(edges > after) & (edges < before)]
    if found.size != 1:
        raise MeasureError(f"{what}: {found.size} crossings between {after:.6g} s and {before:.6g} s")
    return float(found[0])


def cycle_samples(vectors, copy, vdd, cycles):
    """fb offset, decision and decision time of each measured cycle of one copy."""
    k = copy.index
    time = vectors["time"]
    for node in saved_nodes(copy):
        if node not in vectors:
            raise SimulationError(f"no vector {node} in the raw file")
    half = vdd / 2
    clock_fall = measure.crossings(time, vectors[f"pd_clk{k}"], half, "fall")
    clock_rise = measure.crossings(time, vectors[f"pd_clk{k}"], half, "rise")
    fb_rise = measure.crossings(time, vectors[f"fb{k}"], half, "rise")
    decided = np.minimum(vectors[f"xbbpd{k}.outp"], vectors[f"xbbpd{k}.outn"])

    samples = []
    for edge in reference_edges(cycles):
        sample_at = one_crossing(clock_fall, edge, edge + REF_PERIOD / 4, f"{copy.name}: pd_clk fall")
        precharge = one_crossing(clock_rise, sample_at, sample_at + REF_PERIOD * 0.75, f"{copy.name}: pd_clk rise")
        fb_at = one_crossing(fb_rise, sample_at - REF_PERIOD / 4, sample_at + REF_PERIOD / 4, f"{copy.name}: fb rise")
        early = level_at(time, vectors[f"early{k}"], edge + REF_PERIOD - READ_BEFORE, vdd)

        window = np.nonzero((time > sample_at) & (time < precharge) & (decided < half))[0]
        decision = float(time[window[0]] - sample_at) if window.size else None
        late = decision is None or decision > precharge - sample_at - RETIME_MARGIN
        if not late:
            said_early = bool(vectors[f"xbbpd{k}.outn"][window[0]] < vectors[f"xbbpd{k}.outp"][window[0]])
            if early is None or early != said_early:
                raise DesignFailure(f"{copy.name}: early reads {early} at the reference edge after "
                                    f"{edge:.6g} s, but the StrongARM decided {'early' if said_early else 'late'}")
        samples.append(Sample(fb_at - sample_at, early, decision, late))
    return samples


# bench

@dataclass
class Bench(deck.Bench):
    passes: int = 0

    def run_deck(self, copies, delays, name):
        deck = self.folder / f"{name}.sp"
        deck.write_text(build_deck(self, copies, delays, name))
        log = spice.run_ngspice(deck, self.folder)
        check_readback(log, copies)
        vectors = spice.read_raw(self.folder / f"{name}.raw")
        spice.check_reached(vectors, pass_stop(len(next(iter(delays.values())))), name)
        return vectors

    def run_pass(self, copies):
        if self.passes >= MAX_PASSES:
            raise DesignFailure(f"the flip points did not close to their resolution in {MAX_PASSES} passes: "
                                + ", ".join(copy.name for copy in copies))
        self.passes += 1
        name = f"pass{self.passes}"
        cycles = len(copies[0].plan)
        delays = {}
        for copy in copies:
            if len(copy.plan) != cycles or not cycles:
                raise MeasureError(f"{copy.name}: {len(copy.plan)} fb offsets planned, not {cycles}")
            delays[copy.index] = [target + copy.path for target in copy.plan]
        vectors = {}
        for start in range(0, len(copies), GROUP):
            group = copies[start:start + GROUP]
            deck_name = f"{name}_{start // GROUP + 1}"
            found = self.run_deck(group, {copy.index: delays[copy.index] for copy in group}, deck_name)
            vectors.update({copy.index: found for copy in group})
        for copy in copies:
            samples = cycle_samples(vectors[copy.index], copy, self.vdd, cycles)
            copy.samples += samples
            copy.path = float(np.mean([delay - sample.offset for delay, sample
                                       in zip(delays[copy.index], samples)]))
            copy.plan = []
        say(f"# {name}: {len(copies)} detectors, CPU {spice.child_cpu_seconds() - self.cpu_start:.0f} s so far")


def plan_next(copy, cycles, reach):
    low, high = copy.bracket()
    copy.plan = next_targets(low, high, cycles, reach)


def search(bench):
    """The nominal flip point first, then every seed around it, pass by pass."""
    nominal = Copy(0, None, NOMINAL_RESOLUTION)
    nominal.plan = list(np.linspace(-WIDE_SPAN, WIDE_SPAN, WIDE_CYCLES))
    bench.run_pass([nominal])
    while True:
        low, high = nominal.bracket()
        if high - low <= SEED_START:
            break
        plan_next(nominal, WIDE_CYCLES, WIDE_SPAN)
        bench.run_pass([nominal])

    devices = []
    bodies = subcircuits(Path(bench.netlist).read_text() + (ROOT / "spice" / "nc_bbpd.sp").read_text())
    for cell in MISMATCH_CELLS:
        devices += transistors(bodies, cell, (f"x{cell.split('_', 1)[1]}",))
    centre = sum(nominal.bracket()) / 2
    seeds = []
    for number, seed in enumerate(SEEDS, 1):
        copy = Copy(number, seed, SEED_RESOLUTION, path=nominal.path)
        copy.mismatch = threshold_shifts(devices, seed)
        copy.plan = list(np.linspace(centre - SEED_SPAN, centre + SEED_SPAN, SEED_CYCLES))
        seeds.append(copy)

    while True:
        active = [copy for copy in seeds if copy.plan or not copy.done()]
        if not nominal.done():
            plan_next(nominal, SEED_CYCLES, SEED_SPAN)
            active = [nominal] + active
        for copy in active:
            if not copy.plan:
                plan_next(copy, SEED_CYCLES, 2 * SEED_SPAN)
        if not active:
            return nominal, seeds, len(devices)
        bench.run_pass(active)


def metastability(nominal):
    """Bound on the fb range without an in-time decision, and the slowest in-time decision.

    Every sample beside the flip point decided in time unless it is marked late,
    so the range lies inside the closest in-time decisions on either side.
    """
    low, high = nominal.bracket()
    timely = [sample for sample in nominal.samples if not sample.late]
    slowest = max(timely, key=lambda sample: sample.decision)
    return high - low, slowest.decision, slowest.offset - (low + high) / 2
