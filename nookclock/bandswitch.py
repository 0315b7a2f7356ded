"""Band switch bench at one corner: the codes of adjacent ratio steps changed while the ring runs, and the
shortest tile clock cycle around each change. With --sweep, the band phase bench: the codes of the fastest of
those steps changed with each code edge placed across the ring's cycle."""

import math
import re
import sys
from dataclasses import dataclass

import numpy as np

from nookclock import deck, measure, model, spice
from nookclock.deck import DCO_START, LINE_EDGE, Bench, Codes, DesignFailure
from nookclock.measure import MeasureError
from nookclock.spice import SimulationError, say

REF_PERIOD = model.REF_PERIOD
RATIOS = tuple(range(16, 25))

# The runs compare cycles of one run with each other, so a looser step control than the loop's serves. At
# reltol=5e-4 the switch run stopped on a time step too small at ff, once 5.5 ns in with steps of up to
# 100 ps and once 42 ns in with 5 ps, and 2e-4 ran that deck through for 1.5 times the CPU.
OPTIONS = ".option method=trap reltol=2e-4 chgtol=1e-16 itl1=2000 rshunt=1e10 klu"
MAX_STEP = "5p"

# Band law: the period at every 16th band and fine 256, and the fine step at band 40, from one DCO run. The
# law picks the codes of each ratio and sets the holds, whose phase walk needs the period to a few tenths of
# a percent: a straight line from bands 32 and 128 was 0.45% off at band 64 (tt) and 1.2% off at band 238
# (ff). A band whose window holds fewer than LEAST_EDGES rising edges is slower than any ratio needs, and
# gives no row.
LAW_BANDS = tuple(range(8, 256, 16))
LAW_FINE = (256, 384)
FINE_BAND = 40
LAW_HOLD = 1.4e-9
LAW_SETTLE = 0.35e-9
LEAST_EDGES = 4
FINE_WINDOW = (128, 384)
# a carry into band bit 5, 6 or 7 changes the code above bit 4
CARRY_SHIFT = 5

# Switch run: each step starts at the slower codes, then its two codes take turns for 9 1/10 DCO periods
# each, so each hold ends in two settled tile cycles and the ring's phase at the next change of the same
# direction moves by a fifth of a cycle, five changes each way. The walk follows the law's period: an error
# e of it adds 18e cycles to each return, and the kick of a change can add a tenth of a cycle. Four distinct
# phases of five hold unless the return comes within a third, a half or two thirds of a cycle, so a walk of
# 0.2 stands errors of the law to 0.7%; four changes with a walk of a quarter failed on a law 0.5% off.
FIRST_HOLD = 2.0e-9
STEP_HOLD_PERIODS = 12
HOLD_PERIODS = 9
HOLD_FRACTION = 1 / 10
SWITCHES = 10
SETTLED_CYCLES = 2
LEAST_CYCLES = 4
# Each direction must meet the ring at four distinct phases or more, apart by at least this share of a cycle.
PHASES = 4
LEAST_PHASE_GAP = 0.02

# Phase sweep: the codes of the fastest crossing step (the fastest ring, the shortest bank windows) change with
# each code edge placed at a chosen phase of the ring's cycle, a delay after a rising edge of clk_fb, at every
# PHASE_STEP of the cycle in each direction, and once more. The first edge comes FIRST_HOLD after the ring's
# start, each next one about PHASE_SPACING ring periods after the last, whatever the cycles between them do;
# every tile cycle after the first edge is held to the shorter of the settled periods, read over the last
# PHASE_SETTLED tile cycles before the first edge and at the end of the run. The delays take the ring period
# from the band law.
PHASE_STEP = 0.02
PHASE_SPACING = 3
PHASE_SETTLED = 4
# an edge's measured phase must lie this close to its target moved by the median miss of all edges (the
# trigger's adc_bridge sees clk_fb at a time step after its crossing, some 4 ps at ss), and in each direction
# no two neighbouring phases may lie further apart than PHASE_GAP (shares of a cycle)
PHASE_TOLERANCE = 0.015
PHASE_GAP = 0.03
# the trigger's digital stages each take TRIGGER_STAGE; the line's edge is LINE_EDGE long
TRIGGER_STAGE = 1e-13
TRIGGER_OVERHEAD = 3 * TRIGGER_STAGE + LINE_EDGE / 2

