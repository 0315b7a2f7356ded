"""Power bench at one corner: supply power of every analog block with the tile clock at 3.0 GHz."""

import re
import sys
from pathlib import Path

import numpy as np

from nookclock import deck, measure, spice
from nookclock.deck import (DCO_START, Bench, Codes, DesignFailure, dco_periods, dco_schedule,
                            operating_point)
from nookclock.measure import MeasureError
from nookclock.spice import SimulationError, say

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "power" / "power.sp"
TOP = ROOT / "spice" / "nookclock.sp"

TARGET_PERIOD = deck.TARGET_PERIOD
TOLERANCE = 0.01

# lock-code search on the DCO alone, windows as (length, settle)
SEARCH_BANDS = (32, 72)
SEARCH_FINE = 256
SEARCH_WINDOWS = ((1.2e-9, 0.7e-9), (0.9e-9, 0.4e-9))

# power run
# The MMD's first fb pulse after its release rises about 2.7 ns after the start and falls
# 2.5 ns later, so the window opens 1.5 ns after the start to have that fall inside the run.
START = DCO_START
WINDOW_START = 1.6e-9
WINDOW_CYCLES = 1
MARGIN = 20e-12
# Both runs take reltol=5e-4, not the loop's 1e-4, and the search shares the power run's step
# control so that its lock codes hold there. At 1e-3 the power run stopped on a time step too
# small at ref_in (doc/notes/power-bench.md).
POWER_OPTIONS = ".option method=trap reltol=5e-4 chgtol=1e-16 itl1=2000 rshunt=1e10 klu"
# nc_mmd holds fb high for N - 9 input cycles, so that count checks the modulus lines
FB_HIGH_CYCLES = deck.RATIO_N - 9

# blocks of the top, by instance name, and the budget groups they fall in (mW)
# The slip counter's fb buffer falls in the MMD's group, since it switches at fb's rate.
BLOCKS = ("refbuf", "bbpd", "iref", "dco", "mmd", "slip", "div2", "clkbuf")
BUDGETS = {
    "ring and loads": (("dco",), 2.0),
    "div2 and clock buffer": (("div2", "clkbuf"), 1.2),
    "MMD": (("mmd", "slip"), 0.8),
    "detector and reference buffer": (("bbpd", "refbuf"), 0.4),
    "current reference": (("iref",), 0.1),
}
# Every block's current passes a sense source, so the blocks must add up to the supply.
BALANCE = 1e-3


# deck pieces

