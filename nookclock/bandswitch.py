"""Band switch bench at one corner: the codes of adjacent ratio steps changed while the ring runs, and the
shortest tile clock cycle around each change."""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from nookclock import deck, measure, model, spice
from nookclock.deck import DCO_START, LINE_EDGE, Bench, Codes, DesignFailure
from nookclock.measure import MeasureError
from nookclock.spice import SimulationError, say

ROOT = Path(__file__).resolve().parent.parent
REF_PERIOD = model.REF_PERIOD
RATIOS = tuple(range(16, 25))

# The switch run compares cycles of one run with each other, so a looser step control than the loop's
# serves. The law run takes the loop's: at reltol=1e-3 (tt) and 5e-4 (ss) it stopped on a time step too
# small at iref_en, as the power bench's run did at 1e-3.
OPTIONS = ".option method=trap reltol=5e-4 chgtol=1e-16 itl1=2000 rshunt=1e10 klu"
LAW_OPTIONS = deck.OPTIONS

# Band law: the period at two bands and fine 256, and the fine step at the first, from one DCO run. The
# law only picks the codes of each ratio, so a straight line between the two bands serves.
LAW_BANDS = (32, 128)
LAW_FINE = (256, 384)
LAW_WINDOWS = ((2.0e-9, 0.6e-9, Codes(32, 256)), (2.5e-9, 0.6e-9, Codes(128, 256)),
               (1.2e-9, 0.4e-9, Codes(32, 384)))
FINE_WINDOW = (128, 384)
# a carry into band bit 5, 6 or 7 changes the code above bit 4
CARRY_SHIFT = 5

# Switch run: each step starts at the slower codes, then its two codes take turns for 9 1/8 DCO periods
# each. The eighth of a period moves the ring's phase at the next change of the same direction by a quarter
# cycle, so each direction meets four phases, and each hold ends in two settled tile cycles.
FIRST_HOLD = 2.0e-9
STEP_HOLD_PERIODS = 12
HOLD_PERIODS = 9
HOLD_FRACTION = 1 / 8
SWITCHES = 8
SETTLED_CYCLES = 2
LEAST_CYCLES = 4
# Each direction must meet the ring at phases spread round its cycle: no gap between neighbours over this
MAX_PHASE_GAP = 0.5


# band law and the ratio steps' codes

def band_law(rows):
    """DcoLaw through the law run's rows (band, fine, prop units, period): the period straight between
    LAW_BANDS at fine 256, extended to bands 0 and 255, and the fine LSB from the step to 384."""
    table = {(int(band), int(fine)): float(period) for band, fine, _, period in rows}
    needed = [(LAW_BANDS[0], LAW_FINE[0]), (LAW_BANDS[1], LAW_FINE[0]), (LAW_BANDS[0], LAW_FINE[1])]
    missing = [key for key in needed if key not in table]
    if missing:
        raise MeasureError(f"band law: no period at band/fine {missing}")
    if not all(math.isfinite(value) and value > 0 for value in table.values()):
        raise MeasureError(f"band law: periods that are not positive numbers: {table}")
    low, high = table[needed[0]], table[needed[1]]
    slope = (high - low) / (LAW_BANDS[1] - LAW_BANDS[0])
    if not slope > 0:
        raise DesignFailure(f"band law: the period does not rise from band {LAW_BANDS[0]} ({low * 1e12:.3f} ps) "
                            f"to band {LAW_BANDS[1]} ({high * 1e12:.3f} ps)")
    lsb = (table[needed[2]] / low - 1) / (LAW_FINE[1] - LAW_FINE[0])
    if not lsb > 0:
        raise DesignFailure(f"band law: fine {LAW_FINE[1]} is not slower than fine {LAW_FINE[0]} at band {LAW_BANDS[0]}")
    ends = (low - slope * LAW_BANDS[0], low + slope * (model.BAND_MAX - LAW_BANDS[0]))
    if not ends[0] > 0:
        raise DesignFailure(f"band law: the line through the two bands reaches band 0 at {ends[0] * 1e12:.3f} ps")
    return model.DcoLaw((0, model.BAND_MAX), ends, fine_lsb=lsb, prop_unit=1.5e-5)


