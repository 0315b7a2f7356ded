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
