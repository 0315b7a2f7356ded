"""Model bench at one corner: block fits on transistors, then the loop model with the logic under cocotb."""

import math
import os
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy import signal

from nookclock import bandswitch, deck, flip, jitter, measure, model, model_cocotb, spice, tracking
from nookclock.deck import DesignFailure
from nookclock.measure import MeasureError
from nookclock.model import ModelError, REF_PERIOD
from nookclock.model_cocotb import CTRL, GEAR_TRACK, RATIO, Case
from nookclock.spice import SimulationError, say

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"

RATIOS = tuple(range(16, 25))
REF_FREQUENCY_OUT = model.REF_FREQUENCY / 2
SETTLE_PHASE = 10e-12
SETTLE_INTEG = 2.0
FREQUENCY_TOLERANCE = 100e-6

# DCO fit: the fine law and the prop unit at one band near 5 GHz, then the band table at fine 256.
# The band ends at fine 0 (osc bench expectations) only size the windows.
EXPECTED_FAST = {"tt": (104e-12, 427e-12), "ss": (137e-12, 671e-12), "ff": (81e-12, 260e-12)}
FIT_BANDS = (0, 64, 128, 192, 255)
PROP_COUNTS = (15, 1, 15)

# MMD count: one divider a ratio code, clocked at 6 GHz, run to the second fb rise of N = 24
MMD_CLOCK = 6e9
MMD_RELEASE = 0.3e-9
MMD_EDGES = 16 + 24 + 3
# The held dividers meet a singular matrix in the first Newton try, so the operating point needs stepping.
# Gmin stepping found it at 25 and -40 C and failed at 125 C at ss and at ff, where source stepping found it
# in 1 to 4 CPU s; source stepping failed at -40 C only after 500 CPU s (hand runs points/mmd_try). So a run
# from MMD_HOT up tries source stepping first, the others gmin stepping, and a run that stops tries the other.
MMD_OPTIONS = ".option method=trap reltol=1e-3 chgtol=1e-16 rshunt=1e10 klu noopiter"
MMD_STEPPING = {"gmin stepping": "", "source stepping": " gminsteps=0"}
MMD_HOT = 75


def mmd_steppings(temp):
    order = ("source stepping", "gmin stepping") if temp >= MMD_HOT else ("gmin stepping", "source stepping")
    return [(method, MMD_STEPPING[method]) for method in order]

# runs of the model
COLD_CYCLES = 1000
# one seed a ratio hides the tail of the lock time, which comes from the noise
COLD_SEEDS = 4
STEP_HOLD = 400
TRACK_RATIO = 24
TRACK_SETTLE = 200
# Bandwidth: eight runs of a 1 ps rms white reference phase stimulus, whose pooled cross-spectrum
# repeats to about 10% (the figure of each half of the pool is printed). The seeds of these runs and
# of the long run are never used by the tuning runs of nookclock.tune.
BANDWIDTH_STIMULUS = 1e-12
BANDWIDTH_RUNS = 8
BANDWIDTH_CYCLES = 40_000
BANDWIDTH_SEED = 500
LONG_CYCLES = 250_000
LONG_SEED = 400
RJ_SPAN = 40e-6
RJ_LOW = 1e6
RJ_HIGH = 125e6
# tracking across re-banks: a cold start at REBANK_RATIO, then the DCO drifts far enough for two re-banks
REBANK_RATIO = 20
REBANK_FROM = 700
REBANK_RATE = 0.5e-6
REBANK_COUNT = 2
REBANK_HOLD = 2000
# Tracking across one local step of the fine DAC at the lock code, a tenth and four times the mean
# step, which bound the steps of a monotonic DAC under mismatch
DAC_STEP_RATIOS = (0.1, 4.0)
DAC_STEP_CYCLES = 20_000
DAC_STEP_SEED = 600


# measurements

def output_tie(out_edges, ratio, reference_zero, tail_from):
    """Timing error of each output edge against the N x 125 MHz grid that the reference sets.

    The error is taken modulo the output period, about its mean over the edges after
    tail_from, so a locked output reads near zero and one at a wrong frequency sweeps
    through the whole period.
    """
    edges = np.asarray(out_edges, dtype=float)
    if edges.ndim != 1 or edges.size < 4:
        raise MeasureError("output_tie: need four or more output edges")
    period = 2 * REF_PERIOD / ratio
    phase = np.mod(edges - reference_zero, period)
    tail = phase[edges >= tail_from]
    if tail.size < 2:
        raise MeasureError("output_tie: no output edges in the tail")
    centre = math.atan2(np.mean(np.sin(2 * np.pi * tail / period)), np.mean(np.cos(2 * np.pi * tail / period)))
    centre = centre / (2 * np.pi) * period
    error = np.mod(phase - centre + period / 2, period) - period / 2
    return edges, error


def settled_from(times, values, limit, begin=-math.inf):
    """Earliest time after begin from which every value stays within limit, or None when the last does not."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.size == 0:
        raise MeasureError("settled_from: times and values of equal, non-zero length")
    inside = times >= begin
    times, values = times[inside], values[inside]
    if times.size == 0:
        raise MeasureError("settled_from: no samples after the start")
    bad = np.nonzero(~(np.abs(values) <= limit))[0]
    if bad.size == 0:
        return float(times[0])
    if bad[-1] == times.size - 1:
        return None
    return float(times[bad[-1] + 1])


def mean_frequency(edges, begin, end):
    """Frequency of a rising-edge list over [begin, end] from its least-squares period."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= begin) & (edges <= end)]
    return 1.0 / measure.mean_period(inside)


def shortest_cycle(out_edges, begin, end):
    """Shortest output cycle that starts or ends inside [begin, end]."""
    edges = np.asarray(out_edges, dtype=float)
    cycles = np.diff(edges)
    inside = (edges[1:] >= begin) & (edges[:-1] <= end)
    if not np.any(inside):
        raise MeasureError("shortest_cycle: no output cycle in the window")
    return float(cycles[inside].min())


