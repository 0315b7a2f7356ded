"""Duty bench: the tile clock's duty cycle through nc_div2 and nc_clkbuf, nominal and over mismatch seeds."""

import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from nookclock import deck, measure, spice
from nookclock.measure import MeasureError
from nookclock.mismatch import SIGMA_VT, check_values, subcircuits, threshold_shifts, transistors
from nookclock.spice import SimulationError, say

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "duty" / "duty.sp"
HOLD_DECK = ROOT / "benches" / "duty" / "hold.sp"

# DCO frequencies, one section each. The divider powers up in either phase, so its first rise
# comes one or two DCO edges into a section, and ten cycles leave three whole tile periods after
# the first in both cases (nine left two under signoff).
FREQUENCIES = (4.0e9, 6.0e9)
SECTION_CYCLES = 10
FIRST_EDGE = 0.45e-9

# Every deck powers up from zero with uic, as the chip does. The TSPC divider before had no DC
# level with its clock stopped, and the start was kept for the static one.
RAMP = 0.2e-9

# A ring node of nc_dco rises 20-80% in 0.19 of its period and falls in 0.17 (tt, 3.9 and 5.8 GHz),
# so the source ramps over 0.3 of the period.
EDGE_FRACTION = 0.3

# measurement
SETTLE_PERIODS = 1
LEAST_PERIODS = 3
RAIL_MARGIN = 0.05
DIVIDE_TOLERANCE = 0.01
SETTLED_SPREAD = 0.05

# output path, in the order of the mismatch draw
CHAIN = (("xtap", "nc_tapbuf"), ("xdiv2", "nc_div2"), ("xclkbuf", "nc_clkbuf"))
CELLS = tuple(cell for _, cell in CHAIN)
SEEDS = tuple(range(1, 33))

# At tt one deck of 11 copies took 44 CPU s and one deck of 33 took 196.
GROUP = 11

OPTIONS = ".option klu method=trap reltol=1e-4 chgtol=1e-16"
MAX_STEP = "2p"

# stopped clock
# The ring stands still between band-search trials and while enable is low, with its tap at
# either level, so the divider is run at the fastest ring and then held low and high. Two
# copies one cycle apart hold both states. The step limit is 300 ps, because 2 ps steps over
# microseconds would cost more than the duty decks, and 1 ns steps stalled on the first edge
# after the low hold at ff.
HOLD_FREQUENCY = 6.3e9
HOLD_CYCLES = 12
HOLD_TIME = 2e-6
HOLD_MAX_STEP = "300p"
HOLD_COPIES = 2
HOLD_READ = 1e-9
DIVIDER = "nc_div2"


class DesignFailure(Exception):
    """A divider and buffer that simulated, but do not divide by 2 or do not reach the rails."""


@dataclass
class Copy:
    index: int
    seed: object
    mismatch: dict = field(default_factory=dict)
    duty: dict = field(default_factory=dict)

    @property
    def name(self):
        return "nominal" if self.seed is None else f"seed {self.seed}"


@dataclass
class Section:
    start: float
    end: float
    period: float

    @property
    def tile_ghz(self):
        return 0.5e-9 / self.period


# source

def clock_sections(frequencies=FREQUENCIES, cycles=SECTION_CYCLES, first=FIRST_EDGE):
    """One section of rising DCO edges for each frequency, back to back."""
    sections, start = [], first
    for frequency in frequencies:
        period = 1 / frequency
        sections.append(Section(start, start + cycles * period, period))
        start += cycles * period
    return sections


def clock_pwl(sections, vdd, fraction=EDGE_FRACTION, cycles=SECTION_CYCLES):
    """PWL points of a trapezoid clock with 50% duty, edges centred on each rise and half period.

    The clock rises with the supply, as a stopped ring leaves clk_out high, and
    falls half a period before the first rise.
    """
    first = sections[0]
    ramp = fraction * first.period / 2
    fall = first.start - first.period / 2
    points = [(0.0, 0.0), (RAMP, vdd), (fall - ramp, vdd), (fall + ramp, 0.0)]
    if fall - ramp <= RAMP:
        raise MeasureError("clock_pwl: the first rise comes too early for the fall before it")
    for section in sections:
        ramp = fraction * section.period / 2
        for k in range(cycles):
            rise = section.start + k * section.period
            fall = rise + section.period / 2
            points += [(rise - ramp, 0.0), (rise + ramp, vdd), (fall - ramp, vdd), (fall + ramp, 0.0)]
    times = [time for time, _ in points]
    if np.any(np.diff(times) <= 0):
        raise MeasureError("clock_pwl: the edges overlap")
    return [f"+ {time:.6e} {level:.6g}" for time, level in points]


