"""Tracking-gear measurements: the jitter transfer, the lock detector's window statistics and their tails."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize, signal

from nookclock.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
REGS = ROOT / "rtl" / "nc_regs.sv"
CTRL = ROOT / "rtl" / "nc_ctrl.sv"

SEGMENT = 256
FIT_TOP = 40e6
LOOP_DELAY = 2
FIT_LIMIT = 3.0
LOSS_WINDOW = 256
TAIL_SHARE = 0.1
TAIL_LEAST = 20
CONFIDENCE = 1.2816


# settings in the RTL

def reset_gear(path=REGS):
    """GEAR_TRACK's reset setting (kick, shift) from nc_regs."""
    text = Path(path).read_text()
    found = {}
    for name in ("TRACK_KICK_RESET", "TRACK_SHIFT_RESET"):
        match = re.search(rf"localparam\s+logic\s*\[\d+:0\]\s*{name}\s*=\s*\d+'d(\d+)\s*;", text)
        if match is None:
            raise MeasureError(f"no {name} in {path}")
        found[name] = int(match.group(1))
    return found["TRACK_KICK_RESET"], found["TRACK_SHIFT_RESET"]


def lock_thresholds(path=CTRL):
    """nc_ctrl's defaults of LOCK_WINDOW, LOCK_DSUM, DSUM_LIMIT and SLEW_LIMIT."""
    text = Path(path).read_text()
    found = {}
    for name in ("LOCK_WINDOW", "LOCK_DSUM", "DSUM_LIMIT", "SLEW_LIMIT"):
        match = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)\s*[,)]", text)
        if match is None:
            raise MeasureError(f"no parameter {name} in {path}")
        found[name] = int(match.group(1))
    return found


# jitter transfer

@dataclass
class Transfer:
    frequency: np.ndarray
    value: np.ndarray
    coherence: np.ndarray
    segments: int