def rms_jitter(edges, low=RJ_LOW, high=RJ_HIGH, segment_time=2e-6):
    """rms timing jitter of an edge list integrated from low to high (s).

    The edges' timing error against their own straight-line fit is taken per edge, its
    power spectrum by Welch with linear detrend, and the spectrum integrated over the band.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 64:
        raise MeasureError("rms_jitter: need 64 or more edges")
    step = measure.mean_period(edges)
    if segment_time * low < 1.5:
        raise MeasureError("rms_jitter: segments too short for the lower band edge")
    index = np.arange(edges.size)
    error = edges - np.polyval(np.polyfit(index, edges, 1), index)
    segment = int(round(segment_time / step))
    if edges.size < 2 * segment:
        raise MeasureError("rms_jitter: fewer than two segments of edges")
    frequency, density = signal.welch(error, fs=1 / step, nperseg=segment, detrend="linear")
    band = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(band) < 4:
        raise MeasureError("rms_jitter: fewer than four spectral lines in the band")
    return math.sqrt(float(np.trapezoid(density[band], frequency[band])))


# fits

def dco_windows(corner):
    """DCO fit windows (length, settle, codes): the fine band first, then the band table."""
    if corner not in EXPECTED_FAST:
        raise SimulationError(f"no expected periods for corner {corner!r}")
    fast, slow = EXPECTED_FAST[corner]
    fine_band = int(round((200e-12 - fast) / (slow - fast) * 255))

    def length(band, periods):
        return periods * (fast + (slow - fast) * band / 255)

    windows = [(1.0e-9 + length(fine_band, 5), 1.0e-9, deck.Codes(fine_band, 256, realign=1)),
               (0.4e-9 + length(fine_band, 5), 0.4e-9, deck.Codes(fine_band, 0, realign=1)),
               (0.4e-9 + length(fine_band, 5), 0.4e-9, deck.Codes(fine_band, 511, realign=1))]
    for units in PROP_COUNTS:
        windows.append((0.8e-9 + length(fine_band, 5), 0.8e-9, deck.Codes(fine_band, 256, units, realign=1)))
    for band in FIT_BANDS:
        windows.append((0.3e-9 + length(band, 4), 0.3e-9, deck.Codes(band, 256, realign=1)))
    return windows


def fit_dco(setup):
    bench = deck.Bench(setup.corner, setup.vdd, setup.folder, setup.header, setup.netlist)
    name = f"dco_{setup.corner}"
    _, rows, _, times, _ = deck.run_fit(bench, name, dco_windows(setup.corner))
    for band, fine, units, period in rows:
        say(f"# {name}: band {band:3d} fine {fine:3d} prop {units:2d} period {period * 1e12:.4f} ps")
    law = model.fit_dco(rows, times=times)
    return law


def fit_band_kick(setup, law):
    """Band kick of the model from a transistor run of the DCO with its loads: the codes of the crossing
    step that turns the most band weight on, from the fitted law, changed with the ring running."""
    bench = deck.Bench(setup.corner, setup.vdd, setup.folder, setup.header, setup.netlist)
    # the switch run's ring stands at the DCO fit's first codes for its operating point, as that run's did
    kick, name, lines = bandswitch.fit_kick(bench, law, f"switch_{setup.corner}", dco_windows(setup.corner)[0][2])
    for line in lines:
        say(line)
    return kick, name


def mmd_copies():
    lines, saved = [], []
    for code in model.RATIO_CODES:
        for bit in (3, 2, 1, 0):
            level = "{vdd}" if code >> bit & 1 else "0"
            lines.append(f"Vr{code}_{bit} s{code}_{bit} 0 {level}")
            lines.append(f"Rr{code}_{bit} s{code}_{bit} r{code}_{bit} {{1k*rfac}}")
            lines.append(f"Cr{code}_{bit} r{code}_{bit} vss {{0.5f*cfac}}")
        lines.append(f"Xc{code} vdd vss run hold r{code}_3 r{code}_2 r{code}_1 r{code}_0 clk{code} fb{code} mmd_copy")
        saved += [f"clk{code}", f"fb{code}"]
    return "\n".join(lines), " ".join(saved)


def mmd_counts(vectors, vdd, release):
    """Per ratio code: DCO edges of the first whole count, edges from the release to the first
    fb rise, fb's delay after its DCO edge and the edges that fb stays high. A copy with no
    second fb rise in the run gives None for its count."""
    counts, restarts, delays, highs = {}, {}, [], {}
    for code in model.RATIO_CODES:
        clock = deck.crossings(vectors, f"clk{code}", vdd / 2, "rise")
        rises = deck.crossings(vectors, f"fb{code}", vdd / 2, "rise")
        falls = deck.crossings(vectors, f"fb{code}", vdd / 2, "fall")
        rises = rises[rises > release]
        falls = falls[falls > release]
        if rises.size == 0:
            raise DesignFailure(f"MMD at ratio code {code}: no fb rise after the release")
        restarts[code] = int(np.searchsorted(clock, rises[0]) - np.searchsorted(clock, release))
        delays.append(float(rises[0] - clock[clock < rises[0]][-1]))
        fall = falls[falls > rises[0]]
        highs[code] = int(np.searchsorted(clock, fall[0]) - np.searchsorted(clock, rises[0])) if fall.size else None
        counts[code] = int(measure.edges_between(clock, rises[:2])[0]) if rises.size >= 2 else None
    return counts, restarts, float(np.mean(delays)), highs


def fit_mmd(setup):
    folder = setup.folder / f"mmd_{setup.corner}"
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder)
    copies, saved = mmd_copies()
    stop = MMD_RELEASE + MMD_EDGES / MMD_CLOCK
    name = f"mmd_{setup.corner}"
    deck = folder / f"{name}.sp"
    cpu = spice.child_cpu_seconds()
    for attempt, (method, stepping) in enumerate(mmd_steppings(setup.temp)):
        deck.write_text(spice.fill((DECKS / "mmd.sp").read_text(), {
            "HEADER": setup.header, "NETLIST": setup.netlist, "ROOT": ROOT, "OPTIONS": MMD_OPTIONS + stepping,
            "CLOCK": f"{MMD_CLOCK:.6g}", "RELEASE": f"{MMD_RELEASE:.6g}", "COPIES": copies, "SAVE": saved,
            "STOP": f"{stop:.6g}", "MAX_STEP": "10p", "RAW": f"{name}.raw"}))
        try:
            spice.run_ngspice(deck, folder)
            break
        except SimulationError as fault:
            if attempt + 1 == len(MMD_STEPPING):
                raise
            say(f"# {name}: no run with {method} ({fault}), trying the next")
    vectors = spice.read_raw(folder / f"{name}.raw")
    spice.check_reached(vectors, stop, name)
    counts, restarts, delay, highs = mmd_counts(vectors, setup.vdd, MMD_RELEASE)
    say(f"# {name}: DCO edges a count by ratio code {counts}, first fb after {sorted(set(restarts.values()))} edges "
        f"from the release, fb {delay * 1e12:.2f} ps after its edge, high {highs} edges, "
        f"{spice.child_cpu_seconds() - cpu:.0f} CPU s")
    if len(set(restarts.values())) != 1:
        raise DesignFailure(f"{name}: the restart latency depends on the ratio code: {restarts}")
    return counts, restarts[0], delay, highs


def fit_detector(setup):
    """Flip point and metastable window of the transistor detector, nominal devices, through pd's search."""
    folder = setup.folder / f"pd_{setup.corner}"
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder)
    bench = flip.Bench(setup.corner, setup.vdd, folder, setup.header, setup.netlist)
    nominal = flip.Copy(0, None, flip.NOMINAL_RESOLUTION)
    nominal.plan = list(np.linspace(-flip.WIDE_SPAN, flip.WIDE_SPAN, flip.WIDE_CYCLES))
    bench.run_pass([nominal])
    while not nominal.done():
        low, high = nominal.bracket()
        if high - low <= flip.SEED_START:
            flip.plan_next(nominal, flip.SEED_CYCLES, flip.SEED_SPAN)
        else:
            flip.plan_next(nominal, flip.WIDE_CYCLES, flip.WIDE_SPAN)
        bench.run_pass([nominal])
    low, high = nominal.bracket()
    window, slowest, _ = flip.metastability(nominal)
    say(f"# pd_{setup.corner}: flip point {low * 1e12:+.3f} to {high * 1e12:+.3f} ps, metastable window "
        f"{window * 1e12:.3f} ps, slowest in-time decision {slowest * 1e12:.1f} ps")
    return (low + high) / 2, window