# A deck whose operating point no solver finds (the band switch decks at ss and -40 C) starts from a supply
# ramp of RAMP_UP with the reference enabled, and its ring starts at RAMP_START, after the reference's settling
# (iref_settle allows 64 ns).
RAMP_UP = 2e-9
RAMP_START = 70e-9


class NoOperatingPoint(SimulationError):
    """No solver found a deck's operating point."""


# band law and the ratio steps' codes

def band_law(rows):
    """DcoLaw through the law run's rows (band, fine, prop units, period): the period straight between the
    bands measured at fine 256, the end segments carried on to bands 0 and 255, and the fine LSB from the
    step to fine 384 at FINE_BAND."""
    table = {(int(band), int(fine)): float(period) for band, fine, _, period in rows}
    if not all(math.isfinite(value) and value > 0 for value in table.values()):
        raise MeasureError(f"band law: periods that are not positive numbers: {table}")
    bands = sorted(band for band, fine in table if fine == LAW_FINE[0])
    needed = [(FINE_BAND, LAW_FINE[0]), (FINE_BAND, LAW_FINE[1])]
    missing = [key for key in needed if key not in table]
    if missing or len(bands) < 2:
        raise MeasureError(f"band law: no period at band/fine {missing}, or fewer than two bands ({bands})")
    periods = [table[(band, LAW_FINE[0])] for band in bands]
    slopes = np.diff(periods) / np.diff(bands)
    if not np.all(slopes > 0):
        raise DesignFailure("band law: the period does not rise with the band: "
                            + ", ".join(f"band {band} {period * 1e12:.3f} ps" for band, period in zip(bands, periods)))
    lsb = (table[needed[1]] / table[needed[0]] - 1) / (LAW_FINE[1] - LAW_FINE[0])
    if not lsb > 0:
        raise DesignFailure(f"band law: fine {LAW_FINE[1]} is not slower than fine {LAW_FINE[0]} at band {FINE_BAND}")
    first = periods[0] - slopes[0] * bands[0]
    last = periods[-1] + slopes[-1] * (model.BAND_MAX - bands[-1])
    if not first > 0:
        raise DesignFailure(f"band law: the first segment reaches band 0 at {first * 1e12:.3f} ps")
    table = [(0, first)] * (bands[0] > 0) + list(zip(bands, periods)) + [(model.BAND_MAX, last)] * (bands[-1] < model.BAND_MAX)
    # the bench never changes prop, so the law carries the tuning plan's prop unit only to be complete
    return model.DcoLaw(tuple(band for band, _ in table), tuple(period for _, period in table), fine_lsb=lsb,
                        prop_unit=1.5e-5)


def law_windows():
    """Windows (length, settle, codes) of the law run: the fine step first, then the bands upwards."""
    windows = [(LAW_HOLD, LAW_SETTLE, Codes(FINE_BAND, LAW_FINE[1]))]
    windows += [(LAW_HOLD, LAW_SETTLE, Codes(band, LAW_FINE[0])) for band in LAW_BANDS]
    return windows


def law_rows(edges, windows, start=DCO_START):
    """Rows (band, fine, prop units, period) of the windows whose measured span holds LEAST_EDGES rising
    edges or more."""
    edges = np.asarray(edges, dtype=float)
    rows, time = [], start
    for length, settle, codes in windows:
        inside = edges[(edges > time + settle) & (edges < time + length)]
        if inside.size >= LEAST_EDGES:
            rows.append((codes.band, codes.fine, codes.units, measure.mean_period(inside)))
        time += length
    return rows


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


def carry_bit(before, after):
    """Highest band bit in which two codes differ, the bit that a step between them carries into."""
    return (int(before) ^ int(after)).bit_length() - 1