# deck

def copy_lines(index, source="clk_src"):
    """Source impedance, tap buffer, divider and clock buffer into the tile load, with wire loads between."""
    k = index
    return "\n".join([
        f"Rclk{k} {source} ring{k} {{1k*rfac}}",
        f"Cring{k} ring{k} vss {{0.5f*cfac}}",
        f"Xtap{k} vdd vss ring{k} clk{k} nc_tapbuf",
        f"Cclk{k} clk{k} vss {{0.5f*cfac}}",
        f"Xdiv2{k} vdd vss clk{k} q{k} qb{k} nc_div2",
        f"Cq{k} q{k} vss {{0.5f*cfac}}",
        f"Cqb{k} qb{k} vss {{0.5f*cfac}}",
        f"Xclkbuf{k} vdd vss q{k} tile{k} nc_clkbuf",
        f"Cwire{k} tile{k} vss {{0.5f*cfac}}",
        f"Ctile{k} tile{k} vss {{100f*cfac}}",
        ""])


def copy_devices(bodies, index):
    """Every transistor of one copy's output path, with its flat name and fins."""
    devices = []
    for instance, cell in CHAIN:
        devices += transistors(bodies, cell, (f"{instance}{index}",))
    return devices


def build_deck(bench, copies, sections, name):
    alters, readback = [], []
    for copy in copies:
        alters += [f"alter @{device}[delvtrand]={value:.9e}" for device, value in copy.mismatch.items()]
        if copy.mismatch:
            readback.append(f"print @{next(iter(copy.mismatch))}[delvtrand]")
    values = {
        "HEADER": bench.header, "NETLIST": bench.netlist, "OPTIONS": OPTIONS,
        "SUPPLY_PWL": f"0 0 {RAMP:.6e} {bench.vdd:.6g}",
        "CLOCK_PWL": "\n".join(clock_pwl(sections, bench.vdd)),
        "COPIES": "\n".join(copy_lines(copy.index) for copy in copies),
        "SAVE": " ".join(f"tile{copy.index}" for copy in copies),
        "ALTERS": "\n".join(alters), "READBACK": "\n".join(readback),
        "STEP": "1p", "STOP": f"{sections[-1].end:.9e}", "MAX_STEP": MAX_STEP, "RAW": f"{name}.raw",
    }
    return spice.fill(DECK.read_text(), values)


# measurement

def section_duty(time, value, vdd, section, settle=SETTLE_PERIODS, least=LEAST_PERIODS):
    """Duty cycle (%) of each tile period in a section, at the mid-supply crossing.

    Periods start on a rising edge at least settle tile periods into the section
    and end on the next rising edge inside it. Each must last two DCO periods and
    swing to within RAIL_MARGIN of both rails, or the design fails.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not np.all(np.isfinite(value)):
        raise MeasureError("section_duty: samples that are not finite")
    rises = measure.crossings(time, value, vdd / 2, "rise")
    falls = measure.crossings(time, value, vdd / 2, "fall")
    tile = 2 * section.period
    rises = rises[(rises >= section.start + settle * tile) & (rises < section.end)]
    if rises.size < least + 1:
        raise DesignFailure(f"{rises.size} rising tile clock edges in the {section.tile_ghz:.1f} GHz section, "
                            f"where {least + 1} or more come from a divide-by-2")

    duty = []
    for begin, end in zip(rises[:-1], rises[1:]):
        if abs(end - begin - tile) > DIVIDE_TOLERANCE * tile:
            raise DesignFailure(f"tile period {(end - begin) * 1e12:.2f} ps at {begin:.6g} s, "
                                f"not twice the DCO period ({tile * 1e12:.2f} ps)")
        inside = (time >= begin) & (time <= end)
        low, high = value[inside].min(), value[inside].max()
        if high < (1 - RAIL_MARGIN) * vdd or low > RAIL_MARGIN * vdd:
            raise DesignFailure(f"tile clock swings {low * 1e3:.0f} to {high * 1e3:.0f} mV at {begin:.6g} s, "
                                f"short of the rails ({vdd * 1e3:.0f} mV)")
        fall = falls[(falls > begin) & (falls < end)]
        if fall.size != 1:
            raise MeasureError(f"section_duty: {fall.size} falling edges in the tile period at {begin:.6g} s")
        duty.append(100 * (fall[0] - begin) / (end - begin))
    return np.array(duty)


def settled_duty(duty, spread=SETTLED_SPREAD):
    """Mean duty of the measured periods, which must agree to within spread (percentage points)."""
    duty = np.asarray(duty, dtype=float)
    if duty.ndim != 1 or duty.size == 0 or not np.all(np.isfinite(duty)):
        raise MeasureError("settled_duty: need a flat list of finite duty cycles")
    if duty.max() - duty.min() > spread:
        raise MeasureError(f"settled_duty: duty moves {duty.max() - duty.min():.3f} points over "
                           f"{duty.size} periods, more than {spread}")
    return float(duty.mean())


def rail_distance(levels, vdd):
    """Largest distance of a node from its nearer rail (V), and that node.

    levels maps each node to its voltage at one instant.
    """
    if not levels:
        raise MeasureError("rail_distance: no node")
    distances = {}
    for node, value in levels.items():
        if not np.isfinite(value):
            raise MeasureError(f"rail_distance: {node} reads {value}")
        distances[node] = min(abs(value), abs(vdd - value))
    node = max(distances, key=distances.get)
    return distances[node], node


def level_at(time, value, at):
    """A saved node's voltage at one instant, which must lie inside the run."""
    time = np.asarray(time, dtype=float)
    if time.size < 2 or not time[0] <= at <= time[-1]:
        raise MeasureError(f"level_at: {at:.6g} s lies outside the run")
    return float(np.interp(at, time, np.asarray(value, dtype=float)))