def fit_noise(setup):
    """DCO phase noise and detector timing noise from nookclock.jitter's estimate, run here at the
    bench's own point, with its record kept in the run folder."""
    folder = setup.folder / f"jitter_{setup.corner}"
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder)
    estimate = jitter.estimate(spice.Setup(setup.corner, setup.vdd, setup.temp, folder, setup.header, setup.netlist))
    (folder / f"phase_noise_{setup.corner}.json").write_text(estimate.to_json())
    for line in estimate.lines():
        if line.startswith("#"):
            say(line)
    say(f"# noise estimate: {estimate.cpu_s:.0f} CPU s")
    return estimate, f"nookclock.jitter run here ({', '.join(estimate.runs)}): {estimate.summary()}"


def fit_corner(setup, cpu=None):
    """Parameters of the model from the block runs at setup's corner (a spice.Setup). A dict given
    as cpu receives the CPU seconds of the noise estimate under "estimate"."""
    law = fit_dco(setup)
    kick, kick_run = fit_band_kick(setup, law)
    counts, restart, delay, highs = fit_mmd(setup)
    offset, window = fit_detector(setup)
    noise, source = fit_noise(setup)
    if cpu is not None:
        cpu["estimate"] = noise.cpu_s

    known = {code: count for code, count in counts.items() if count is not None}
    single = (0, 1, 2, 4, 8)
    if any(code not in known or highs[code] is None for code in single):
        raise DesignFailure(f"the MMD gave no whole count within {MMD_EDGES} DCO edges at a single-bit ratio code: "
                            f"{counts}")
    counts, highs = model.bit_weight_counts(known, {code: high for code, high in highs.items() if high is not None})
    inferred = [code for code in model.MMD_CODES if code not in known]
    say(f"# MMD counts of codes {', '.join(map(str, inferred))} from the bit weights of codes 1, 2, 4 and 8: "
        + ", ".join(f"{code}: {counts[code]}" for code in inferred))
    mmd = model.MmdFit(counts, restart, delay, highs)
    detector = model.DetectorFit(offset, window, noise.detector_sigma, noise.detector_basis)
    phase = model.NoiseFit(noise.frequency, noise.white, noise.flicker, noise.label)
    sources = {"dco": f"dco_{setup.corner}", "mmd": f"mmd_{setup.corner}", "detector": f"pd_{setup.corner}",
               "noise": source, "band_kick": kick_run}
    return model.Parameters(law, mmd, detector, phase, corner=setup.corner, sources=sources, band_kick=kick)


# runs of the model