def crossing_steps(codes):
    """For each of band bits 5, 6 and 7, the adjacent step (N, N + 1) that carries into it and turns the most
    band weight on in either direction, in the order of N. With none, the step that turns the most on."""
    ratios = sorted(codes)
    if len(ratios) < 2:
        raise MeasureError("crossing_steps: fewer than two ratios")
    pairs = list(zip(ratios, ratios[1:]))
    by_bit = {}
    for pair in pairs:
        bit = carry_bit(codes[pair[0]].band, codes[pair[1]].band)
        if bit >= CARRY_SHIFT:
            by_bit.setdefault(bit, []).append(pair)
    if not by_bit:
        return [most_turned_on(codes, pairs)]
    return sorted(most_turned_on(codes, steps) for steps in by_bit.values())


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


def phase_gaps(phases):
    """Gaps between neighbouring phases round the cycle (fractions of a cycle), in rising order of phase."""
    phases = np.sort(np.mod(np.asarray(phases, dtype=float), 1.0))
    if phases.size < 2:
        raise MeasureError("phase_gaps: need two phases or more")
    return np.diff(np.concatenate((phases, [phases[0] + 1.0])))


def distinct_phases(phases, least=LEAST_PHASE_GAP):
    """How many groups the phases form round the cycle, neighbours closer than least sharing a group."""
    gaps = phase_gaps(phases)
    return max(int(np.count_nonzero(gaps >= least)), 1)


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
            if len(phases) < PHASES:
                raise MeasureError(f"step {step}: {len(phases)} changes {direction}, need {PHASES}")
            if distinct_phases(phases) < PHASES:
                raise MeasureError(f"step {step}: the changes {direction} met the ring at phases "
                                   f"{', '.join(f'{phase:.2f}' for phase in phases)}, not {PHASES} distinct ones")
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


def fit_kick(bench, law, name="switch_fit", held=None):
    """The model's band kick at the bench's corner: the switch run of the one crossing step that turns the
    most band weight on, codes from law, the ring held at held for the operating point. Returns the kick
    (s a unit), the run's name and its lines."""
    codes = ratio_codes(law)
    step = most_turned_on(codes, crossing_steps(codes))
    windows, switches, stop = schedule(law, codes, [step])
    vectors, cpu = switch_run(bench, windows, stop, name, held)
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
    """The band law and the start of the ring in the bench's decks: DCO_START after an operating point, or
    RAMP_START after a supply ramp where no solver finds the law deck's operating point."""
    windows = law_windows()
    length = sum(window[0] for window in windows)
    try:
        start = DCO_START
        vectors, cpu = dco_run(bench, "switch_law", windows, start + length, "clk_fb")
    except NoOperatingPoint as fault:
        say(f"# switch_law: no operating point ({fault}); every run of the bench starts from a supply ramp")
        start = RAMP_START
        vectors, cpu = dco_run(bench, "switch_law", windows, start + length, "clk_fb", start=start)
    rows = law_rows(deck.crossings(vectors, "clk_fb", bench.vdd / 2, "rise"), windows, start)
    say("# switch_law: " + ", ".join(f"band {band} fine {fine} {period * 1e12:.2f} ps" for band, fine, _, period in rows)
        + f", {cpu:.0f} CPU s")
    return band_law(rows), start


def dco_run(bench, name, windows, stop, saved, held=None, start=DCO_START, trigger=None):
    """The DCO deck with its loads through the code windows from start, saving the named vectors. The ring
    stands still at the codes held (by default the first window's) before start. From an operating point
    when start is DCO_START, else from a supply ramp (ramp_deck). trigger is (codes after, trigger lines,
    {file name: text} written into the run's folder): every line whose level differs between the first
    window's codes and those is moved by the trigger's switch sw instead of by the windows. Returns the vectors
    and the run's CPU seconds."""
    folder = bench.run_folder(name)
    first = windows[0][2] if held is None else held
    held = Codes(first.band, first.fine, first.units, ring_run=0, realign=1)
    changes, _, end = deck.window_schedule(windows, start, held)
    if abs(end - stop) > 1e-15:
        raise SimulationError(f"{name}: the windows do not end at the schedule's stop")
    cpu = spice.child_cpu_seconds()
    values = deck.common_values(bench, name, stop, [deck.REF_T0])
    lines = deck.line_sources(changes, bench.vdd)
    if trigger is not None:
        lines = switched_lines(lines, windows[0][2], trigger[0], bench.vdd) + "\n" + trigger[1]
        for file, content in trigger[2].items():
            (folder / file).write_text(content)
    values.update({"LINES": lines, "SAVE": f"save {saved}", "MMD": deck.MMD_INPUT,
                   "WRITE": f"write {name}.raw {saved}", "OPTIONS": OPTIONS, "MAX_STEP": MAX_STEP})
    if start == DCO_START:
        # Newton and gmin stepping first, as in the loop's DCO fits: source stepping alone found no operating
        # point for the switch deck at ff
        try:
            vectors, _, _ = deck.run_deck(folder, name, "band.sp", values, bias="",
                                          op_options=(deck.OP_OPTIONS, deck.SOURCE_OP_OPTIONS))
        except SimulationError as fault:
            if (folder / f"{name}.ic").exists():
                raise
            raise NoOperatingPoint(f"{name}: {fault}") from fault
    else:
        vectors = ramp_run(folder, name, values)
    spice.check_reached(vectors, stop, name)
    return vectors, spice.child_cpu_seconds() - cpu