def duty_figures(nominal, seeds):
    """Worst duty error, systematic error by frequency, and where the worst lies.

    nominal maps each tile frequency to the nominal duty (%), and seeds maps each
    seed to such a map. The worst error is the largest |duty - 50| over every
    seed and frequency, so it includes the systematic part.
    """
    if not nominal or not seeds:
        raise MeasureError("duty_figures: no nominal or no seed")
    systematic = {}
    for frequency, duty in nominal.items():
        if not np.isfinite(duty):
            raise MeasureError(f"duty_figures: nominal duty {duty} at {frequency}")
        systematic[frequency] = duty - 50
    worst = None
    for seed, by_frequency in seeds.items():
        if set(by_frequency) != set(nominal):
            raise MeasureError(f"duty_figures: seed {seed} lacks a frequency")
        for frequency, duty in by_frequency.items():
            if not np.isfinite(duty):
                raise MeasureError(f"duty_figures: seed {seed} duty {duty} at {frequency}")
            if worst is None or abs(duty - 50) > abs(worst[0] - 50):
                worst = (duty, seed, frequency)
    duty, seed, frequency = worst
    return abs(duty - 50), systematic, seed, frequency, duty - nominal[frequency]


# stopped clock: deck and measurement

@dataclass
class Hold:
    level: str
    start: float
    end: float


def hold_schedule(frequency=HOLD_FREQUENCY, cycles=HOLD_CYCLES, hold=HOLD_TIME, first=FIRST_EDGE):
    """Rising and falling clock edges of each copy, the two holds, and the section that runs between them.

    Copy k takes cycles + k cycles before the low hold, so the copies stop in
    opposite states. The last rise before the high hold has no fall.
    """
    period = 1 / frequency
    low = Hold("low", first + (cycles + HOLD_COPIES) * period, 0.0)
    low.end = low.start + hold
    second = [low.end + k * period for k in range(cycles)]
    high = Hold("high", second[-1] + period / 2, second[-1] + period / 2 + hold)
    edges = []
    for k in range(HOLD_COPIES):
        rises = [first + j * period for j in range(cycles + k)] + second
        falls = [rise + period / 2 for rise in rises[:-1]]
        edges.append((rises, falls))
    return edges, (low, high), Section(low.end, second[-1], period)


def hold_pwl(rises, falls, vdd, period, fraction=EDGE_FRACTION):
    """PWL points of a clock that rises with the supply, falls half a period before its first rise,
    and then follows the given edges."""
    ramp = fraction * period / 2
    points = [(0.0, 0.0), (RAMP, vdd)]
    transitions = sorted([(rises[0] - period / 2, 0.0)] + [(at, vdd) for at in rises] + [(at, 0.0) for at in falls])
    for at, level in transitions:
        points += [(at - ramp, vdd - level), (at + ramp, level)]
    times = [time for time, _ in points]
    if np.any(np.diff(times) <= 0):
        raise MeasureError("hold_pwl: the edges overlap")
    return " ".join(f"{time:.6e} {level:.6g}" for time, level in points)