def preset_codes(params, ratio):
    """Band and fine code at which the fitted law puts fb on the reference, with the MMD's measured
    count at this ratio: the answer of a band search that reads the fb cycle count. A period beyond
    the DCO's reach gives the codes at that end, where such a search would end."""
    period = REF_PERIOD / params.mmd.count(ratio - 16)
    if period < params.dco.period(0, 0):
        return 0, 0.0
    if period > params.dco.period(model.BAND_MAX, model.FINE_MAX):
        return model.BAND_MAX, float(model.FINE_MAX)
    return params.dco.band_for(period)


def cold_cases(params, seed, gear, seeds=COLD_SEEDS):
    """Cold starts from enable at every ratio, each ratio with its own seeds."""
    cases = []
    for ratio in RATIOS:
        writes = [(0, RATIO, ratio), gear_write(gear), (0, CTRL, 1)]
        for k in range(seeds):
            cases.append(Case(f"cold_{ratio}_{k}", COLD_CYCLES, writes=writes, seed=seed + ratio + 1000 * k))
    return cases


def step_cases(params, seed, gear):
    """One case a ratio pair: cold start at N, a step to N + 1, and back."""
    cases = []
    for ratio in RATIOS[:-1]:
        writes = [(0, RATIO, ratio), gear_write(gear), (0, CTRL, 1),
                  (COLD_CYCLES, RATIO, ratio + 1), (COLD_CYCLES + STEP_HOLD, RATIO, ratio)]
        cases.append(Case(f"step_{ratio}", COLD_CYCLES + 2 * STEP_HOLD, writes=writes, seed=seed + 100 + ratio))
    return cases


@dataclass
class Settle:
    ratio: int
    begin: float
    end: float
    settled: float
    frequency: float
    held_lock: bool


def lock_rise(trace, begin_cycle):
    """Time (as write_time gives it) of the first edge at or after begin_cycle on which lock
    reads high, or None when it never does."""
    high = np.flatnonzero(np.asarray(trace.lock)[begin_cycle:] > 0)
    if high.size == 0:
        return None
    at = begin_cycle + int(high[0])
    return float(trace.time[at] - trace.shift[at])


def write_time(trace, cycle):
    """Reference edge on which the logic takes a write set up ahead of cycle."""
    return float(trace.time[min(cycle + 1, trace.time.size - 1)] - trace.shift[min(cycle + 1, trace.time.size - 1)])


def settle_segment(trace, ratio, begin_cycle, end_cycle, need_lock):
    """When the output settled on N x 125 MHz inside the cycles [begin_cycle, end_cycle).

    Settled means from then on the output's timing error stays within 10 ps, the integrator
    within 2 LSB of its mean over the last quarter, and, with need_lock, lock is asserted.
    """
    times = trace.time - trace.shift
    begin, end = times[begin_cycle], times[end_cycle - 1]
    tail_from = begin + 0.75 * (end - begin)
    edges = trace.out_edges[(trace.out_edges >= begin) & (trace.out_edges <= end)]
    if np.count_nonzero(edges >= tail_from) < 3:
        # the ring stood still over the tail (a stop for cal_fail)
        return Settle(ratio, begin, end, None, math.nan, False)
    frequency = mean_frequency(edges, tail_from, end)
    edges, error = output_tie(edges, ratio, times[0], tail_from)
    ends = [settled_from(edges, error, SETTLE_PHASE, begin)]
    span = slice(begin_cycle, end_cycle)
    integ = trace.integ[span]
    tail = integ[int(0.75 * integ.size):]
    ends.append(settled_from(times[span], integ - np.mean(tail), SETTLE_INTEG, begin))
    if need_lock:
        ends.append(settled_from(times[span], 1.0 - trace.lock[span], 0.5, begin))
    frequency_ok = abs(frequency / (ratio * REF_FREQUENCY_OUT) - 1) <= FREQUENCY_TOLERANCE
    settled = None if any(value is None for value in ends) or not frequency_ok else max(ends)
    held = bool(np.all(trace.lock[max(end_cycle - 64, begin_cycle):end_cycle] > 0))
    return Settle(ratio, begin, end, settled, frequency, held)



def enable_cycle(case):
    """Cycle whose falling edge carries the enable write: writes of one cycle go out one a cycle."""
    taken = set()
    found = None
    for cycle, address, _ in case.writes:
        at = cycle
        while at in taken:
            at += 1
        taken.add(at)
        if address == CTRL:
            found = at
    if found is None:
        raise ModelError(f"case {case.name} has no enable write")
    return found


def gear_write(gear):
    kick, shift = gear
    return (0, GEAR_TRACK, shift << 8 | kick)


def tracking_case(params, name, cycles, seed, ref_jitter=0.0, ratio=TRACK_RATIO):
    """A preset start in the tracking gear at its reset setting, fb placed on the detector's flip point."""
    band, fine = preset_codes(params, ratio)
    whole = int(math.floor(fine))
    return Case(name, cycles, writes=[(0, RATIO, ratio)], seed=seed, ref_jitter=ref_jitter,
                preset=(band, whole, fine - whole, 2), phase=params.detector.offset)


def longest_run(flags):
    """Start and end (exclusive) of the longest run of true values."""
    flags = np.asarray(flags, dtype=bool)
    padded = np.concatenate(([False], flags, [False])).astype(int)
    starts = np.nonzero(np.diff(padded) == 1)[0]
    ends = np.nonzero(np.diff(padded) == -1)[0]
    if starts.size == 0:
        raise MeasureError("longest_run: no true value")
    best = int(np.argmax(ends - starts))
    return int(starts[best]), int(ends[best])