def ratio_codes(law, ratios=RATIOS):
    """Band and fine code of each ratio N, the DCO at N times the reference with the fine code
    nearest mid-range."""
    codes = {}
    for ratio in ratios:
        try:
            band, fine = law.band_for(REF_PERIOD / ratio, window=FINE_WINDOW)
        except model.ModelError as fault:
            raise DesignFailure(f"no band gives N = {ratio}: {fault}") from fault
        codes[ratio] = Codes(band, int(round(min(max(fine, 0), model.FINE_MAX))))
    return codes


def crossing_steps(codes):
    """Adjacent steps (N, N + 1) whose band codes differ above bit 4, that is cross a carry into band bit 5,
    6 or 7. With none, the step that turns the most band weight on in either direction."""
    ratios = sorted(codes)
    steps = [(low, high) for low, high in zip(ratios, ratios[1:])
             if codes[low].band >> CARRY_SHIFT != codes[high].band >> CARRY_SHIFT]
    if steps:
        return steps
    if len(ratios) < 2:
        raise MeasureError("crossing_steps: fewer than two ratios")
    return [most_turned_on(codes, list(zip(ratios, ratios[1:])))]


# schedule

@dataclass(frozen=True)
class Switch:
    step: tuple
    before: Codes
    after: Codes
    time: float
    until: float

    @property
    def label(self):
        return f"{self.before.band}/{self.before.fine} -> {self.after.band}/{self.after.fine}"


def schedule(law, codes, steps, start=DCO_START):
    """Code windows [(length, settle, codes)] from start on and the counted switches. Each step begins at
    its slower codes (ratio N), whose first hold is not counted, and then changes SWITCHES times."""
    windows, switches = [], []
    time = start
    for index, (low, high) in enumerate(steps):
        slow, fast = codes[low], codes[high]
        first = FIRST_HOLD if index == 0 else STEP_HOLD_PERIODS * law.period(slow.band, slow.fine)
        windows.append((first, 0.0, slow))
        time += first
        present = slow
        for _ in range(SWITCHES):
            following = fast if present is slow else slow
            hold = (HOLD_PERIODS + HOLD_FRACTION) * law.period(following.band, following.fine)
            switches.append(Switch((low, high), present, following, time + LINE_EDGE / 2, time + hold))
            windows.append((hold, 0.0, following))
            time += hold
            present = following
    return windows, switches, time


# measurements