def logical_lines(text):
    """SPICE lines with their continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise SimulationError("a continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def split_top(text, blocks=BLOCKS):
    """The nookclock subcircuit as nookclock_power, with a supply pin vdd_NAME for each block.

    Every instance of the top must take vdd and vss as its first two pins, and be
    one of blocks, each exactly once. Any other element on vdd fails, since its
    current would pass no sense source.
    """
    lines = logical_lines(text)
    heads = [k for k, line in enumerate(lines) if re.match(r"(?i)^\.subckt\s+nookclock\s", line)]
    if len(heads) != 1:
        raise SimulationError("no single .subckt nookclock in the top netlist")
    head = heads[0]
    ends = [k for k, line in enumerate(lines) if k > head and re.match(r"(?i)^\.ends\b", line)]
    if not ends:
        raise SimulationError("the nookclock subcircuit has no .ends")
    end = ends[0]

    ports = lines[head].split()[2:]
    if ports[:2] != ["vdd", "vss"]:
        raise SimulationError(f"nookclock begins with ports {ports[:2]}, not vdd vss")
    out = [".subckt nookclock_power " + " ".join([f"vdd_{block}" for block in blocks] + ports)]
    found = []
    for line in lines[head + 1:end]:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        if tokens[0][0] in "Xx":
            name = tokens[0][1:].lower()
            if tokens[1:3] != ["vdd", "vss"]:
                raise SimulationError(f"instance {tokens[0]} does not begin with vdd vss")
            if name not in blocks:
                raise SimulationError(f"instance {tokens[0]} is no block that the bench knows")
            if "vdd" in tokens[3:-1]:
                raise SimulationError(f"instance {tokens[0]} takes vdd on a pin other than its supply")
            found.append(name)
            tokens[1] = f"vdd_{name}"
        elif "vdd" in tokens[1:]:
            raise SimulationError(f"element {tokens[0]} sits on vdd outside every block")
        out.append(" ".join(tokens))
    missing = sorted(set(blocks) - set(found))
    repeated = sorted({name for name in found if found.count(name) > 1})
    if missing or repeated:
        raise SimulationError(f"top instances: missing {missing}, repeated {repeated}")
    out.append(".ends nookclock_power")
    return "\n".join(out)


def sense_sources(blocks=BLOCKS):
    return "\n".join(f"Vsense_{block} vdd vdd_{block} 0" for block in blocks)


def top_instance(blocks=BLOCKS):
    supplies = " ".join(f"vdd_{block}" for block in blocks)
    return f"Xtop {supplies} vdd vss ref_in ref_clk early fb tile_clk {' '.join(deck.LINES)} nookclock_power"


def saved_vectors(blocks=BLOCKS):
    return " ".join(["i(vdd)"] + [f"i(vsense_{block})" for block in blocks]
                    + ["xtop.clk_fb", "fb", "tile_clk", "ref_in"])


# measurements

def average_power(time, current, vdd, begin, end):
    """Mean of vdd times current over [begin, end] (W), the current drawn counted positive."""
    if not (np.isfinite(vdd) and vdd > 0):
        raise MeasureError(f"average_power: supply {vdd!r} V is not a positive number")
    return vdd * measure.window_mean(time, current, begin, end)


def block_powers(vectors, vdd, begin, end, blocks=BLOCKS):
    """Power of each block from its sense source, and of the whole supply, over [begin, end] (W)."""
    if "time" not in vectors:
        raise MeasureError("no time vector")
    powers = {}
    for block in blocks:
        name = f"i(vsense_{block})"
        if name not in vectors:
            raise MeasureError(f"no vector {name}")
        powers[block] = average_power(vectors["time"], vectors[name], vdd, begin, end)
    if "i(vdd)" not in vectors:
        raise MeasureError("no vector i(vdd)")
    # The supply source delivers current out of its positive node, so ngspice gives it negative.
    total = average_power(vectors["time"], -np.asarray(vectors["i(vdd)"], dtype=float), vdd, begin, end)
    return powers, total


def check_balance(powers, total, tolerance=BALANCE):
    """Fail when the blocks do not add up to the supply, or a block gives power back."""
    if not powers:
        raise MeasureError("no block powers")
    for block, power in powers.items():
        if not power > 0:
            raise DesignFailure(f"block {block} draws {power * 1e3:.4f} mW, not a positive power")
    if not total > 0:
        raise DesignFailure(f"the supply delivers {total * 1e3:.4f} mW, not a positive power")
    summed = sum(powers.values())
    if abs(summed - total) > tolerance * total:
        raise DesignFailure(f"blocks add up to {summed * 1e3:.4f} mW against {total * 1e3:.4f} mW from the supply")
    return summed


def budget_shares(powers, budgets=BUDGETS):
    """Power of each budget group (W) and its share of the group's budget, largest share first."""
    rows = []
    for group, (members, budget_mw) in budgets.items():
        missing = [block for block in members if block not in powers]
        if missing:
            raise MeasureError(f"budget group {group}: no power for {', '.join(missing)}")
        power = sum(powers[block] for block in members)
        rows.append((group, power, power / (budget_mw * 1e-3)))
    unknown = sorted(set(powers) - {block for members, _ in budgets.values() for block in members})
    if unknown:
        raise MeasureError(f"blocks in no budget group: {', '.join(unknown)}")
    return sorted(rows, key=lambda row: row[2], reverse=True)


