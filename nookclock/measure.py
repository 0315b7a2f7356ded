"""Edge, period and phase measurements on simulated waveforms."""

import numpy as np


class MeasureError(ValueError):
    """A waveform or an edge list that cannot give the asked figure."""


def _edge_list(edges, least, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise MeasureError(f"{name}: expected a flat list of edge times")
    if edges.size < least:
        raise MeasureError(f"{name}: {edges.size} edges, need at least {least}")
    if not np.all(np.isfinite(edges)):
        raise MeasureError(f"{name}: edge times that are not finite")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name}: edge times not strictly increasing")
    return edges


def crossings(time, value, level, direction="rise"):
    """Times at which value crosses level, interpolated linearly between samples.

    A sample exactly at the level counts as below it, so a waveform that touches
    the level and turns back gives no crossing.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError("crossings: time and value must be flat and of equal length")
    if time.size < 2:
        raise MeasureError("crossings: fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("crossings: samples that are not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("crossings: time runs backwards")
    if direction not in ("rise", "fall", "both"):
        raise MeasureError(f"crossings: unknown direction {direction!r}")

    above = value > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[change + 1]
    if direction == "rise":
        change = change[rising]
    elif direction == "fall":
        change = change[~rising]

    t0, t1 = time[change], time[change + 1]
    v0, v1 = value[change], value[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(edges):
    """Intervals between successive edges."""
    return np.diff(_edge_list(edges, 2, "periods"))


def mean_period(edges):
    """Least-squares period of an edge list (slope of edge time against edge index)."""
    edges = _edge_list(edges, 3, "mean_period")
    index = np.arange(edges.size)
    slope, _ = np.polyfit(index, edges, 1)
    return float(slope)


def edges_between(edges, marks):
    """Number of edges in each interval [marks[k], marks[k+1])."""
    edges = _edge_list(edges, 0, "edges_between")
    marks = _edge_list(marks, 2, "edges_between marks")
    position = np.searchsorted(edges, marks, side="left")
    return np.diff(position)


def phase_errors(fb_edges, ref_edges, window):
    """fb edge minus reference edge, for every reference edge.

    Each reference edge takes the nearest fb edge. A reference edge with no fb
    edge within window is a missing edge and fails.
    """
    fb_edges = _edge_list(fb_edges, 1, "phase_errors fb")
    ref_edges = _edge_list(ref_edges, 1, "phase_errors reference")
    if not window > 0:
        raise MeasureError("phase_errors: window must be positive")

    if fb_edges.size == 1:
        nearest = np.zeros(ref_edges.size, dtype=int)
    else:
        after = np.clip(np.searchsorted(fb_edges, ref_edges), 1, fb_edges.size - 1)
        before = after - 1
        pick_after = np.abs(fb_edges[after] - ref_edges) < np.abs(fb_edges[before] - ref_edges)
        nearest = np.where(pick_after, after, before)
    error = fb_edges[nearest] - ref_edges

    missing = np.nonzero(np.abs(error) > window)[0]
    if missing.size:
        k = missing[0]
        raise MeasureError(
            f"phase_errors: no fb edge within {window:.3g} s of reference edge {k} at {ref_edges[k]:.6g} s")
    return error


def peak_to_peak(values):
    """Largest minus smallest value."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MeasureError("peak_to_peak: need at least two values")
    if not np.all(np.isfinite(values)):
        raise MeasureError("peak_to_peak: values that are not finite")
    return float(values.max() - values.min())


def thermometer_units(code, width=15):
    """Number of units on in a thermometer code filled from bit 0."""
    code = int(code)
    if code < 0 or code >= 1 << width:
        raise MeasureError(f"thermometer_units: {code:#x} does not fit in {width} bits")
    if code & (code + 1):
        raise MeasureError(f"thermometer_units: {code:#x} is not a thermometer code")
    return code.bit_length()


def prop_kicks(codes, rest=8, width=15):
    """Signed proportional kick in units about the resting count; positive is slower."""
    return np.array([thermometer_units(code, width) - rest for code in codes], dtype=int)


def window_mean(time, value, begin, end):
    """Mean of value over [begin, end], trapezoid rule with the ends interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("window_mean: time and value must be flat, of equal length, with two samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("window_mean: samples that are not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("window_mean: time runs backwards")
    if not end > begin:
        raise MeasureError("window_mean: the window ends before it begins")
    if begin < time[0] or end > time[-1]:
        raise MeasureError(f"window_mean: window {begin:.6g} to {end:.6g} s lies outside the samples "
                           f"{time[0]:.6g} to {time[-1]:.6g} s")
    grid = np.concatenate(([begin], time[(time > begin) & (time < end)], [end]))
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (end - begin))
