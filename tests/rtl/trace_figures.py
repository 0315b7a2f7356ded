"""Figures taken from the traces of the loop benches."""

import numpy as np

LOSS_WINDOW = 256


def window_margins(early, integ, window: int = LOSS_WINDOW) -> tuple[int, int]:
    """Largest running decision sum and integrator slew (integer LSB) within
    windows of the given length, the last one cut short at the end of the trace."""
    early = np.asarray(early)
    integ = np.asarray(integ, dtype=float)
    if early.size == 0 or early.shape != integ.shape:
        raise ValueError("decisions and integrator trace must be non-empty and of equal length")
    if not np.isin(early, (0, 1)).all() or not np.isfinite(integ).all():
        raise ValueError("decisions must be 0 or 1 and the integrator finite")
    decisions = 2 * early.astype(int) - 1
    codes = np.floor(integ).astype(int)
    worst_sum = worst_slew = 0
    for start in range(0, early.size, window):
        part = slice(start, start + window)
        worst_sum = max(worst_sum, int(np.max(np.abs(np.cumsum(decisions[part])))))
        worst_slew = max(worst_slew, int(np.max(np.abs(codes[part] - codes[start]))))
    return worst_sum, worst_slew


def gear_sequence(gears) -> list[tuple[int, int]]:
    """(cycle, gear) at the start and at every gear change."""
    gears = np.asarray(gears)
    if gears.size == 0:
        raise ValueError("empty gear trace")
    changes = np.flatnonzero(np.diff(gears)) + 1
    return [(0, int(gears[0]))] + [(int(k), int(gears[k])) for k in changes]


def first_cycle(flags) -> int | None:
    hits = np.flatnonzero(np.asarray(flags))
    return int(hits[0]) if hits.size else None


def block_sums(early, window: int) -> int:
    """Largest |decision sum| over consecutive whole windows of the given length."""
    early = np.asarray(early)
    if early.size < window or window < 1:
        raise ValueError("the trace is shorter than one window")
    if not np.isin(early, (0, 1)).all():
        raise ValueError("decisions must be 0 or 1")
    whole = early[:early.size - early.size % window].reshape(-1, window)
    return int(np.max(np.abs(np.sum(2 * whole - 1, axis=1))))


def longest_run(early) -> int:
    """Longest run of equal decisions."""
    early = np.asarray(early)
    if early.size == 0 or not np.isin(early, (0, 1)).all():
        raise ValueError("decisions must be a non-empty trace of 0 or 1")
    turns = np.flatnonzero(np.diff(early)) + 1
    edges = np.concatenate(([0], turns, [early.size]))
    return int(np.max(np.diff(edges)))


def gear_kicks(early, fine, prop, integ, gear_index, gear_class, tracking_class: int = 2) -> list[tuple[int, int]]:
    """(gear index, kick in eighths of a fine LSB) for each run of one gear.

    The code held over cycle k carries the kick of decision k - 1 about the
    integrator after edge k, fine = floor(integ) + carry +- kick LSB with a
    sigma-delta carry of 0 or 1, and prop = 8 +- the rest in prop units. Cycles
    on a rail of the fine code tell nothing and are left out.
    """
    early, fine, prop = (np.asarray(x, dtype=int) for x in (early, fine, prop))
    integ, gear_index, gear_class = np.asarray(integ, dtype=float), np.asarray(gear_index), np.asarray(gear_class)
    if not (early.size == fine.size == prop.size == integ.size == gear_index.size == gear_class.size) or early.size < 2:
        raise ValueError("traces must be of one length, at least two cycles")
    if not np.isfinite(integ).all():
        raise ValueError("integrator trace must be finite")
    runs = []
    start = 1
    for k in range(2, early.size + 1):
        if k < early.size and gear_index[k] == gear_index[start] and gear_class[k] == gear_class[start]:
            continue
        cycles = np.arange(start + 1, k)  # the first cycle of a run may carry the old gear's kick
        cycles = cycles[(fine[cycles] > 0) & (fine[cycles] < 511)]
        if cycles.size:
            prop_units = int(np.max(np.abs(prop[cycles] - 8)))
            if gear_class[start] == tracking_class:
                units = prop_units
            else:
                offset = fine[cycles] - np.floor(integ[cycles]).astype(int)
                decided = early[cycles - 1] == 1
                estimates = []
                if decided.any():
                    estimates.append(int(np.min(offset[decided])))
                if (~decided).any():
                    estimates.append(int(np.max(-offset[~decided])))
                units = 8 * min(estimates) + prop_units
            runs.append((int(gear_index[start]), units))
        start = k
    return runs