def bandwidth_pool(params, seed, folder, ratio=TRACK_RATIO):
    """The jitter transfer's loop fit over the pool of bandwidth runs, and over each half of it."""
    cases = [tracking_case(params, f"bandwidth_{index}", BANDWIDTH_CYCLES, seed + BANDWIDTH_SEED + index,
                           BANDWIDTH_STIMULUS, ratio) for index in range(1, BANDWIDTH_RUNS + 1)]
    # the lock detector's tests are held open here, since false alarms have a run of their own
    opened = tracking.open_thresholds(tracking.lock_thresholds()["LOCK_WINDOW"])
    traces = model_cocotb.run(params, cases, folder, logic=opened)
    runs, restarts = [], 0
    for trace in traces:
        release = int(np.argmax(trace.running > 0))
        restarts += int(np.count_nonzero(np.diff(trace.running[release:]) > 0))
        begin = release + 1 + TRACK_SETTLE
        runs.append((trace.shift[begin:], trace.phase_error[begin:] + trace.shift[begin:]))
    if restarts:
        raise MeasureError(f"the tracking gear slipped and restarted the ring {restarts} times in the bandwidth runs")
    half = len(runs) // 2
    whole = tracking.bandwidth(runs, REF_PERIOD)
    halves = [tracking.bandwidth(runs[:half], REF_PERIOD), tracking.bandwidth(runs[half:], REF_PERIOD)]
    crossing = tracking.first_crossing(tracking.jitter_transfer(runs, REF_PERIOD))
    return whole, halves, crossing, [case.seed for case in cases]


def bandwidth_lines(whole, halves, crossing, seeds):
    return [f"# track_bw_mhz: jitter transfer from a white reference phase stimulus of "
            f"{BANDWIDTH_STIMULUS * 1e12:.1f} ps rms to fb's phase, cross-spectrum pooled over {BANDWIDTH_RUNS} runs "
            f"of {BANDWIDTH_CYCLES} cycles (seeds {seeds[0]} to {seeds[-1]}), tracking gear at its reset setting and "
            f"lock detector held open, N = {TRACK_RATIO}, device noise on; the -3 dB point of the linearised loop fitted to the transfer up "
            f"to {tracking.FIT_TOP * 1e-6:.0f} MHz (gain {whole.gain:.4f} a cycle, integral ratio {whole.ratio:.4f}, "
            f"reduced chi-square {whole.misfit:.2f} on {whole.points} points)",
            f"# track_bw_mhz spread: {halves[0].bandwidth * 1e-6:.3f} MHz from the first half of the pool, "
            f"{halves[1].bandwidth * 1e-6:.3f} MHz from the second; the raw transfer first falls through -3 dB "
            + ("nowhere" if crossing is None else f"at {crossing * 1e-6:.3f} MHz"),
            f"track_bw_mhz = {whole.bandwidth * 1e-6:.3f}"]


def window_lines(trace, begin, thresholds):
    """The largest window statistics of a tracking run against the lock detector's thresholds."""
    found = tracking.window_statistics(trace.early[begin:], trace.integ[begin:], trace.band[begin:],
                                       thresholds["LOCK_WINDOW"])
    failed = int(np.count_nonzero(found.lock > thresholds["LOCK_DSUM"]))
    return [f"# largest {thresholds['LOCK_WINDOW']}-cycle decision sum {found.lock.max()} against LOCK_DSUM "
            f"{thresholds['LOCK_DSUM']} ({failed} of {found.lock.size} lock windows over it), largest 256-cycle "
            f"decision sum {found.loss.max()} against DSUM_LIMIT {thresholds['DSUM_LIMIT']}, largest slew "
            f"{found.slew.max()} LSB against SLEW_LIMIT {thresholds['SLEW_LIMIT']}"]


@dataclass
class Step:
    old: int
    new: int
    began_locked: bool
    relock: float
    shortest: float
    predicted: float
    settled_code: float
    gears: str
    restarts: int
    frequency: float

    @property
    def error(self):
        """Prediction error in fine LSB: the code the step settled at less the code it set."""
        if self.predicted is None or self.settled_code is None:
            return None
        return self.settled_code - self.predicted


def gear_path(gear_index, gear_class):
    """Gears in the order the filter ran them, as 'g2>g1>g2>track'."""
    index = np.asarray(gear_index, dtype=int)
    classes = np.asarray(gear_class, dtype=int)
    if index.size == 0 or index.shape != classes.shape:
        raise MeasureError("gear_path: gear indices and classes of equal, non-zero length")
    names = ["track" if kind == 2 else f"g{gear}" for gear, kind in zip(index, classes)]
    path = [names[0]]
    for name in names[1:]:
        if name != path[-1]:
            path.append(name)
    return ">".join(path)


def jump_cycle(trace, write, end):
    """Cycle on which a step's band jump and new fine code land: the edge after the MMD took the new ratio."""
    ratio = np.asarray(trace.ratio[write:end])
    moved = np.nonzero(ratio != ratio[0])[0]
    if moved.size == 0 or write + moved[0] + 1 >= end:
        return None
    return write + int(moved[0]) + 1


def step_result(params, trace, write, end, old, new, began_locked):
    """Relock, shortest cycle, prediction error and gear path of the step written for cycle write."""
    result = settle_segment(trace, new, write, end, False)
    start = write_time(trace, write)
    relock = None if result.settled is None else result.settled - start
    period = min(2 * REF_PERIOD / old, 2 * REF_PERIOD / new)
    try:
        shortest = shortest_cycle(trace.out_edges, start, result.end if relock is None else result.settled)
        shortest = shortest / period * 100
    except MeasureError:
        shortest = math.nan

    jump = jump_cycle(trace, write, end)
    predicted = settled_code = None
    gears = "none"
    if jump is not None:
        predicted = float(trace.integ[jump])
        tail = slice(jump + int(0.75 * (end - jump)), end)
        bands = trace.band[tail]
        if np.all(bands == bands[0]):
            # the settled codes taken back to the jump's band through the DCO law, in case a re-bank moved it
            settled = params.dco.period(int(bands[0]), float(np.mean(trace.integ[tail])))
            settled_code = params.dco.fine_for(settled, int(trace.band[jump]))
        times = trace.time - trace.shift
        last = end if relock is None else max(jump + 1, int(np.searchsorted(times, result.settled)))
        gears = gear_path(trace.gear_index[jump:last], trace.gear[jump:last])
    restarts = int(np.count_nonzero(np.diff(trace.running[write:end]) > 0))
    return Step(old, new, began_locked, relock, shortest, predicted, settled_code, gears, restarts, result.frequency)