def cell_nodes(bodies, cell):
    """Every net inside a cell other than its supplies, by its name inside the cell."""
    if cell not in bodies:
        raise SimulationError(f"netlist: no subcircuit {cell}")
    nodes = []
    for words in bodies[cell]:
        kind = words[0][:1].lower()
        nets = words[1:5] if kind == "n" else words[1:3] if kind in "rc" else []
        nodes += [net.lower() for net in nets if net.lower() not in ("vdd", "vss", "0") and net.lower() not in nodes]
    if not nodes:
        raise SimulationError(f"netlist: {cell} holds no device")
    return nodes


def divider_node(net, index):
    """A divider net as the deck names it: ports by the copy's own wires, the rest inside the instance."""
    ports = {"clk": f"clk{index}", "q": f"q{index}", "qb": f"qb{index}"}
    return ports.get(net, f"xdiv2{index}.{net}")


def build_hold_deck(bench, nodes, name):
    edges, holds, _ = hold_schedule()
    sources, copies, saved = [], [], []
    for k, (rises, falls) in enumerate(edges):
        sources.append(f"Vclk{k} clk_src{k} vss PWL({hold_pwl(rises, falls, bench.vdd, 1 / HOLD_FREQUENCY)})")
        copies.append(copy_lines(k, f"clk_src{k}"))
        saved += [divider_node(net, k) for net in nodes] + [f"tile{k}"]
    values = {
        "HEADER": bench.header, "NETLIST": bench.netlist, "OPTIONS": OPTIONS,
        "SUPPLY_PWL": f"0 0 {RAMP:.6e} {bench.vdd:.6g}",
        "SOURCES": "\n".join(sources), "COPIES": "\n".join(copies), "SAVE": " ".join(saved),
        "STEP": "1p", "STOP": f"{holds[-1].end:.9e}", "MAX_STEP": HOLD_MAX_STEP, "RAW": f"{name}.raw",
    }
    return spice.fill(HOLD_DECK.read_text(), values)


def hold_figures(vectors, nodes, vdd):
    """Worst distance from a rail at the end of each hold, and the divider's state across it.

    Returns {level: (distance V, node)}. The copies must stop in opposite states, keep
    their output across each hold and divide by 2 between the holds, or the design fails.
    """
    _, holds, section = hold_schedule()
    time = vectors["time"]
    figures = {}
    for hold in holds:
        levels, states = {}, []
        for k in range(HOLD_COPIES):
            for net in nodes:
                node = divider_node(net, k)
                if node not in vectors:
                    raise SimulationError(f"no vector {node} in the stopped-clock run")
                levels[node] = level_at(time, vectors[node], hold.end - HOLD_READ)
            q = vectors[divider_node("q", k)]
            before, after = (level_at(time, q, at) > vdd / 2 for at in (hold.start + HOLD_READ, hold.end - HOLD_READ))
            if before != after:
                raise DesignFailure(f"copy {k} lost its state over {HOLD_TIME * 1e6:.0f} us with the clock {hold.level}")
            states.append(before)
        if len(set(states)) != HOLD_COPIES:
            raise DesignFailure(f"both copies stopped in one state with the clock {hold.level}, one cycle apart")
        figures[hold.level] = rail_distance(levels, vdd)
    for k in range(HOLD_COPIES):
        section_duty(time, vectors[f"tile{k}"], vdd, section)
    return figures


def check_holds(figures, vdd, margin=RAIL_MARGIN):
    """Fail the design unless every node ended each hold within margin (share of vdd) of a rail."""
    if not figures:
        raise MeasureError("check_holds: no hold")
    for level, (distance, node) in figures.items():
        if not np.isfinite(distance) or distance > margin * vdd:
            raise DesignFailure(f"{node} stands {distance * 1e3:.0f} mV from the nearer rail after "
                                f"{HOLD_TIME * 1e6:.0f} us with the clock {level}")


# bench

