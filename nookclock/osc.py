"""Oscillator bench at one corner: band cover, band steps, overlap, fine and proportional steps, start-up drift."""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from nookclock import measure, spice
from nookclock.deck import (ENABLE, EXPECTED, HOLD, LINE_EDGE, LOADED_LINES, RAMP, SETTLE_LENGTH, SETTLED_SPAN,
                            SETTLED_VBP, Bench, DesignFailure, bias_windows, hold_source, reference_state, settled_change,
                            wire_loads)
from nookclock.deck import OSC_LINES as LINES
from nookclock.deck import RING_START as START
from nookclock.deck import code_levels
from nookclock.deck import osc_line_sources as line_sources
from nookclock.measure import MeasureError
from nookclock.spice import SimulationError, say

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "osc" / "osc.sp"

OPTIONS = ".option method=trap reltol=1e-4 chgtol=1e-16 itl1=2000 rshunt=1e10"
MAX_STEP = "10p"

# Start-up: the supply ramps with every logic line following it and the reference disabled, then the
# reference is enabled, as the chip starts. Trap met NaN in the device models with steps of 100 ps and
# over while the stopped ring's header turns on (at ss 20 to 30 ns after enable) and, at -40 C, near
# 0.4 V of the ramp, so the run holds its step to 25 ps until both are over. The MMD's first cell is held
# until the ring starts, since its dynamic nodes leak over 100 ns at 125 C with the clock stopped.
ENABLE_SPAN = 44e-9
RAMP_STEP = "25p"
SETTLE_STEP = "100p"

# start-up drift: the first 20 ns at the slowest band with the fine code in mid-range
DRIFT_CODES = (255, 256, 8)
DRIFT_LENGTH = 20e-9
# 4 ns windows hold five periods or more of the slowest code: at ss band 255 runs at 0.71 ns, and a 2 ns
# window held one whole period in a run whose first edge came late
DRIFT_EARLY = (2.0e-9, 6.0e-9)
DRIFT_LATE = (16.0e-9, 20.0e-9)

# Code windows (band, fine, prop units, settling periods, measured periods). The prop unit is read right
# after the drift run at its codes, where the bias has settled, because a prop step at fine 511 moves the
# period five times less than at fine 256. The fine code moves only at the slowest band and gets four
# periods there, because a fine step moves vbp by about 1 mV and the DCO follows it for a nanosecond. A
# jump to the fast bands gets four periods too, since the ring's supply and bias take that long to follow
# a threefold change of its current.
WINDOWS = (
    (255, 256, 15, 1.5, 3.1),
    (255, 256, 1, 1.5, 3.1),
    (255, 511, 8, 4.0, 3.1),
    (127, 511, 8, 2.0, 3.1),
    (0, 511, 8, 4.0, 3.1),
    (255, 0, 8, 4.0, 3.1),
    (254, 0, 8, 1.2, 3.1),
    (128, 0, 8, 2.5, 3.1),
    (127, 0, 8, 1.2, 3.1),
    (0, 0, 8, 4.0, 3.1),
    (1, 0, 8, 1.2, 3.1),
)

# Carries into bits 5 and 6, read after band 127 where the deck has the CPU for them. A DCO cycle costs
# most where the ring is fastest, so with band 0 expected below CARRY_PERIOD (the ff corner, 81 ps) they
# are left out to keep the bench inside 6 CPU minutes on a busy machine.
CARRY_WINDOWS = ((64, 0, 8, 2.5, 3.1), (63, 0, 8, 1.2, 3.1), (32, 0, 8, 2.0, 3.1), (31, 0, 8, 1.2, 3.1))
CARRY_PAIRS = ((31, 32), (63, 64))
CARRY_PERIOD = 90e-12

# Period scale: the ring runs at the drift codes from the start-up's state, and its period there against
# EXPECTED scales every window. Supply and temperature move the period as much as the process does, and
# at ff, 125 C and 0.665 V the ring ran 31% slower than the ff corner's table, so windows sized from the
# table alone held a single period.
SCALE_SPAN = (1.0e-9, 3.0e-9)