def step_lines(params, cases, traces):
    """Figure lines of the ratio steps of step_cases: every step's relock, prediction error and gear
    path, then relock_us and min_cycle_pct over all of them."""
    lines, steps = [], []
    for case, trace in zip(cases, traces):
        ratio = int(case.name.split("_")[1])
        for first, old, new in ((COLD_CYCLES, ratio, ratio + 1), (COLD_CYCLES + STEP_HOLD, ratio + 1, ratio)):
            before = settle_segment(trace, old, enable_cycle(case), first, True)
            locked = before.settled is not None and bool(trace.lock[first] > 0)
            step = step_result(params, trace, first, min(first + STEP_HOLD, trace.time.size), old, new, locked)
            steps.append(step)
            state = "not settled" if step.relock is None else f"relocked after {step.relock * 1e6:.3f} us"
            error = ("prediction error unknown" if step.error is None else
                     f"prediction error {step.error:+.1f} LSB (fine {step.predicted:.1f} set, "
                     f"{step.settled_code:.1f} settled)")
            lines.append(f"# step {old} -> {new}: {state}, {error}, gears {step.gears}, "
                         f"{step.restarts} ring restarts, shortest output cycle {step.shortest:.2f}% of the shorter "
                         f"period, output {step.frequency * 1e-9:.5f} GHz"
                         + ("" if locked else ", not locked before the step"))
    unlocked = [step for step in steps if not step.began_locked]
    for step in unlocked:
        if step.old == step.new - 1:
            lines.append(f"# the cold start at N = {step.old} was not in lock by cycle {COLD_CYCLES}, so its step "
                         f"to {step.new} and back began out of lock")
    slowest = worst(steps, key=lambda item: item.relock)
    lines.append(f"# relock_us: worst of the {len(steps)} adjacent steps, here {slowest.old} -> {slowest.new}"
                 + ("; not settled within its segment, so the figure is the segment's length"
                    if slowest.relock is None else ""))
    lines.append(f"relock_us = {(STEP_HOLD * REF_PERIOD if slowest.relock is None else slowest.relock) * 1e6:.4f}")
    counted = [step for step in steps if step.began_locked]
    if any(math.isnan(step.shortest) for step in counted):
        lines.append("# min_cycle_pct: the ring stood still through a step that began in lock, so the figure is not "
                     "printed")
    elif unlocked:
        lines.append(f"# min_cycle_pct: only {len(counted)} of the {len(steps)} steps began in lock, so the worst "
                     f"step is unknown and the figure is not printed")
    else:
        shortest = min(counted, key=lambda item: item.shortest)
        lines.append(f"# min_cycle_pct: worst of the {len(counted)} steps, here {shortest.old} -> {shortest.new}")
        lines.append(f"min_cycle_pct = {shortest.shortest:.3f}")
    return lines


def worst(values, key):
    """The entry with the largest key; None keys (never settled) count as the largest."""
    return max(values, key=lambda item: math.inf if key(item) is None else key(item))