def ramp_deck(text):
    """The deck text started from a supply ramp: vdd and every code line rise from 0 V over RAMP_UP and the
    transient starts with every node at 0 V (uic)."""
    text, count = re.subn(r"(?m)^Vdd vdd 0 \{vdd\}$", f"Vdd vdd 0 PWL(0 0 {RAMP_UP:.6e} {{vdd}})", text)
    if count != 1:
        raise SimulationError("ramp_deck: no supply source 'Vdd vdd 0 {vdd}' in the deck")

    def rise(match):
        level, rest = match.group(2), match.group(3)
        later = re.match(r"\s*([0-9.eE+-]+)", rest)
        if later and float(later.group(1)) <= RAMP_UP:
            raise SimulationError(f"ramp_deck: line {match.group(1)} changes during the supply ramp")
        return f"{match.group(1)} PWL(0 0 {RAMP_UP:.6e} {level}{rest})"

    text, lines = re.subn(r"(?m)^(Vl_\S+ \S+ vss) PWL\(0 ([0-9.eE+-]+)([^)]*)\)", rise, text)
    if lines == 0:
        raise SimulationError("ramp_deck: no code lines")
    text, runs = re.subn(r"(?m)^(tran \S+ \S+ \S+ \S+)$", r"\1 uic", text)
    if runs != 1:
        raise SimulationError("ramp_deck: no transient line to start with uic")
    return text


def ramp_run(folder, name, values):
    """The DCO deck filled with values and started from a supply ramp; its vectors."""
    text = spice.fill((deck.BENCH / "band.sp").read_text(),
                      dict(values, INITIAL="* started from a supply ramp, every node at 0 V"))
    path = folder / f"{name}.sp"
    path.write_text(ramp_deck(text))
    say(f"# run {name} starts from a supply ramp")
    deck.run_split(path, folder)
    return spice.read_raw(folder / f"{name}.raw")


def switched_lines(lines, before, after, vdd):
    """Line sources with each line whose level differs between the codes before and after moved by the
    trigger's switch sw (0 to 1): a source in series with its 1 kohm steps it by the change's size."""
    old, new = before.levels(), after.levels()
    out = lines
    for name in deck.LINES:
        step = new[name] - old[name]
        if step == 0:
            continue
        out, count = re.subn(rf"(?m)^Rl_{name} s_{name} {name} ", f"Bt_{name} t_{name} s_{name} "
                             f"V={step * vdd:.6g}*V(sw)\nRl_{name} t_{name} {name} ", out)
        if count != 1:
            raise SimulationError(f"switched_lines: no source resistor for line {name}")
    return out


def switch_run(bench, windows, stop, name="switch", held=None, start=DCO_START):
    return dco_run(bench, name, windows, stop, "tile_clk clk_fb", held, start)


# phase sweep

@dataclass(frozen=True)
class Placed:
    """One change of the phase sweep: codes before and after and the target phase (share of a ring cycle after a
    rising edge of clk_fb)."""
    before: Codes
    after: Codes
    target: float

    @property
    def label(self):
        return f"{self.before.band}/{self.before.fine} -> {self.after.band}/{self.after.fine}"