@dataclass
class Bench(deck.Bench):

    def run(self, copies, sections):
        for start in range(0, len(copies), GROUP):
            self.run_deck(copies[start:start + GROUP], sections, f"duty{start // GROUP + 1}")
            say(f"# deck {start // GROUP + 1}: {min(GROUP, len(copies) - start)} copies, "
                f"CPU {spice.child_cpu_seconds() - self.cpu_start:.0f} s so far")
        return copies

    def run_deck(self, copies, sections, name):
        deck = self.folder / f"{name}.sp"
        deck.write_text(build_deck(self, copies, sections, name))
        log = spice.run_ngspice(deck, self.folder)
        check_values(log, {next(iter(copy.mismatch)): next(iter(copy.mismatch.values()))
                           for copy in copies if copy.mismatch})
        vectors = spice.read_raw(self.folder / f"{name}.raw")
        spice.check_reached(vectors, sections[-1].end, name)
        for copy in copies:
            node = f"tile{copy.index}"
            if node not in vectors:
                raise SimulationError(f"no vector {node} in {name}.raw")
            for section in sections:
                try:
                    duty = section_duty(vectors["time"], vectors[node], self.vdd, section)
                except DesignFailure as failure:
                    raise DesignFailure(f"{copy.name}: {failure}") from failure
                copy.duty[section.tile_ghz] = settled_duty(duty)

    def run_hold(self):
        nodes = cell_nodes(subcircuits(Path(self.netlist).read_text()), DIVIDER)
        deck = self.folder / "hold.sp"
        deck.write_text(build_hold_deck(self, nodes, "hold"))
        spice.run_ngspice(deck, self.folder)
        vectors = spice.read_raw(self.folder / "hold.raw")
        spice.check_reached(vectors, hold_schedule()[1][-1].end, "hold")
        return hold_figures(vectors, nodes, self.vdd), len(nodes)


def make_copies(netlist):
    bodies = subcircuits(Path(netlist).read_text())
    copies = [Copy(0, None)]
    for index, seed in enumerate(SEEDS, 1):
        copies.append(Copy(index, seed, threshold_shifts(copy_devices(bodies, index), seed)))
    return copies, len(copy_devices(bodies, 0))


def main(argv=None):
    arguments = spice.bench_arguments("nookclock.duty", argv)
    cpu_start = spice.child_cpu_seconds()

    try:
        run = spice.bench_setup(arguments, cells=CELLS, fresh=True)
        bench = Bench(run.corner, run.vdd, run.folder, run.header, run.netlist, cpu_start)
        say(f"# duty bench at corner {bench.corner}, vdd {bench.vdd} V, in {bench.folder}")
        holds, node_count = bench.run_hold()
        for level, (distance, node) in holds.items():
            say(f"hold_{level}_rail_mv = {distance * 1e3:.1f}")
            say(f"# clock held {level} for {HOLD_TIME * 1e6:.0f} us: {node} ends furthest from a rail")
        say(f"# stopped clock: {HOLD_COPIES} copies of {DIVIDER} one cycle apart at {HOLD_FREQUENCY / 1e9:.1f} GHz, "
            f"{node_count} nodes each, each required within {RAIL_MARGIN * 100:.0f}% of the supply of a rail")
        check_holds(holds, bench.vdd)
        copies, count = make_copies(bench.netlist)
        sections = clock_sections()
        bench.run(copies, sections)
        nominal, seeds = copies[0], copies[1:]
        error, systematic, worst_seed, worst_ghz, mismatch = duty_figures(
            nominal.duty, {copy.seed: copy.duty for copy in seeds})
    except DesignFailure as failure:
        return spice.stopped(f"duty bench: {failure}", cpu_start)
    except (SimulationError, MeasureError, OSError) as fault:
        return spice.stopped(f"duty bench stopped: {fault}", cpu_start)

    for copy in copies:
        say(f"# {copy.name}: " + ", ".join(f"{ghz:.1f} GHz {duty:.3f}%" for ghz, duty in copy.duty.items()))
    say(f"# duty: tile clock high time over its period at {bench.vdd / 2 * 1e3:.0f} mV, mean of the periods "
        f"that start {SETTLE_PERIODS} tile period or more into {SECTION_CYCLES} DCO cycles at each frequency, from a "
        f"{' and '.join(f'{f / 1e9:.1f}' for f in FREQUENCIES)} GHz source with edges of {EDGE_FRACTION} "
        f"of its period; {len(seeds)} seeds of delvtrand at {SIGMA_VT * 1e3:.0f} mV/sqrt(nfin) on {count} "
        f"devices of {', '.join(CELLS)}")
    say(f"# worst: seed {worst_seed} at {worst_ghz:.1f} GHz, {mismatch:+.3f} points from nominal")
    say(f"duty_error_pct = {error:.3f}")
    for ghz, value in systematic.items():
        say(f"systematic_{ghz:.0f}ghz_pct = {value:.3f}")
    say(f"mismatch_pct = {mismatch:.3f}")
    say(f"worst_seed = {worst_seed}")
    spice.say_cpu(cpu_start)
    return 0


if __name__ == "__main__":
    sys.exit(main())