# steps at both ends and at the major carry (and at the carries above where they are read), overlap at the
# fast end, where the step is widest, and at the major carry
STEP_PAIRS = ((0, 1), (127, 128), (254, 255))
OVERLAP_PAIRS = ((0, 1), (127, 128))
FINE_BANDS = (0, 127, 255)
PROP_CODES = ((255, 256, 1), (255, 256, 15))
LEAST_PERIODS = 2

@dataclass(frozen=True)
class Codes:
    band: int
    fine: int
    units: int = 8
    ring_run: int = 1

    def levels(self):
        if not (0 <= self.band <= 255 and 0 <= self.fine <= 511 and 0 <= self.units <= 15):
            raise ValueError(f"codes out of range: band {self.band} fine {self.fine} prop {self.units}")
        value = {"iref_en": 1, "ring_run": self.ring_run}
        value.update(code_levels(self.band, self.fine, self.units))
        return value


# schedule

def expected_period(corner, band, fine, scale=1.0):
    fast, slow, fine_range = EXPECTED[corner]
    return scale * (fast + (slow - fast) * band / 255) * (1 + fine_range * fine / 511)


def carries(corner, scale=1.0):
    if corner not in EXPECTED:
        raise SimulationError(f"no window plan for corner {corner!r}")
    return expected_period(corner, 0, 0, scale) >= CARRY_PERIOD


def windows(corner, scale=1.0):
    """The run's code windows, with the carry windows after band 127 at fine 0 where they are read."""
    split = next(index for index, window in enumerate(WINDOWS) if window[:3] == (127, 0, 8)) + 1
    return WINDOWS[:split] + (CARRY_WINDOWS if carries(corner, scale) else ()) + WINDOWS[split:]


def step_pairs(corner, scale=1.0):
    return STEP_PAIRS + (CARRY_PAIRS if carries(corner, scale) else ())


def schedule(corner, scale=1.0):
    """Code changes [(time, Codes)] and measurement spans [(begin, end, (band, fine, units))], the
    windows sized by the expected periods times scale.

    The run starts from the start-up's state at the drift codes with the ring stopped.
    """
    plan = windows(corner, scale)
    changes = [(0.0, Codes(*DRIFT_CODES, ring_run=0)), (START, Codes(*DRIFT_CODES))]
    spans = [(START + DRIFT_LATE[0], START + DRIFT_LATE[1], DRIFT_CODES)]
    time = START + DRIFT_LENGTH
    for band, fine, units, settle, length in plan:
        period = expected_period(corner, band, fine, scale)
        changes.append((time, Codes(band, fine, units)))
        spans.append((time + settle * period, time + (settle + length) * period, (band, fine, units)))
        time += (settle + length) * period
    return changes, spans, time


def start_sources(codes):
    """Lines for the start-up: each follows the supply ramp at its level, and iref_en rises after it."""
    ramp = f"PWL(0 0 {RAMP:.9g} {{vdd}})"
    enable = f"PWL(0 0 {ENABLE:.9g} 0 {ENABLE + LINE_EDGE:.9g} {{vdd}})"
    out = []
    for name, level in codes.levels().items():
        source = enable if name == "iref_en" else ramp if level else "0"
        out.append(f"Vl_{name} s_{name} vss {source}")
        out.append(f"Rl_{name} s_{name} {name} {{1k*rfac}}")
    return "\n".join(out + [hold_source(ramp), wire_loads()])


# measurements

def window_period(edges, begin, end):
    """Mean period of the edges in [begin, end], and the change from its first half to its second (ppm).

    A window with fewer than LEAST_PERIODS periods fails, so a short window is never read.
    """
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= begin) & (edges <= end)]
    if inside.size < LEAST_PERIODS + 1:
        raise MeasureError(f"window {begin * 1e9:.3f} to {end * 1e9:.3f} ns holds {max(inside.size - 1, 0)} "
                           f"periods, need {LEAST_PERIODS}")
    period = measure.mean_period(inside)
    half = inside.size // 2
    first = measure.mean_period(inside[:half + 1]) if half >= 2 else np.diff(inside[:half + 1]).mean()
    second = measure.mean_period(inside[half:]) if inside.size - half >= 3 else np.diff(inside[half:]).mean()
    return period, (second - first) / period * 1e6