def circular_distance(first, second):
    """Distance between two phases round the cycle (shares of a cycle, 0 to 0.5)."""
    gap = abs((float(first) - float(second)) % 1.0)
    return min(gap, 1.0 - gap)


def placements(first, second, step=PHASE_STEP):
    """The sweep's changes: at each phase k * step, a change from first to second and one back; then one more
    to second at half a step, so that the run ends at second."""
    count = int(round(1.0 / step))
    if count < 2 or abs(count * step - 1.0) > 1e-9:
        raise MeasureError(f"placements: a step of {step} does not divide the cycle")
    placed = []
    for k in range(count):
        placed += [Placed(first, second, k * step), Placed(second, first, k * step)]
    placed.append(Placed(first, second, step / 2))
    return placed


def trigger_plan(start, periods, placed, hold=FIRST_HOLD, spacing=PHASE_SPACING, settled=PHASE_SETTLED):
    """Arming times and delays of the changes: the first armed hold after start, each next one spacing times
    the longer ring period later; each change's edge comes its delay after the first rising edge of clk_fb
    after its arming, so that with the trigger's overhead it lands at its target phase of the period of the
    codes before it. The run ends settled + 3 tile cycles of the longer period after the last edge. periods
    maps a band code to its ring period. Returns arms, delays and the stop time."""
    longest = max(periods.values())
    arms, delays = [], []
    for index, change in enumerate(placed):
        period = periods[change.before.band]
        arms.append(start + hold + index * spacing * longest)
        delays.append(max(((change.target - TRIGGER_OVERHEAD / period) % 1.0) * period, TRIGGER_STAGE))
    return arms, delays, arms[-1] + 2 * longest + 2 * (settled + 3) * longest


def trigger_text(arms, delays, vdd, source="phase_arms.txt"):
    """XSPICE lines of the bench's trigger (ideal, in the bench only) and the arming file: each change's flop
    takes its arming line on a rising edge of clk_fb and its delay passes it on; the XOR of all of them is the
    switch sw (0 to 1 V, LINE_EDGE edges), which moves the changing code lines."""
    count = len(arms)
    if count == 0 or len(delays) != count or any(b <= a for a, b in zip(arms, arms[1:])):
        raise SimulationError("trigger_text: arming times must rise, one delay each")
    stage = f"{TRIGGER_STAGE:.3e}"
    lines = ["* bench trigger: code edges placed at a delay after a rising edge of clk_fb",
             "Aph_clk [clk_fb] [ph_clk] ph_adc",
             f".model ph_adc adc_bridge(in_low={vdd / 2 - 1e-3:.6g} in_high={vdd / 2 + 1e-3:.6g} "
             f"rise_delay={stage} fall_delay={stage})",
             "Aph_arm [" + " ".join(f"ph_arm{k}" for k in range(count)) + "] ph_src",
             f'.model ph_src d_source(input_file="{source}")',
             f".model ph_dff d_dff(clk_delay={stage} set_delay={stage} reset_delay={stage} rise_delay={stage} "
             f"fall_delay={stage})"]
    for k, delay in enumerate(delays):
        lines += [f"Aph_ff{k} ph_arm{k} ph_clk NULL NULL ph_q{k} NULL ph_dff",
                  f"Aph_dl{k} ph_q{k} ph_d{k} ph_dl{k}",
                  f".model ph_dl{k} d_buffer(rise_delay={delay:.6e} fall_delay={stage})"]
    lines += ["Aph_x [" + " ".join(f"ph_d{k}" for k in range(count)) + "] ph_tog ph_xor",
              f".model ph_xor d_xor(rise_delay={stage} fall_delay={stage})",
              "Aph_dac [ph_tog] [sw] ph_dac",
              f".model ph_dac dac_bridge(out_low=0 out_high=1 t_rise={LINE_EDGE:.3e} t_fall={LINE_EDGE:.3e})",
              "Rph_sw sw 0 1g"]
    rows = ["0 " + " ".join(["0s"] * count)]
    for k, arm in enumerate(arms):
        rows.append(f"{arm:.9e} " + " ".join(["1s"] * (k + 1) + ["0s"] * (count - k - 1)))
    return "\n".join(lines), "\n".join(rows) + "\n"