def jitter_transfer(runs, step, segment=SEGMENT):
    """Transfer S_xy / S_xx from a stimulus x to a response y sampled every step (s), with the
    cross and auto spectra summed over the runs, each run a pair (x, y). DC is left out."""
    cross = power = response = 0.0
    segments = 0
    frequency = None
    if len(runs) == 0:
        raise MeasureError("jitter_transfer: no runs")
    for x, y in runs:
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
        if x.shape != y.shape or x.ndim != 1 or x.size < 4 * segment:
            raise MeasureError(f"jitter_transfer: need equal sequences of at least {4 * segment} samples")
        if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
            raise MeasureError("jitter_transfer: samples that are not finite")
        frequency, sxy = signal.csd(x, y, fs=1 / step, nperseg=segment, detrend="linear")
        _, sxx = signal.welch(x, fs=1 / step, nperseg=segment, detrend="linear")
        _, syy = signal.welch(y, fs=1 / step, nperseg=segment, detrend="linear")
        cross, power, response = cross + sxy, power + sxx, response + syy
        segments += 2 * (x.size // segment) - 1
    if np.any(power[1:] <= 0) or np.any(response[1:] <= 0):
        raise MeasureError("jitter_transfer: a stimulus or response without power")
    coherence = np.abs(cross) ** 2 / (power * response)
    return Transfer(frequency[1:], (cross / power)[1:], coherence[1:], segments)


def loop_response(frequency, gain, ratio, step, delay=LOOP_DELAY):
    """Closed-loop transfer of the linearised tracking loop at frequency (Hz).

    The open loop is gain z^-delay (1 + ratio / (1 - z^-1)) / (1 - z^-1): a decision moves fb by gain
    (the detector's effective gain times the kick) the second edge after the one it was taken on, and
    the integral path adds ratio times as much every edge from then on."""
    inverse = np.exp(-2j * np.pi * np.asarray(frequency, dtype=float) * step)
    opened = gain * inverse**delay * (1 + ratio / (1 - inverse)) / (1 - inverse)
    return opened / (1 + opened)


def loop_filter(gain, ratio, delay=LOOP_DELAY):
    """Numerator and denominator in powers of 1/z of loop_response."""
    forward = np.zeros(delay + 2)
    forward[delay:] = [gain * (1 + ratio), -gain]
    below = np.zeros(delay + 2)
    below[:3] = [1.0, -2.0, 1.0]
    return forward, below + forward


def welch_view(frequency, gain, ratio, step, segment, delay=LOOP_DELAY):
    """loop_response as Welch's averaged periodograms of a white stimulus see it.

    The Hann window of each segment tapers the loop's impulse response by the window's own
    autocorrelation, which smooths the transfer over a few bins and flattens the integral path's
    peak near DC. The fit compares the measurement with this view, not with the bare response."""
    forward, below = loop_filter(gain, ratio, delay)
    if np.max(np.abs(np.roots(below))) >= 1:
        return None
    impulse = np.zeros(segment)
    impulse[0] = 1.0
    response = signal.lfilter(forward, below, impulse)
    window = signal.get_window("hann", segment)
    taper = np.correlate(window, window, "full")[segment - 1:]
    lags = np.arange(segment)
    phase = np.exp(-2j * np.pi * np.outer(np.asarray(frequency, dtype=float), lags) * step)
    return phase @ (response * taper / taper[0])


def loop_corner(gain, ratio, step, delay=LOOP_DELAY):
    """Lowest frequency at which the loop's closed-loop gain falls through 1/sqrt(2)."""
    nyquist = 0.5 / step
    grid = np.geomspace(nyquist * 1e-5, nyquist, 4000)
    below = np.nonzero(np.abs(loop_response(grid, gain, ratio, step, delay)) < 1 / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise MeasureError("loop_corner: the loop does not fall through -3 dB below the Nyquist frequency")
    k = below[0]
    return float(optimize.brentq(lambda f: abs(loop_response(f, gain, ratio, step, delay)) - 1 / math.sqrt(2),
                                 grid[k - 1], grid[k]))


@dataclass
class LoopFit:
    bandwidth: float
    gain: float
    ratio: float
    misfit: float
    points: int


def fit_loop(transfer: Transfer, step, segment=SEGMENT, top=FIT_TOP, delay=LOOP_DELAY):
    """The linearised loop fitted to a measured transfer up to top (Hz), weighted by the spread
    that the coherence gives each point, and the -3 dB frequency of the fitted loop.

    A transfer that the loop cannot explain (misfit, the reduced chi-square, beyond FIT_LIMIT)
    fails: a response of the wrong sign or scale is not a bandwidth."""
    use = transfer.frequency <= top
    frequency, value = transfer.frequency[use], transfer.value[use]
    if frequency.size < 8:
        raise MeasureError(f"fit_loop: fewer than 8 points below {top * 1e-6:.0f} MHz")
    coherence = np.clip(transfer.coherence[use], 1e-9, 1 - 1e-6)
    spread = np.abs(value) * np.sqrt((1 - coherence) / (coherence * transfer.segments))
    spread = np.maximum(spread, 1e-3 / math.sqrt(transfer.segments))

    def residuals(p):
        seen = welch_view(frequency, p[0], p[1], step, segment, delay)
        if seen is None:
            return np.full(2 * frequency.size, 1e6)
        miss = (seen - value) / spread
        return np.concatenate([miss.real, miss.imag])

    best = None
    for start in (0.02, 0.1, 0.4):
        found = optimize.least_squares(residuals, [start, 0.1], bounds=([1e-5, 0.0], [2.0, 2.0]))
        if best is None or found.cost < best.cost:
            best = found
    points = 2 * frequency.size
    misfit = 2 * best.cost / (points - 2)
    gain, ratio = (float(v) for v in best.x)
    if not math.isfinite(misfit) or misfit > FIT_LIMIT:
        raise MeasureError(f"fit_loop: the loop does not explain the transfer (reduced chi-square {misfit:.1f})")
    if gain >= 1.99 or ratio >= 1.99:
        raise MeasureError(f"fit_loop: the fit ran to its bound (gain {gain:.3g}, ratio {ratio:.3g})")
    return LoopFit(loop_corner(gain, ratio, step, delay), gain, ratio, misfit, points)


def first_crossing(transfer: Transfer):
    """Frequency where |H| first falls below 1/sqrt(2), interpolated on log scales, or None."""
    gain = np.abs(transfer.value)
    below = np.nonzero(gain < 1 / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        return None
    k = below[0]
    g0, g1 = 20 * np.log10(gain[k - 1]), 20 * np.log10(gain[k])
    f0, f1 = np.log(transfer.frequency[k - 1]), np.log(transfer.frequency[k])
    return float(np.exp(f0 + (-20 * np.log10(math.sqrt(2)) - g0) * (f1 - f0) / (g1 - g0)))


def bandwidth(runs, step, segment=SEGMENT, top=FIT_TOP):
    """The loop fitted to the pooled transfer of runs of (stimulus, response)."""
    return fit_loop(jitter_transfer(runs, step, segment), step, segment, top)


# lock detector windows

@dataclass
class Windows:
    lock: np.ndarray
    loss: np.ndarray
    slew: np.ndarray


def open_thresholds(lock_window):
    """nc_ctrl parameters that hold every lock and loss-of-lock test open, so that none fires."""
    return {"LOCK_WINDOW": lock_window, "LOCK_DSUM": lock_window, "DSUM_LIMIT": LOSS_WINDOW, "SLEW_LIMIT": 1 << 16}


def window_statistics(early, integ, band, lock_window, loss_window=LOSS_WINDOW):
    """Per window, as nc_lockdet forms them from the decisions and the integrator of a tracking run:
    |decision sum| of each lock window, largest |partial decision sum| of each loss-of-lock window, and
    largest move of the frequency word (the integrator's whole LSB) from the window's first cycle.
    Windows follow each other from the first sample, and a part window at the end is left out."""
    early = np.asarray(early, dtype=float)
    integ = np.asarray(integ, dtype=float)
    band = np.asarray(band, dtype=float)
    if not (early.shape == integ.shape == band.shape) or early.ndim != 1:
        raise MeasureError("window_statistics: decisions, integrator and band of equal length")
    if early.size < max(lock_window, loss_window):
        raise MeasureError("window_statistics: shorter than one window")
    if not np.all((early == 0) | (early == 1)):
        raise MeasureError("window_statistics: decisions must be 0 or 1")
    if not np.all(np.isfinite(integ)):
        raise MeasureError("window_statistics: integrator values that are not finite")
    if np.ptp(band) != 0:
        raise MeasureError("window_statistics: the band moved, so the frequency word needs the band step")
    decision = 2 * early - 1
    count = early.size // lock_window * lock_window
    lock = np.abs(decision[:count].reshape(-1, lock_window).sum(axis=1))
    count = early.size // loss_window * loss_window
    partial = np.cumsum(decision[:count].reshape(-1, loss_window), axis=1)
    loss = np.abs(partial).max(axis=1)
    word = np.floor(integ[:count]).reshape(-1, loss_window)
    slew = np.abs(word - word[:, :1]).max(axis=1)
    return Windows(lock.astype(int), loss.astype(int), slew.astype(int))


# tails of the window statistics

@dataclass
class Tail:
    """Geometric (discrete exponential) upper tail of window statistics on a lattice of step.

    P(M > start + j step) = share q**j for j >= 0, with q from the mean excess over start,
    and q_high from that mean raised by CONFIDENCE standard errors."""
    count: int
    start: int
    share: float
    q: float
    q_high: float
    largest: int
    step: int

    def exceedance(self, level, high=True):
        """Chance that a window's statistic exceeds level."""
        if level < self.start:
            raise MeasureError(f"Tail: level {level} lies below the fitted tail, which starts at {self.start}")
        q = self.q_high if high else self.q
        return self.share * q ** math.floor((level - self.start) / self.step)

    def level(self, chance, high=True):
        """Lowest level on the lattice whose exceedance is chance or less."""
        if not 0 < chance < 1:
            raise MeasureError(f"Tail: chance {chance} outside (0, 1)")
        if chance >= self.share:
            raise MeasureError(f"Tail: chance {chance} lies inside the data, above the tail share {self.share:.3g}")
        q = self.q_high if high else self.q
        steps = math.ceil(math.log(chance / self.share) / math.log(q) - 1e-9)
        return self.start + steps * self.step


def fit_tail(values, step=1, share=TAIL_SHARE, least=TAIL_LEAST):
    """Geometric tail fitted by maximum likelihood to the windows above the (1 - share) quantile."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError("fit_tail: no window statistics")
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise MeasureError("fit_tail: statistics must be finite and not negative")
    if np.any(np.mod(values, step) != 0):
        raise MeasureError(f"fit_tail: statistics off the lattice of step {step}")
    # the tail starts at the (1 - share) quantile, or lower where fewer than least windows lie above it
    start = int(np.quantile(values, 1 - share, method="lower"))
    while np.count_nonzero(values > start) < least and start >= values.min() + step:
        start -= step
    excess = (values[values > start] - start) / step
    if excess.size < least:
        raise MeasureError(f"fit_tail: {excess.size} windows above {start}, at least {least} needed")
    mean = float(np.mean(excess))
    if mean <= 1:
        raise MeasureError("fit_tail: no spread above the tail's start")
    high = mean * (1 + CONFIDENCE / math.sqrt(excess.size))
    return Tail(int(values.size), start, excess.size / values.size, 1 - 1 / mean, 1 - 1 / high,
                int(values.max()), step)