def run_model(setup, params, seed=1, long_cycles=LONG_CYCLES):
    """The runs of the model with the logic, and the bench's figure lines."""
    lines = []
    folder = setup.folder / f"runs_{setup.corner}"

    # every run keeps the tracking gear's reset setting, written again as it is
    gear = tracking.reset_gear()
    thresholds = tracking.lock_thresholds()
    lines.append(f"# GEAR_TRACK at its reset setting in every run: kick {gear[0]} prop units, integral shift "
                 f"{gear[1]}; lock window {thresholds['LOCK_WINDOW']} cycles, LOCK_DSUM {thresholds['LOCK_DSUM']}, "
                 f"DSUM_LIMIT {thresholds['DSUM_LIMIT']}, SLEW_LIMIT {thresholds['SLEW_LIMIT']}")

    # cold start
    cases = cold_cases(params, seed, gear)
    traces = model_cocotb.run(params, cases, folder / "cold")
    cold, wrong_ratios, starts = [], [], {}
    for case, trace in zip(cases, traces):
        ratio = int(case.name.split("_")[1])
        enable = enable_cycle(case)
        result = settle_segment(trace, ratio, enable, trace.time.size, True)
        start = write_time(trace, enable)
        span = None if result.settled is None else result.settled - start
        rise = lock_rise(trace, enable)
        cold.append((ratio, span, result))
        wrong = span is None and not abs(result.frequency / (ratio * REF_FREQUENCY_OUT) - 1) <= 0.01
        if wrong and ratio not in wrong_ratios:
            wrong_ratios.append(ratio)
        state = ("ended more than 1% off N x 250 MHz" if wrong else "not locked on N x 250 MHz" if span is None
                 else f"locked after {span * 1e6:.3f} us")
        flag = "never" if rise is None else f"{(rise - start) * 1e6:.3f} us"
        starts.setdefault(ratio, []).append(f"{state} (lock flag {flag}, output {result.frequency * 1e-9:.5f} GHz)")
    for ratio, states in starts.items():
        lines.append(f"# cold_{ratio}, {len(states)} seeds, against {ratio * REF_FREQUENCY_OUT * 1e-9:.5f} GHz: "
                     + "; ".join(states))
    ratio, span, result = worst(cold, key=lambda item: item[1])
    length = (COLD_CYCLES - enable_cycle(cases[0])) * REF_PERIOD
    figure = length if span is None else span
    lines.append(f"# cold_lock_us: band search and lock from enable, worst over ratios 16 to 24 and "
                 f"{COLD_SEEDS} seeds a ratio, here N = {ratio}"
                 + ("; not locked within the run, so the figure is the run's length" if span is None else ""))
    lines.append(f"cold_lock_us = {figure * 1e6:.4f}")

    if wrong_ratios:
        lines.append(f"# a cold start ended more than 1% off N x 250 MHz at N = {', '.join(map(str, wrong_ratios))}, "
                     f"so the bench stops here and prints no other figure of the model")
        return lines

    # ratio steps
    cases = step_cases(params, seed, gear)
    traces = model_cocotb.run(params, cases, folder / "steps")
    lines += step_lines(params, cases, traces)

    # tracking across re-banks
    lines += rebank_lines(params, seed, gear, folder / "rebank")
    lines += dac_step_lines(params, seed, folder / "dac_step")

    # bandwidth from the jitter transfer
    cpu = spice.child_cpu_seconds()
    try:
        whole, halves, crossing, seeds = bandwidth_pool(params, seed, folder / "bandwidth")
    except MeasureError as fault:
        whole = None
        lines.append(f"# track_bw_mhz is not printed: {fault}")
    if whole is not None:
        lines += bandwidth_lines(whole, halves, crossing, seeds)
    lines.append(f"# CPU seconds of the bandwidth runs: {spice.child_cpu_seconds() - cpu:.0f}")

    # false alarms over an independent 1 ms
    cpu = spice.child_cpu_seconds()
    long = model_cocotb.run(params, [tracking_case(params, "long", long_cycles, seed + LONG_SEED)], folder / "long")[0]
    lines.append(f"# CPU seconds of the long run: {spice.child_cpu_seconds() - cpu:.0f}")
    locked = np.nonzero(long.lock > 0)[0]
    if locked.size == 0:
        lines.append("# the long tracking run never asserted lock, so false alarms and rj_rms_ps are not printed")
        return lines
    armed = locked[0]
    alarms = int(np.count_nonzero(long.loss_event[armed:] > 0))
    span = (long.time.size - armed) * REF_PERIOD
    lines.append(f"# false alarms: loss-of-lock events after lock in {span * 1e3:.3f} ms of tracking at "
                 f"N = {TRACK_RATIO}, seed {seed + LONG_SEED}, device noise on")
    if alarms == 0:
        try:
            lines += window_lines(long, armed + 1, thresholds)
        except MeasureError as fault:
            lines.append(f"# window maxima of the long run not printed: {fault}")
    lines.append(f"false_alarms = {alarms}")
    lines.append(f"false_alarms_per_ms = {alarms / (span * 1e3):.3f}")

    running = long.running > 0
    begin, end = longest_run(running[armed:] & np.isfinite(long.phase_error[armed:]))
    begin += armed + TRACK_SETTLE
    end += armed
    stretch = (end - begin) * REF_PERIOD
    if stretch < RJ_SPAN:
        lines.append(f"# rj_rms_ps: the long run held lock without a restart for {stretch * 1e6:.1f} us at most, "
                     f"under the {RJ_SPAN * 1e6:.0f} us the figure needs, so it is not printed")
        return lines
    start = long.time[begin]
    edges = long.out_edges[(long.out_edges >= start) & (long.out_edges <= start + RJ_SPAN)]
    value = rms_jitter(edges)
    lines.append(f"# rj_rms_ps: an estimate, from output edges over {RJ_SPAN * 1e6:.0f} us of the long run in lock, "
                 f"1 to 125 MHz, {params.noise.basis}; DCO noise from {params.sources.get('noise', 'design values')}")
    lines.append(f"rj_rms_ps = {value * 1e12:.4f}")
    return lines


def rebank_drift(params, band, fine, count=REBANK_COUNT, margin=8):
    """Drift of the DCO's frequency (share) that takes the loop from codes (band, fine) through count
    re-banks, toward the nearer edge of the fine window. A faster DCO needs a larger fine code, and
    the count-th re-bank comes where the fine code crosses its window edge count - 1 bands on."""
    fine = int(round(fine))
    if not (0 < band < model.BAND_MAX and 0 < fine < model.FINE_MAX):
        raise MeasureError(f"rebank_drift: codes band {band}, fine {fine} sit on a rail")
    dco = params.dco
    up = fine >= (model.FINE_MAX + 1) // 2
    last = band + (count - 1 if up else 1 - count)
    if not 0 <= last < model.BAND_MAX:
        raise MeasureError(f"rebank_drift: {count} re-banks from band {band} leave the bank")
    lsb = dco.period(last, 256 + 1) / dco.period(last, 256) - 1
    step = (dco.band_period(last + 1) / dco.band_period(last) - 1) / lsb
    edge = model.FINE_MAX - 1.3 * step + margin if up else 1.3 * step - margin
    edge = min(max(edge, 0.0), float(model.FINE_MAX))
    return dco.period(last, edge) / dco.period(band, fine) - 1