def window_period(edges, begin, end, name):
    """Mean period of the rising edges in [begin, end]. Fewer than three edges is a stopped clock."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= begin) & (edges <= end)]
    if inside.size < 3:
        raise DesignFailure(f"{name} has {inside.size} rising edges from {begin * 1e9:.3f} to "
                            f"{end * 1e9:.3f} ns: it is stopped")
    return measure.mean_period(inside)


def fb_high_cycles(toggles, starts_high, dco_edges):
    """DCO rising edges within the first whole high pulse of fb.

    toggles are fb's crossings in both directions, in order, and starts_high its
    level before the first one. A run with no whole pulse fails.
    """
    toggles = np.asarray(toggles, dtype=float)
    first_rise = 1 if starts_high else 0
    if toggles.size < first_rise + 2:
        raise DesignFailure(f"fb made no whole high pulse ({toggles.size} crossings): the MMD does not run")
    rise, fall = toggles[first_rise], toggles[first_rise + 1]
    return int(measure.edges_between(dco_edges, [rise, fall])[0])


def check_period(period, target, name, tolerance=TOLERANCE):
    error = target / period - 1
    if abs(error) > tolerance:
        raise DesignFailure(f"{name} runs at {1e-9 / period:.4f} GHz, {error * 100:+.2f}% from "
                            f"{1e-9 / target:.4f} GHz, more than {tolerance * 100:g}%")
    return error


def lock_band(rows, target):
    """Band code whose period, interpolated linearly in the band code between the measured rows, is nearest target.

    rows hold (band, fine, prop units, period) at one fine code and prop at rest.
    The band code is rounded, and limited to 0..255.
    """
    array = np.asarray(rows, dtype=float)
    if array.ndim != 2 or array.shape[0] < 2 or array.shape[1] != 4:
        raise MeasureError("lock_band: need two or more rows of (band, fine, units, period)")
    if not np.all(np.isfinite(array)):
        raise MeasureError("lock_band: measurements that are not finite")
    if np.unique(array[:, 1]).size != 1 or np.any(array[:, 2] != 8):
        raise MeasureError("lock_band: the rows must share one fine code with prop at rest")
    bands, periods = array[:, 0], array[:, 3]
    order = np.argsort(bands)
    bands, periods = bands[order], periods[order]
    if np.any(np.diff(bands) <= 0) or np.any(np.diff(periods) <= 0):
        raise DesignFailure("the DCO's period does not rise with the band code: "
                            + ", ".join(f"band {b:.0f} {p * 1e12:.2f} ps" for b, p in zip(bands, periods)))
    slope, offset = np.polyfit(bands, periods, 1)
    band = int(round((target - offset) / slope))
    return min(max(band, 0), 255)


# runs

def search_run(bench):
    """Period of the DCO with its loads at each search band, mid fine and prop at rest."""
    name = f"search_{bench.corner}"
    windows = [(length, settle, Codes(band, SEARCH_FINE, realign=1))
               for band, (length, settle) in zip(SEARCH_BANDS, SEARCH_WINDOWS)]
    try:
        rows, cpu = dco_periods(bench, name, windows, POWER_OPTIONS)
    except MeasureError as fault:
        raise MeasureError(f"{name}: no DCO period in a search window, so the DCO alone is stopped or the "
                           f"window too short: {fault}") from fault
    for band, fine, _, period in rows:
        say(f"# {name}: band {band} fine {fine} prop 8, DCO {1e-9 / period:.4f} GHz ({period * 1e12:.3f} ps)")
    length = sum(window[0] for window in windows)
    say(f"# {name}: {cpu:.1f} CPU s, DCO with its loads, {length * 1e9:.2f} ns after the start")
    return rows


def reference_edges():
    return [WINDOW_START + k * deck.REF_PERIOD for k in range(WINDOW_CYCLES + 1)]


def power_run(bench, codes):
    name = f"power_{bench.corner}"
    folder = bench.run_folder(name)
    edges = reference_edges()
    stop = edges[-1] + MARGIN
    schedule = [(0.0, Codes(codes.band, codes.fine, codes.units, ring_run=0, realign=1)), (START, codes)]
    values = deck.common_values(bench, name, stop, edges)
    save = saved_vectors()
    values.update({"TOP_SUBCKT": split_top(TOP.read_text()), "SENSES": sense_sources(), "TOP": top_instance(),
                   "LINES": deck.line_sources(schedule, bench.vdd), "SAVE": save, "OPTIONS": POWER_OPTIONS})
    vectors, _, cpu = deck.run_pinned(bench, folder, name, DECK, values, "xtop.")
    spice.check_reached(vectors, stop, name)
    return vectors, edges, cpu, stop


def main(argv=None):
    arguments = spice.bench_arguments("nookclock.power", argv)
    bench = None
    cpu_start = spice.child_cpu_seconds()

    try:
        run = spice.bench_setup(arguments)
        bench = Bench(run.corner, run.vdd, run.folder, run.header, run.netlist)
        say(f"# power bench at corner {bench.corner}, vdd {bench.vdd} V, in {bench.folder}")

        rows = search_run(bench)
        band = lock_band(rows, TARGET_PERIOD)
        codes = Codes(band, SEARCH_FINE, 8, ratio=deck.RATIO_N)
        say(f"# lock codes for {1e-9 / TARGET_PERIOD:.1f} GHz: band {codes.band} fine {codes.fine} prop "
            f"{codes.units}, ratio {codes.ratio}")

        vectors, edges, cpu, stop = power_run(bench, codes)
        begin, end = edges[0], edges[-1]
        half = bench.vdd / 2
        dco_edges = measure.crossings(vectors["time"], vectors["xtop.clk_fb"], half, "rise")
        dco = window_period(dco_edges, begin, end, "the DCO")
        tile = window_period(measure.crossings(vectors["time"], vectors["tile_clk"], half, "rise"), begin, end,
                             "the tile clock")
        dco_error = check_period(dco, TARGET_PERIOD, "the DCO")
        tile_error = check_period(tile, 2 * TARGET_PERIOD, "the tile clock")
        fb_high = fb_high_cycles(measure.crossings(vectors["time"], vectors["fb"], half, "both"),
                                 vectors["fb"][0] > half, dco_edges)
        if fb_high != FB_HIGH_CYCLES:
            raise DesignFailure(f"fb stayed high for {fb_high} DCO cycles, not {FB_HIGH_CYCLES}: "
                                f"the MMD does not divide by {deck.RATIO_N}")

        powers, total = block_powers(vectors, bench.vdd, begin, end)
        check_balance(powers, total)
        shares = budget_shares(powers)
        middle = (begin + end) / 2
        first, second = (average_power(vectors["time"], vectors["i(vsense_dco)"], bench.vdd, *span)
                         for span in ((begin, middle), (middle, end)))
        drift = (window_period(dco_edges, middle, end, "the DCO") / window_period(dco_edges, begin, middle, "the DCO")
                 - 1)
    except DesignFailure as failure:
        return spice.stopped(f"power bench: {failure}", cpu_start)
    except (SimulationError, MeasureError, OSError, KeyError, ValueError) as fault:
        return spice.stopped(f"power bench stopped: {fault}", cpu_start)

    corner = bench.corner
    say(f"# power_{corner}: every analog block on transistors, codes static, reference {1e-9 / deck.REF_PERIOD * 1e3:.0f} "
        f"MHz; averaged over {WINDOW_CYCLES} reference cycle from {begin * 1e9:.2f} to {end * 1e9:.2f} ns, "
        f"{(begin - START) * 1e9:.1f} ns after the ring started")
    say(f"# power_{corner}: {cpu:.1f} CPU s for {stop * 1e9:.2f} ns, {cpu / (stop * 1e9):.2f} CPU s per simulated ns")
    say(f"# power_{corner}: DCO {dco_error * 100:+.3f}% and tile clock {tile_error * 100:+.3f}% from the target; "
        f"DCO period {drift * 1e6:+.0f} ppm and DCO power {(second / first - 1) * 100:+.2f}% in the window's second "
        f"half against its first")
    say(f"# power_{corner}: fb high for {fb_high} DCO cycles, as the MMD gives at N = {deck.RATIO_N}; "
        f"the loop logic is not in the deck and its power is not counted here")
    for group, power, share in shares:
        say(f"# {group}: {power * 1e3:.3f} mW, {share * 100:.0f}% of its budget")
    say(f"# largest share of a budget: {shares[0][0]}")
    say(f"dco_ghz = {1e-9 / dco:.4f}")
    say(f"tile_clk_ghz = {1e-9 / tile:.4f}")
    for block in BLOCKS:
        say(f"{block}_mw = {powers[block] * 1e3:.4f}")
    say(f"total_mw = {total * 1e3:.4f}")
    spice.say_cpu(cpu_start)
    return 0


if __name__ == "__main__":
    sys.exit(main())