def period_scale(edges, corner):
    """The ring's period over SCALE_SPAN after the start, against its expected period at the drift codes."""
    period, _ = window_period(edges, START + SCALE_SPAN[0], START + SCALE_SPAN[1])
    return period / expected_period(corner, *DRIFT_CODES[:2])


def band_settling(keys, changes):
    """Largest in-window change (ppm) over the windows that follow a change of the band code alone.

    keys are the windows' codes in order, the drift run's first, and changes their in-window changes.
    """
    if len(keys) != len(changes):
        raise MeasureError("one in-window change is needed for every window")
    picked = [abs(change) for previous, key, change in zip(keys, keys[1:], changes[1:])
              if previous[1:] == key[1:] and previous[0] != key[0]]
    if not picked:
        raise MeasureError("no window follows a change of the band code alone")
    return max(picked)


def drift_ppm(edges, start):
    """Period change from the early to the late drift window after the start, in ppm of the early period."""
    early, _ = window_period(edges, start + DRIFT_EARLY[0], start + DRIFT_EARLY[1])
    late, _ = window_period(edges, start + DRIFT_LATE[0], start + DRIFT_LATE[1])
    return (late - early) / early * 1e6


def vbp_change(vectors, start):
    """Mean vbp in the late drift window less that in the early one (mV)."""
    time, level = vectors["time"], vectors["vbp"]
    means = []
    for begin, end in (DRIFT_EARLY, DRIFT_LATE):
        inside = (time >= start + begin) & (time <= start + end)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"no vbp samples from {begin * 1e9:g} to {end * 1e9:g} ns after the start")
        means.append(np.trapezoid(level[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    return (means[1] - means[0]) * 1e3


def band_figures(periods, pairs=STEP_PAIRS):
    """Cover, band steps, overlap, fine LSB and prop unit from {(band, fine, units): period}.

    A band step is the frequency change from band b to b + 1 at fine 0, in % of f at b.
    The overlap of bands b and b + 1 is the frequency span that both reach, in % of that step.
    """
    for key, period in periods.items():
        if not (np.isfinite(period) and period > 0):
            raise MeasureError(f"codes {key}: period {period!r} is not a positive number")

    def frequency(band, fine, units=8):
        key = (band, fine, units)
        if key not in periods:
            raise MeasureError(f"no period measured at band {band} fine {fine} prop {units}")
        return 1.0 / periods[key]

    rest = [1.0 / period for (band, fine, units), period in periods.items() if units == 8]
    if not rest:
        raise MeasureError("no period measured with prop at rest")
    figures = {"cover_low_ghz": min(rest) * 1e-9, "cover_high_ghz": max(rest) * 1e-9}

    steps, overlaps = {}, {}
    for low, high in pairs:
        step = frequency(low, 0) - frequency(high, 0)
        if step <= 0:
            raise DesignFailure(f"band {high} is not slower than band {low} at fine 0")
        steps[(low, high)] = step / frequency(low, 0) * 100
        if (low, high) in OVERLAP_PAIRS:
            overlaps[(low, high)] = (frequency(high, 0) - frequency(low, 511)) / step * 100
    worst_step = max(steps, key=steps.get)
    worst_overlap = min(overlaps, key=overlaps.get)
    figures.update({"step_max_pct": steps[worst_step], "step_min_pct": min(steps.values()),
                    "overlap_min_pct": overlaps[worst_overlap]})

    lsb = {band: (periods[(band, 511, 8)] - periods[(band, 0, 8)]) / periods[(band, 0, 8)] / 511 * 1e6
           for band in FINE_BANDS if (band, 511, 8) in periods and (band, 0, 8) in periods}
    if len(lsb) != len(FINE_BANDS):
        raise MeasureError("fine 0 and 511 are not measured at every fine band")
    (band, fine, low), (_, _, high) = PROP_CODES
    prop = (frequency(band, fine, low) / frequency(band, fine, high) - 1) / (high - low) * 1e6
    figures.update({"fine_lsb_min_ppm": min(lsb.values()), "fine_lsb_max_ppm": max(lsb.values()),
                    "prop_unit_ppm": prop})
    return figures, steps, overlaps, lsb, worst_step, worst_overlap


# run

def bench_from_environment(arguments):
    run = spice.bench_setup(arguments)
    return Bench(run.corner, run.vdd, run.folder, run.header, run.netlist)


def deck_values(bench):
    return {"HEADER": bench.header, "NETLIST": bench.netlist, "ROOT": ROOT, "DIV2_NODESET": ""}


def pins(point):
    """.ic lines for every node of a run's last point but the supplies and the sources' own nodes."""
    return "\n".join(f".ic v({node})={value:.9g}" for node, value in point.items()
                     if "#" not in node and not node.startswith(("i(", "s_")) and node not in ("vdd", "vss")) + "\n"


def start_up(bench):
    """The start-up runs, the last point checked and pinned with .ic for the transient.

    Newton, gmin and source stepping find no operating point of this deck at ff,
    because at -40 C the reference's core folds back under gmin stepping and most
    nodes carry only femtoamperes at the few millivolts where source stepping stalls.
    So the deck starts as the chip does, from the supply ramp. The ramp, the enable
    edge and the header's turn-on run with short steps, and the reference settles in
    a second run from their last point, with longer ones.
    """
    codes = Codes(*DRIFT_CODES, ring_run=0)
    runs = (("osc_ramp", ENABLE + ENABLE_SPAN, RAMP_STEP, "", start_sources(codes), f"PWL(0 0 {RAMP:.9g} {{vdd}})"),
            ("osc_start", SETTLE_LENGTH, SETTLE_STEP, ".include osc_ramp.ic",
             "\n".join((spice.line_sources([(0.0, codes)], bench.vdd, LINES, LINE_EDGE), hold_source("{vdd}"),
                        wire_loads())), "{vdd}"))
    for name, stop, step, initial, lines, supply in runs:
        deck = bench.folder / f"{name}.sp"
        deck.write_text(spice.fill(DECK.read_text(), dict(
            deck_values(bench), OPTIONS=OPTIONS + " klu", INITIAL=initial, LINES=lines, SUPPLY=supply,
            ANALYSIS=f"set xtrtol=7\ntran 0.1n {stop:.9g} 0 {step}\nwrite {name}.raw")))
        spice.run_ngspice(deck, bench.folder)
        vectors = spice.read_raw(bench.folder / f"{name}.raw")
        spice.check_reached(vectors, stop, name)
        point = {node: float(value[-1]) for node, value in vectors.items() if node != "time"}
        (bench.folder / f"{name}.ic").write_text(pins(point))

    reference_state(point, bias_windows(bench.header, bench.netlist, bench.folder))
    change = settled_change(vectors["time"], vectors["vbp"], SETTLE_LENGTH)
    if abs(change) > SETTLED_VBP:
        raise DesignFailure(f"vbp still moves {change * 1e6:+.1f} uV in the last {SETTLED_SPAN * 1e9:g} ns "
                            f"of the start-up")
    return point, change


def run_transient(bench, changes, stop, name="osc"):
    """The transient from the start-up's state, with KLU."""
    analysis = (f"set xtrtol=7\nsave clk_fb vbp\ntran 1p {stop:.9e} 0 {MAX_STEP}\n"
                f"write {name}.raw clk_fb vbp")
    deck = bench.folder / f"{name}.sp"
    deck.write_text(spice.fill(DECK.read_text(), dict(
        deck_values(bench), OPTIONS=OPTIONS + " klu", INITIAL=".include osc_start.ic",
        LINES=line_sources(changes, bench.vdd), SUPPLY="{vdd}", ANALYSIS=analysis)))
    spice.run_ngspice(deck, bench.folder)
    vectors = spice.read_raw(bench.folder / f"{name}.raw")
    spice.check_reached(vectors, stop, name)
    return vectors


def scale_run(bench):
    """Period scale of the run, from a short transient at the drift codes."""
    if bench.corner not in EXPECTED:
        raise SimulationError(f"no expected periods for corner {bench.corner!r}")
    changes = [(0.0, Codes(*DRIFT_CODES, ring_run=0)), (START, Codes(*DRIFT_CODES))]
    vectors = run_transient(bench, changes, START + SCALE_SPAN[1], "osc_scale")
    return period_scale(measure.crossings(vectors["time"], vectors["clk_fb"], bench.vdd / 2, "rise"), bench.corner)


def main(argv=None):
    arguments = spice.bench_arguments("nookclock.osc", argv)
    cpu_start = spice.child_cpu_seconds()

    try:
        bench = bench_from_environment(arguments)
        say(f"# osc bench at corner {bench.corner}, vdd {bench.vdd} V, in {bench.folder}")
        windows(bench.corner)
        point, change = start_up(bench)
        say(f"# reference after the start-up, ring stopped: vbp {point['vbp'] * 1e3:.2f} mV, "
            f"vbn {point['vbn'] * 1e3:.2f} mV, sense node {point['xiref.sn'] * 1e3:.2f} mV, vbp moved "
            f"{change * 1e6:+.2f} uV in its last {SETTLED_SPAN * 1e9:g} ns")
        scale = scale_run(bench)
        say(f"# windows sized at {scale:.3f} times the {bench.corner} table's periods, from the period at band "
            f"{DRIFT_CODES[0]} fine {DRIFT_CODES[1]} in run osc_scale")
        changes, spans, stop = schedule(bench.corner, scale)
        vectors = run_transient(bench, changes, stop)

        edges = measure.crossings(vectors["time"], vectors["clk_fb"], bench.vdd / 2, "rise")
        measured, settle, keys = {}, [], []
        for begin, end, key in spans:
            keys.append(key)
            period, change = window_period(edges, begin, end)
            measured.setdefault(key, []).append(period)
            settle.append(change)
            say(f"# band {key[0]:3d} fine {key[1]:3d} prop {key[2]:2d}: {1e-9 / period:.5f} GHz, "
                f"period {period * 1e12:.4f} ps, second half minus first {change:+.0f} ppm")
        periods = {key: float(np.mean(values)) for key, values in measured.items()}
        drift = drift_ppm(edges, START)
        drift_vbp = vbp_change(vectors, START)
        band_settle = band_settling(keys, settle)
        figures, steps, overlaps, lsb, worst_step, worst_overlap = band_figures(periods, step_pairs(bench.corner, scale))
    except DesignFailure as failure:
        return spice.stopped(f"osc bench: {failure}", cpu_start)
    except (SimulationError, MeasureError, OSError, KeyError, ValueError) as fault:
        return spice.stopped(f"osc bench stopped: {fault}", cpu_start)

    for (low, high), step in steps.items():
        overlap = f", overlap {overlaps[(low, high)]:.0f}% of the step" if (low, high) in overlaps else ""
        say(f"# bands {low}/{high}: step {step:.3f}% of f{overlap}")
    for band, value in lsb.items():
        say(f"# fine LSB at band {band}: {value:.1f} ppm of the period (mean over 511 codes)")
    say(f"# overlap_min_pct: worst of the band pairs {', '.join(f'{a}/{b}' for a, b in OVERLAP_PAIRS)}, "
        f"here {worst_overlap[0]}/{worst_overlap[1]}; step_max_pct here {worst_step[0]}/{worst_step[1]}")
    say("# drift_vbp_mv: change of vbp between the same two windows, which the period follows")
    say(f"# drift_ppm: period {DRIFT_LATE[0] * 1e9:g} to {DRIFT_LATE[1] * 1e9:g} ns after the start against "
        f"{DRIFT_EARLY[0] * 1e9:g} to {DRIFT_EARLY[1] * 1e9:g} ns, band {DRIFT_CODES[0]} fine {DRIFT_CODES[1]}")
    for name in ("cover_low_ghz", "cover_high_ghz", "overlap_min_pct", "step_max_pct", "step_min_pct",
                 "fine_lsb_min_ppm", "fine_lsb_max_ppm", "prop_unit_ppm"):
        say(f"{name} = {figures[name]:.4f}")
    say(f"drift_ppm = {drift:.1f}")
    say(f"drift_vbp_mv = {drift_vbp:.3f}")
    say("# band_settle_max_ppm: second half of a window against its first, worst of the windows that follow "
        "a change of the band code alone")
    say(f"band_settle_max_ppm = {band_settle:.1f}")
    say(f"window_settle_max_ppm = {max(abs(value) for value in settle):.1f}")
    spice.say_cpu(cpu_start)
    return 0


if __name__ == "__main__":
    sys.exit(main())
