"""Fits of the behavioural DCO and MMD to transistor measurements."""

from dataclasses import dataclass

import numpy as np


class FitError(ValueError):
    """Measurements that cannot give a fit."""


@dataclass
class DcoLaw:
    """DCO period against codes, about a reference point (seconds per code step).

    period = period_ref + fine * d + fine2 * d**2 + prop * (units - 8) + band * (band - band_ref)
    with d = fine code - fine_ref.
    """

    band_ref: int
    fine_ref: int
    period_ref: float
    fine: float
    fine2: float
    prop: float
    band: float

    def period(self, band, fine, units=8):
        step = fine - self.fine_ref
        return (self.period_ref + self.fine * step + self.fine2 * step * step
                + self.prop * (units - 8) + self.band * (band - self.band_ref))

    def fine_for(self, period, band):
        """Fine code (real) that gives period at band, with prop at rest."""
        offset = period - self.period(band, self.fine_ref)
        if self.fine2 == 0.0:
            return self.fine_ref + offset / self.fine
        a, b = self.fine2, self.fine
        root = b * b + 4 * a * offset
        if root < 0:
            raise FitError(f"no fine code gives {period:.6g} s at band {band}")
        step = (-b + np.sign(b) * np.sqrt(root)) / (2 * a)
        return self.fine_ref + step


def _points(rows, columns):
    array = np.asarray(rows, dtype=float)
    if array.ndim != 2 or array.shape[1] != columns:
        raise FitError(f"expected rows of {columns} values")
    if not np.all(np.isfinite(array)):
        raise FitError("measurements that are not finite")
    return array


def fit_dco(points, band_ref, fine_ref, times=None):
    """Least-squares DCO law from rows (band, fine, prop units, period).

    The fine terms need three distinct fine codes at band_ref with prop at rest,
    the prop term two prop counts and the band term two bands. With the time of
    each row, a period drift linear in time is fitted beside the law and left
    out of it; the rows must then repeat a set of codes at two times.
    """
    points = _points(points, 4)
    band, fine, units, period = points.T
    if np.any(period <= 0):
        raise FitError("a period that is not positive")

    fine_codes = np.unique(fine[(band == band_ref) & (units == 8)])
    if fine_codes.size < 3:
        raise FitError(f"need three fine codes at band {band_ref} with prop at rest, have {fine_codes.size}")
    if np.unique(units).size < 2:
        raise FitError("need two prop counts")
    if np.unique(band).size < 2:
        raise FitError("need two band codes")

    step = fine - fine_ref
    design = np.column_stack([np.ones_like(step), step, step * step, units - 8, band - band_ref])
    if times is not None:
        times = np.asarray(times, dtype=float)
        if times.shape != period.shape or not np.all(np.isfinite(times)):
            raise FitError("one finite time for every row")
        codes = [tuple(row) for row in points[:, :3]]
        if len(set(codes)) == len(codes):
            raise FitError("the drift needs a set of codes measured twice")
        design = np.column_stack([design, (times - times.mean()) / np.ptp(times) if np.ptp(times) > 0 else times * 0])
    solution, _, rank, _ = np.linalg.lstsq(design, period, rcond=None)
    if rank < design.shape[1]:
        raise FitError("the measurements do not separate the codes" + (" from the drift" if times is not None else ""))
    residual = period - design @ solution
    law = DcoLaw(int(band_ref), int(fine_ref), *map(float, solution[:5]))
    return law, residual


def pick_band(bands, periods, target, fine_slope, fine_ref, fine_window=(96, 416)):
    """Band whose fine code for the target period lies nearest fine_ref, within the window.

    bands and periods were measured at fine_ref with prop at rest, and the period
    between them is interpolated linearly. fine_slope is the period change per fine LSB.
    """
    bands = np.asarray(bands, dtype=float)
    periods = np.asarray(periods, dtype=float)
    if bands.ndim != 1 or bands.shape != periods.shape or bands.size < 2:
        raise FitError("need two or more (band, period) pairs")
    if not (np.all(np.isfinite(bands)) and np.all(np.isfinite(periods))):
        raise FitError("band measurements that are not finite")
    order = np.argsort(bands)
    bands, periods = bands[order], periods[order]
    if np.any(np.diff(periods) <= 0):
        raise FitError("period does not rise with the band code")
    if not fine_slope > 0:
        raise FitError("fine slope must be positive (a larger code is slower)")

    candidates = np.arange(int(bands[0]), int(bands[-1]) + 1)
    at_fine_ref = np.interp(candidates, bands, periods)
    fine = fine_ref + (target - at_fine_ref) / fine_slope
    inside = (fine >= fine_window[0]) & (fine <= fine_window[1])
    if not np.any(inside):
        raise FitError(f"no band in {int(bands[0])}..{int(bands[-1])} reaches {target:.6g} s "
                       f"within fine codes {fine_window[0]}..{fine_window[1]}")
    best = np.argmin(np.where(inside, np.abs(fine - fine_ref), np.inf))
    return int(candidates[best]), float(fine[best])


def edge_time(time, value, low, high, direction="rise"):
    """Time between the low and high crossings of each edge (e.g. 20% and 80% of the swing)."""
    from nookclock import measure
    if direction == "rise":
        first = measure.crossings(time, value, low, "rise")
        second = measure.crossings(time, value, high, "rise")
    else:
        first = measure.crossings(time, value, high, "fall")
        second = measure.crossings(time, value, low, "fall")
    if first.size == 0 or second.size == 0:
        raise FitError("no complete edge")
    pairs = []
    for start in first:
        later = second[second > start]
        if later.size:
            pairs.append(later[0] - start)
    if not pairs:
        raise FitError("no complete edge")
    return np.array(pairs)


def ramp_for(edge_20_80):
    """Full linear ramp with the same 20 to 80% time."""
    if not edge_20_80 > 0:
        raise FitError("edge time must be positive")
    return edge_20_80 / 0.6