def settled_period(edges, before, cycles=SETTLED_CYCLES):
    """Mean period of the last cycles whole cycles that end by time before."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[edges <= before]
    if inside.size < cycles + 1:
        raise MeasureError(f"settled_period: {inside.size} edges before {before:.6g} s, need {cycles + 1}")
    return measure.mean_period(inside[-(cycles + 1):])


def switch_cycles(edges, switch, following, least=LEAST_CYCLES):
    """The output cycles that end after the switch and by the next one: the first holds the switch."""
    edges = np.asarray(edges, dtype=float)
    if not following > switch:
        raise MeasureError("switch_cycles: the next switch must come after this one")
    index = np.nonzero((edges > switch) & (edges <= following))[0]
    if index.size < least or index[0] == 0:
        raise MeasureError(f"switch_cycles: {index.size} cycles end between {switch:.6g} and {following:.6g} s, "
                           f"need {least} with an edge before the switch")
    return edges[index] - edges[index - 1]


def shortest_share(edges, switch, until):
    """Shortest cycle around a switch as a share (%) of the shorter settled period, the settled periods
    before the switch and at the end of its hold (until), and the cycles."""
    old = settled_period(edges, switch)
    new = settled_period(edges, until)
    cycles = switch_cycles(edges, switch, until)
    return float(cycles.min() / min(old, new) * 100), old, new, cycles


def ring_phase(dco_edges, time):
    """Fraction of the DCO cycle since the last rising edge before time."""
    dco_edges = np.asarray(dco_edges, dtype=float)
    before = dco_edges[dco_edges < time]
    if before.size < 3:
        raise MeasureError(f"ring_phase: {before.size} DCO edges before {time:.6g} s, need 3")
    period = measure.mean_period(before[-3:])
    return float((time - before[-1]) / period % 1.0)


def largest_gap(phases):
    """Largest gap between neighbouring phases round the cycle (fractions of a cycle)."""
    phases = np.sort(np.mod(np.asarray(phases, dtype=float), 1.0))
    if phases.size < 2:
        raise MeasureError("largest_gap: need two phases or more")
    gaps = np.diff(np.concatenate((phases, [phases[0] + 1.0])))
    return float(gaps.max())


def evaluate(tile_edges, dco_edges, switches):
    """One record a switch: (switch, share %, old, new, cycles, phase), each direction's phases checked."""
    records = []
    for switch in switches:
        share, old, new, cycles = shortest_share(tile_edges, switch.time, switch.until)
        records.append((switch, share, old, new, cycles, ring_phase(dco_edges, switch.time)))
    for step in dict.fromkeys(switch.step for switch in switches):
        for direction in ("down", "up"):
            phases = [phase for switch, _, _, _, _, phase in records if switch.step == step
                      and ((switch.after.band < switch.before.band) == (direction == "down"))]
            if len(phases) < 4:
                raise MeasureError(f"step {step}: {len(phases)} changes {direction}, need 4")
            if largest_gap(phases) > MAX_PHASE_GAP:
                raise MeasureError(f"step {step}: the changes {direction} met the ring at phases "
                                   f"{', '.join(f'{phase:.2f}' for phase in phases)}, not spread round its cycle")
    return records


def kick_per_unit(records):
    """Largest shortfall of a switch's shortest cycle below the shorter settled period, for each unit of band
    weight that the switch turned on (s), and the switch that set it. Switches that turn nothing on and
    cycles longer than both periods give no kick."""
    best, where = 0.0, None
    for record in records:
        switch, _, old, new, cycles, _ = record
        units = model.units_on(switch.before.band, switch.after.band)
        shortfall = min(old, new) - float(np.min(cycles))
        if units > 0 and shortfall / units > best:
            best, where = shortfall / units, record
    return best, where


def most_turned_on(codes, steps):
    """The step among steps that turns the most band weight on in either direction."""
    if not steps:
        raise MeasureError("most_turned_on: no steps")
    return max(steps, key=lambda pair: max(model.units_on(codes[pair[0]].band, codes[pair[1]].band),
                                           model.units_on(codes[pair[1]].band, codes[pair[0]].band)))


def fit_kick(bench, law, name="switch_fit"):
    """The model's band kick at the bench's corner: the switch run of the one crossing step that turns the
    most band weight on, codes from law. Returns the kick (s a unit), the run's name and its lines."""
    codes = ratio_codes(law)
    step = most_turned_on(codes, crossing_steps(codes))
    windows, switches, stop = schedule(law, codes, [step])
    vectors, cpu = switch_run(bench, windows, stop, name)
    half = bench.vdd / 2
    records = evaluate(deck.crossings(vectors, "tile_clk", half, "rise"),
                       deck.crossings(vectors, "clk_fb", half, "rise"), switches)
    kick, where = kick_per_unit(records)
    lines = [f"# {name}: N {step[0]}<->{step[1]} ({codes[step[0]].band}/{codes[step[0]].fine} and "
             f"{codes[step[1]].band}/{codes[step[1]].fine}), shortest cycles "
             + ", ".join(f"{share:.2f}%" for _, share, _, _, _, _ in records) + f", {cpu:.0f} CPU s"]
    if where is None:
        lines.append(f"# {name}: no cycle shorter than the shorter settled period, band kick 0")
    else:
        lines.append(f"# {name}: band kick {kick * 1e15:.1f} fs a unit of band weight turned on, from "
                     f"{where[0].label} at ring phase {where[5]:.2f} ({where[1]:.2f}%)")
    return kick, name, lines