def switch_edges(time, sw, count):
    """Times at which the trigger's switch crosses half way, both ways, which must number count."""
    edges = np.sort(np.concatenate((measure.crossings(time, sw, 0.5, "rise"), measure.crossings(time, sw, 0.5, "fall"))))
    if edges.size != count:
        raise MeasureError(f"switch_edges: {edges.size} code edges, the plan has {count}")
    return edges


def evaluate_sweep(tile_edges, dco_edges, edges, placed, settled=PHASE_SETTLED):
    """One record a change: (change, measured phase, share %, cycles), the cycles being the tile cycles that end
    after its edge and by the next one (the last change's, to the end), with the settled tile periods before
    the first change and at the end. Each measured phase must lie within PHASE_TOLERANCE of its target moved by
    the median of all the changes' misses (the trigger's own delay), and in each direction the phases must
    cover the cycle with no gap over PHASE_GAP."""
    tile_edges = np.asarray(tile_edges, dtype=float)
    if len(edges) != len(placed) or len(edges) < 2:
        raise MeasureError(f"evaluate_sweep: {len(edges)} edges for {len(placed)} changes")
    first = settled_period(tile_edges, edges[0], settled)
    last = tile_edges[tile_edges > edges[-1]]
    if last.size < settled + 2:
        raise MeasureError(f"evaluate_sweep: {last.size} tile edges after the last change, need {settled + 2}")
    final = measure.mean_period(last[-(settled + 1):])
    records = []
    bounds = list(edges[1:]) + [tile_edges[-1]]
    # each edge's phase after the last rising edge of clk_fb, in ring periods of the codes before it (half the
    # settled tile period): the cycles just before an edge may carry the last change's kick
    ring = {placed[0].before.band: first / 2, placed[0].after.band: final / 2}
    dco_edges = np.asarray(dco_edges, dtype=float)
    phases = []
    for edge, change in zip(edges, placed):
        before = dco_edges[dco_edges < edge]
        if before.size == 0 or change.before.band not in ring:
            raise MeasureError(f"evaluate_sweep: no clk_fb edge before the change at {edge:.6g} s, or codes "
                               f"{change.label} other than the first change's")
        phases.append(float((edge - before[-1]) / ring[change.before.band] % 1.0))
    misses = [(phase - change.target + 0.5) % 1.0 - 0.5 for phase, change in zip(phases, placed)]
    common = float(np.median(misses))
    for index, (change, phase) in enumerate(zip(placed, phases)):
        if abs(misses[index] - common) > PHASE_TOLERANCE:
            raise MeasureError(f"evaluate_sweep: change {index} ({change.label}) came at phase {phase:.3f}, "
                               f"aimed at {change.target:.3f}, against {common:+.3f} for the changes' median")
        cycles = switch_cycles(tile_edges, edges[index], bounds[index], 1)
        records.append((change, phase, float(cycles.min() / min(first, final) * 100), cycles))
    for way in dict.fromkeys((change.before.band, change.after.band) for change in placed):
        phases = [phase for change, phase, _, _ in records if (change.before.band, change.after.band) == way]
        widest = float(np.max(phase_gaps(phases)))
        if widest > PHASE_GAP:
            raise MeasureError(f"evaluate_sweep: the changes {way[0]} -> {way[1]} leave a gap of {widest:.3f} "
                               "of a cycle")
    return records, first, final


def fastest_step(steps):
    """The crossing step with the highest ratio: the fastest ring, whose windows are the shortest."""
    if not steps:
        raise MeasureError("fastest_step: no steps")
    return max(steps, key=lambda pair: pair[1])