def rebank_lines(params, seed, gear, folder):
    """Tracking across re-banks: the cold start of the first N = REBANK_RATIO case, run again with the
    DCO drifting from REBANK_FROM on far enough for REBANK_COUNT re-banks, then held."""
    writes = [(0, RATIO, REBANK_RATIO), gear_write(gear), (0, CTRL, 1)]
    start = Case("rebank_start", REBANK_FROM + 1, writes=writes, seed=seed + REBANK_RATIO)
    first = model_cocotb.run(params, [start], folder / "start")[0]
    if not first.lock[REBANK_FROM] > 0:
        return [f"# re-bank run: the cold start at N = {REBANK_RATIO} was not in lock at cycle {REBANK_FROM}, "
                "so the run across re-banks was not made"]
    share = rebank_drift(params, int(first.band[REBANK_FROM]), first.fine[REBANK_FROM])
    cycles = int(math.ceil(abs(share) / REBANK_RATE))
    rate = math.copysign(REBANK_RATE, share)
    case = Case("rebank", REBANK_FROM + cycles + REBANK_HOLD, writes=writes, seed=seed + REBANK_RATIO,
                drift=rate, drift_from=REBANK_FROM)
    trace = model_cocotb.run(params, [case], folder / "drift")[0]
    span = slice(REBANK_FROM, trace.time.size)
    rebanks = int(np.count_nonzero(np.diff(trace.band[span]) != 0))
    losses = int(np.count_nonzero(trace.loss_event[span] > 0))
    restarts = int(np.count_nonzero(np.diff(trace.running[span]) < 0))
    unlocked = int(np.count_nonzero(trace.lock[span] == 0))
    phase = np.abs(trace.phase_error[span])
    if rebanks < REBANK_COUNT:
        return [f"# re-bank run at N = {REBANK_RATIO}: a drift of {share * 100:+.2f}% made {rebanks} re-banks, fewer "
                f"than the {REBANK_COUNT} the run must cross, so rebank_losses is not printed",
                f"rebank_count = {rebanks}"]
    return [f"# re-bank run at N = {REBANK_RATIO}: DCO drift {rate * 1e6:+.2f} ppm a cycle for {cycles} cycles "
            f"({share * 100:+.2f}% in all) from cycle {REBANK_FROM}, then held {REBANK_HOLD} cycles: "
            f"{rebanks} re-banks, {losses} losses of lock, {restarts} ring restarts, {unlocked} cycles without "
            f"lock, largest phase error {np.nanmax(phase) * 1e12:.1f} ps",
            f"rebank_count = {rebanks}",
            f"rebank_losses = {losses + restarts + unlocked}"]


def dac_step_lines(params, seed, folder, ratios=DAC_STEP_RATIOS, cycles=DAC_STEP_CYCLES):
    """Tracking from a preset start with one fine DAC step of each ratio placed where the
    integrator dithers, so the sigma-delta crosses it every few cycles for the whole run."""
    band, fine = preset_codes(params, TRACK_RATIO)
    code = int(math.floor(fine)) + 1
    lines, failures = [], 0
    for index, ratio in enumerate(ratios):
        stepped = replace(params, dco=replace(params.dco, fine_steps=((code, ratio),)))
        case = tracking_case(stepped, f"dac_step_{index}", cycles, seed + DAC_STEP_SEED + index)
        trace = model_cocotb.run(stepped, [case], folder / f"step_{index}")[0]
        locked = np.flatnonzero(trace.lock > 0)
        if locked.size == 0:
            lines.append(f"# DAC step of {ratio:g} LSB at fine {code}, N = {TRACK_RATIO}: lock never asserted "
                         f"in {cycles} cycles")
            failures += cycles
            continue
        span = slice(int(locked[0]), trace.time.size)
        losses = int(np.count_nonzero(trace.loss_event[span] > 0))
        restarts = int(np.count_nonzero(np.diff(trace.running[span]) < 0))
        unlocked = int(np.count_nonzero(trace.lock[span] == 0))
        crossings = int(np.count_nonzero(np.diff((trace.fine[span] >= code).astype(int)) != 0))
        phase = np.abs(trace.phase_error[span])
        lines.append(f"# DAC step of {ratio:g} LSB at fine {code}, N = {TRACK_RATIO}, {cycles} cycles from a preset "
                     f"start in tracking: lock from cycle {int(locked[0])}, the fine code crossed the step "
                     f"{crossings} times, {losses} losses of lock, {restarts} ring restarts, {unlocked} cycles without "
                     f"lock, largest phase error {np.nanmax(phase) * 1e12:.1f} ps")
        failures += losses + restarts + unlocked + (crossings == 0)
    lines.append(f"dac_step_losses = {failures}")
    return lines


# bench

def main(argv=None):
    import argparse
    extra = argparse.ArgumentParser(add_help=False)
    extra.add_argument("--params", help="hand run: model parameters saved by an earlier run, instead of the fits")
    known, rest = extra.parse_known_args(sys.argv[1:] if argv is None else argv)
    arguments = spice.bench_arguments("nookclock.modelbench", rest)
    cpu = spice.child_cpu_seconds()
    parts = {"estimate": 0.0}
    try:
        setup = spice.bench_setup(arguments)
        say(f"# model bench at corner {setup.corner}, vdd {setup.vdd} V, in {setup.folder}")
        if known.params:
            if os.environ.get("SIGNOFF_DIR"):
                raise SimulationError("a signoff run fits its own parameters; --params is for hand runs")
            params = model.Parameters.load(known.params)
            if params.corner != setup.corner:
                raise SimulationError(f"{known.params} holds corner {params.corner}, not {setup.corner}")
            say(f"# model parameters from {known.params}, not fitted in this run")
        else:
            params = fit_corner(setup, parts)
        params.save(setup.folder / f"model_{setup.corner}.json")
        say(f"# model parameters in {setup.folder / f'model_{setup.corner}.json'}")
        fits_cpu = spice.child_cpu_seconds() - cpu
        figures = run_model(setup, params)
    except DesignFailure as failure:
        say(f"# model bench: {failure}")
        return spice.stopped("model bench: the blocks cannot serve the loop", cpu)
    except (SimulationError, MeasureError, ModelError, jitter.JitterError, OSError, RuntimeError) as fault:
        return spice.stopped(f"model bench stopped: {fault}", cpu)
    for line in figures:
        say(line)
    say(f"# CPU seconds: block fits {fits_cpu - parts['estimate']:.0f}, noise estimate {parts['estimate']:.0f}, "
        f"model runs {spice.child_cpu_seconds() - cpu - fits_cpu:.0f}")
    spice.say_cpu(cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())