# runs

def law_run(bench):
    rows, cpu = deck.dco_periods(bench, "switch_law", LAW_WINDOWS, LAW_OPTIONS)
    for band, fine, _, period in rows:
        say(f"# switch_law: band {band:3d} fine {fine:3d} period {period * 1e12:.3f} ps")
    say(f"# switch_law: {cpu:.0f} CPU s")
    return band_law(rows)


def switch_run(bench, windows, stop, name="switch"):
    folder = bench.run_folder(name)
    first = windows[0][2]
    held = Codes(first.band, first.fine, first.units, ring_run=0, realign=1)
    changes, _, end = deck.window_schedule(windows, DCO_START, held)
    if abs(end - stop) > 1e-15:
        raise SimulationError("switch run: the windows do not end at the schedule's stop")
    saved = "tile_clk clk_fb"
    values = deck.common_values(bench, name, stop, [deck.REF_T0])
    values.update({"LINES": deck.line_sources(changes, bench.vdd), "SAVE": f"save {saved}", "MMD": deck.MMD_INPUT,
                   "WRITE": f"write {name}.raw {saved}", "OPTIONS": OPTIONS})
    vectors, _, cpu = deck.run_pinned(bench, folder, name, deck.BENCH / "band.sp", values, "")
    spice.check_reached(vectors, stop, name)
    return vectors, cpu


def main(argv=None):
    arguments = spice.bench_arguments("nookclock.bandswitch", argv)
    cpu_start = spice.child_cpu_seconds()
    try:
        run = spice.bench_setup(arguments)
        bench = Bench(run.corner, run.vdd, run.folder, run.header, run.netlist)
        say(f"# band switch bench at corner {bench.corner}, vdd {bench.vdd} V, in {bench.folder}")
        law = law_run(bench)
        codes = ratio_codes(law)
        say("# ratio codes from the band law (band/fine): "
            + ", ".join(f"N={ratio} {code.band}/{code.fine}" for ratio, code in codes.items()))
        steps = crossing_steps(codes)
        say("# steps that cross a carry into band bit 5, 6 or 7: "
            + ", ".join(f"{low}<->{high} ({codes[low].band} and {codes[high].band})" for low, high in steps))
        windows, switches, stop = schedule(law, codes, steps)
        vectors, cpu = switch_run(bench, windows, stop)
        half = bench.vdd / 2
        tile = deck.crossings(vectors, "tile_clk", half, "rise")
        dco = deck.crossings(vectors, "clk_fb", half, "rise")
        records = evaluate(tile, dco, switches)
        say(f"# switch run: {stop * 1e9:.2f} ns, {cpu:.0f} CPU s, {cpu / (stop * 1e9):.2f} CPU s a simulated ns")
    except DesignFailure as failure:
        return spice.stopped(f"band switch bench: {failure}", cpu_start)
    except (SimulationError, MeasureError, OSError, KeyError, ValueError) as fault:
        return spice.stopped(f"band switch bench stopped: {fault}", cpu_start)

    for switch, share, old, new, cycles, phase in records:
        say(f"# N {switch.step[0]}<->{switch.step[1]}, {switch.label} at {switch.time * 1e9:.3f} ns, ring phase "
            f"{phase:.2f}: settled {old * 1e12:.2f} then {new * 1e12:.2f} ps, cycles "
            + " ".join(f"{value * 1e12:.1f}" for value in cycles) + f" ps, shortest {share:.2f}%")
    worst = min(records, key=lambda record: record[1])
    say(f"# min_cycle_pct: shortest tile clock cycle against the shorter settled period, worst of {len(records)} "
        f"changes, here {worst[0].label} at ring phase {worst[5]:.2f}")
    say(f"min_cycle_pct = {worst[1]:.3f}")
    say(f"changes = {len(records)}")
    spice.say_cpu(cpu_start)
    return 0


if __name__ == "__main__":
    sys.exit(main())