def phase_sweep(bench, law, codes, steps, start=DCO_START):
    """The phase sweep run of the fastest crossing step. Returns the records and the lines to print."""
    low, high = fastest_step(steps)
    first, second = codes[low], codes[high]
    periods = {code.band: law.period(code.band, code.fine) for code in (first, second)}
    placed = placements(first, second)
    arms, delays, stop = trigger_plan(start, periods, placed)
    text, rows = trigger_text(arms, delays, bench.vdd)
    vectors, cpu = dco_run(bench, "phase_sweep", [(stop - start, 0.0, first)], stop, "tile_clk clk_fb sw",
                           start=start, trigger=(second, text, {"phase_arms.txt": rows}))
    half = bench.vdd / 2
    tile = deck.crossings(vectors, "tile_clk", half, "rise")
    dco = deck.crossings(vectors, "clk_fb", half, "rise")
    edges = switch_edges(vectors["time"], vectors["sw"], len(placed))
    records, settled_first, settled_final = evaluate_sweep(tile, dco, edges, placed)
    lines = [f"# phase_sweep: N {low}<->{high} ({first.band}/{first.fine} and {second.band}/{second.fine}), "
             f"{len(records)} changes at every {PHASE_STEP} of a ring cycle, settled tile periods "
             f"{settled_first * 1e12:.2f} and {settled_final * 1e12:.2f} ps, {(stop - start) * 1e9:.2f} ns, "
             f"{cpu:.0f} CPU s, {cpu / ((stop - start) * 1e9):.2f} CPU s a simulated ns of the running ring"]
    for change, phase, share, cycles in records:
        lines.append(f"# {change.label} at phase {phase:.3f} (aimed {change.target:.3f}): cycles "
                     + " ".join(f"{value * 1e12:.1f}" for value in cycles) + f" ps, shortest {share:.2f}%")
    return records, lines


def main(argv=None):
    import argparse
    extra = argparse.ArgumentParser(add_help=False)
    extra.add_argument("--sweep", action="store_true",
                       help="the phase sweep (the band_phase bench) in place of the switch run")
    known, rest = extra.parse_known_args(sys.argv[1:] if argv is None else argv)
    arguments = spice.bench_arguments("nookclock.bandswitch", rest)
    cpu_start = spice.child_cpu_seconds()
    title = "band phase bench" if known.sweep else "band switch bench"
    try:
        run = spice.bench_setup(arguments)
        bench = Bench(run.corner, run.vdd, run.folder, run.header, run.netlist)
        say(f"# {title} at corner {bench.corner}, vdd {bench.vdd} V, {run.temp:g} C, in {bench.folder}")
        law, start = law_run(bench)
        codes = ratio_codes(law)
        say("# ratio codes from the band law (band/fine): "
            + ", ".join(f"N={ratio} {code.band}/{code.fine}" for ratio, code in codes.items()))
        steps = crossing_steps(codes)
        say("# steps that carry into band bit 5, 6 or 7, the one that turns the most on for each bit: "
            + ", ".join(f"{low}<->{high} ({codes[low].band} and {codes[high].band})" for low, high in steps))
        if known.sweep:
            placed, sweep_lines = phase_sweep(bench, law, codes, steps, start)
        else:
            # The switch run's operating point holds the law run's first codes, whose operating point was
            # found: at ff one with band 234 held found none.
            windows, switches, stop = schedule(law, codes, steps, start)
            vectors, cpu = switch_run(bench, windows, stop, held=law_windows()[0][2], start=start)
            half = bench.vdd / 2
            tile = deck.crossings(vectors, "tile_clk", half, "rise")
            dco = deck.crossings(vectors, "clk_fb", half, "rise")
            records = evaluate(tile, dco, switches)
            say(f"# switch run: {stop * 1e9:.2f} ns, {cpu:.0f} CPU s, {cpu / ((stop - start) * 1e9):.2f} CPU s a "
                "simulated ns of the running ring")
    except DesignFailure as failure:
        return spice.stopped(f"{title}: {failure}", cpu_start)
    except (SimulationError, MeasureError, OSError, KeyError, ValueError) as fault:
        return spice.stopped(f"{title} stopped: {fault}", cpu_start)

    if known.sweep:
        for line in sweep_lines:
            say(line)
        late = min(placed, key=lambda record: record[2])
        say(f"# phase_min_cycle_pct: shortest tile clock cycle against the shorter settled period, from the first "
            f"of {len(placed)} changes on, here after {late[0].label} at phase {late[1]:.3f}")
        say(f"phase_min_cycle_pct = {late[2]:.3f}")
        say(f"phase_changes = {len(placed)}")
    else:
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