def slipped_step_downs(gear_index, slip, window: int = 16) -> list[int]:
    """Cycles at which the gear index rose with a slip in the window before."""
    gear_index, slip = np.asarray(gear_index), np.asarray(slip)
    if gear_index.shape != slip.shape or gear_index.size == 0:
        raise ValueError("gear and slip traces must be non-empty and of equal length")
    rises = np.flatnonzero(np.diff(gear_index) > 0) + 1
    return [int(k) for k in rises if slip[max(0, k - window):k].any()]


def settled_from(phase, integ, start: int, end: int, phase_limit: float = 10.0,
                 integ_limit: float = 2.0, tail: int = 64) -> int | None:
    """Cycles from start until the phase stays within phase_limit ps and the
    integrator within integ_limit LSB of its mean over the last tail cycles
    before end, up to end. A cycle with no fb edge near its reference edge
    (nan phase) counts as outside."""
    phase = np.asarray(phase, dtype=float)
    integ = np.asarray(integ, dtype=float)
    if phase.shape != integ.shape or not 0 <= start < end <= phase.size or end - start <= tail:
        raise ValueError("traces of one length with start < end inside them and more than tail cycles between")
    final = float(np.mean(integ[end - tail:end]))
    inside = (np.abs(phase[start:end]) <= phase_limit) & (np.abs(integ[start:end] - final) <= integ_limit)
    outside = np.flatnonzero(~inside)
    if outside.size == 0:
        return 0
    last = int(outside[-1]) + 1
    return None if last >= end - start else last


def tracking_bandwidth_hz(noise, phase, ref_hz: float = 250e6, segment: int = 256) -> float:
    """-3 dB frequency of the loop's response to the detector's timing noise.

    The detector decides on phase + noise, so in tracking the loop drives the
    phase towards minus the low-passed noise: H = -S(noise, phase) / S(noise,
    noise) is the closed-loop transfer, 1 at low frequency. Returns the
    frequency, interpolated between bins, where |H| first falls below 1/sqrt(2).
    The two lowest bins above zero must hold H near +1, or the loop is not
    following the noise.
    """
    from scipy import signal

    noise = np.asarray(noise, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if noise.shape != phase.shape or noise.size < 8 * segment:
        raise ValueError("noise and phase must be of one length, at least eight segments")
    if not (np.isfinite(noise).all() and np.isfinite(phase).all()) or np.std(noise) == 0:
        raise ValueError("noise and phase must be finite and the noise must not be zero")
    freq, cross = signal.csd(noise, phase - np.mean(phase), fs=ref_hz, nperseg=segment)
    _, power = signal.welch(noise, fs=ref_hz, nperseg=segment)
    transfer = -cross / power
    gain = np.abs(transfer)
    low = float(np.mean(transfer[1:3].real))
    if not 0.5 < low < 2.0:
        raise ValueError(f"low-frequency gain {low:.2f} is not near 1, so the loop is not tracking the noise")
    level = 1 / np.sqrt(2)
    below = np.flatnonzero(gain[1:] < level) + 1
    if below.size == 0:
        raise ValueError("the response never falls 3 dB")
    k = int(below[0])
    return float(freq[k - 1] + (freq[k] - freq[k - 1]) * (gain[k - 1] - level) / (gain[k - 1] - gain[k]))
