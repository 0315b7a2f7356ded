"""Edge-by-edge time-domain model of the loop: DCO, divide-by-2, MMD, detector and slip counter."""

import bisect
import json
import math
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

import numpy as np

REF_PERIOD = 4e-9
REF_FREQUENCY = 1 / REF_PERIOD
PROP_REST = 8
FINE_MAX = 511
BAND_MAX = 255
PROP_UNITS = 15
RATIO_CODES = tuple(range(9))
MMD_CODES = tuple(range(16))

# Flicker FM is built from first-order processes, two a decade, whose sum has a 1/f spectrum
# within about 1 dB from FLICKER_LOW up to the reference's Nyquist rate.
FLICKER_LOW = 1e3
FLICKER_POLES_PER_DECADE = 2


class ModelError(ValueError):
    """Parameters or fit inputs that cannot give a model."""


def _finite(value, name, positive=False):
    try:
        value = float(value)
    except (TypeError, ValueError) as fault:
        raise ModelError(f"{name}: {value!r} is not a number") from fault
    if not math.isfinite(value) or (positive and value <= 0):
        raise ModelError(f"{name}: {value!r} is not a {'positive' if positive else 'finite'} number")
    return value


# DCO

@dataclass(frozen=True)
class DcoLaw:
    """DCO period against its codes.

    T(band, fine, units) = T_band(band) * (1 + lsb * d + curve * d**2 + prop * (units - 8)),  d = fine - fine_ref

    T_band is interpolated linearly between the bands measured at fine_ref with prop at rest.
    A larger code is a slower DCO, so lsb and prop are positive. fine_steps lists local steps of the
    DAC as (code, ratio): the step from code - 1 to code is ratio fine LSB instead of one.
    """

    bands: tuple
    periods: tuple
    fine_lsb: float
    prop_unit: float
    fine_curve: float = 0.0
    fine_ref: int = 256
    fine_steps: tuple = ()

    def __post_init__(self):
        bands = tuple(int(band) for band in self.bands)
        periods = tuple(_finite(value, "band period", positive=True) for value in self.periods)
        if len(bands) != len(periods) or len(bands) < 2:
            raise ModelError("the band table needs two or more (band, period) pairs of equal count")
        if any(b <= a for a, b in zip(bands, bands[1:])) or bands[0] != 0 or bands[-1] != BAND_MAX:
            raise ModelError(f"band codes {bands} must rise strictly from 0 to {BAND_MAX}")
        if any(b <= a for a, b in zip(periods, periods[1:])):
            raise ModelError("the period must rise with the band code")
        object.__setattr__(self, "bands", bands)
        object.__setattr__(self, "periods", periods)
        for name in ("fine_lsb", "prop_unit"):
            object.__setattr__(self, name, _finite(getattr(self, name), name, positive=True))
        object.__setattr__(self, "fine_curve", _finite(self.fine_curve, "fine_curve"))
        if not 0 <= self.fine_ref <= FINE_MAX:
            raise ModelError(f"fine_ref {self.fine_ref} outside 0..{FINE_MAX}")
        steps = []
        for item in self.fine_steps:
            try:
                code, ratio = item
            except (TypeError, ValueError) as fault:
                raise ModelError(f"a fine step must be (code, ratio), not {item!r}") from fault
            if int(code) != code or not 1 <= code <= FINE_MAX:
                raise ModelError(f"fine step code {code} outside 1..{FINE_MAX}")
            steps.append((int(code), _finite(ratio, "fine step ratio")))
        object.__setattr__(self, "fine_steps", tuple(sorted(steps)))

    def step_offset(self, fine):
        """Extra fine LSB that the listed DAC steps add at a code."""
        return sum(ratio - 1 for code, ratio in self.fine_steps if fine >= code)

    def band_period(self, band):
        return float(np.interp(band, self.bands, self.periods))

    def period(self, band, fine, units=PROP_REST):
        step = fine - self.fine_ref
        offset = self.step_offset(fine) - self.step_offset(self.fine_ref) if self.fine_steps else 0.0
        return self.band_period(band) * (1 + self.fine_lsb * (step + offset) + self.fine_curve * step * step
                                         + self.prop_unit * (units - PROP_REST))

    def fine_for(self, period, band):
        """Fine code (real) that gives period at band with prop at rest."""
        relative = period / self.band_period(band) - 1
        if self.fine_curve == 0:
            return self.fine_ref + relative / self.fine_lsb
        a, b = self.fine_curve, self.fine_lsb
        root = b * b + 4 * a * relative
        if root < 0:
            raise ModelError(f"no fine code gives {period:.6g} s at band {band}")
        return self.fine_ref + (-b + math.sqrt(root)) / (2 * a)

    def band_for(self, period, window=(128, 384)):
        """Band and fine code for period, the band whose fine code lies nearest fine_ref inside window."""
        best = None
        for band in range(BAND_MAX + 1):
            try:
                fine = self.fine_for(period, band)
            except ModelError:
                continue
            if window[0] <= fine <= window[1] and (best is None or abs(fine - self.fine_ref) < abs(best[1] - self.fine_ref)):
                best = (band, fine)
        if best is None:
            raise ModelError(f"no band reaches {period:.6g} s with a fine code in {window}")
        return best


def fit_dco(rows, fine_ref=256, times=None):
    """DcoLaw from measured rows (band, fine, prop units, period).

    Rows at fine_ref and prop at rest give the band table (bands 0 and 255 among them),
    rows at one band with three or more fine codes the fine terms, and rows at one
    (band, fine) with two or more prop counts the prop unit. With a time for every row, a
    period drift linear in time is taken out of the prop rows, which must then measure
    one prop count twice.
    """
    try:
        array = np.asarray(rows, dtype=float)
    except (TypeError, ValueError) as fault:
        raise ModelError(f"DCO rows that are not numbers: {fault}") from fault
    if array.ndim != 2 or array.shape[1] != 4 or array.shape[0] < 4:
        raise ModelError("the DCO fit needs four or more rows of (band, fine, units, period)")
    if not np.all(np.isfinite(array)) or np.any(array[:, 3] <= 0):
        raise ModelError("DCO rows with a period that is not a positive number")
    band, fine, units, period = array.T

    table = {}
    for b, f, u, p in array:
        if f == fine_ref and u == PROP_REST:
            table.setdefault(int(b), []).append(p)
    bands = sorted(table)
    periods = [float(np.mean(table[b])) for b in bands]

    fine_rows = [(b, np.unique(fine[(band == b) & (units == PROP_REST)])) for b in np.unique(band)]
    fine_rows = [(b, codes) for b, codes in fine_rows if codes.size >= 3]
    if not fine_rows:
        raise ModelError("no band with three fine codes at prop rest")
    fine_band = fine_rows[0][0]
    pick = (band == fine_band) & (units == PROP_REST)
    step = fine[pick] - fine_ref
    base = np.interp(fine_band, bands, periods) if bands else np.nan
    if not np.isfinite(base):
        raise ModelError("no band period at fine_ref for the fine rows")
    curve, lsb, offset = np.polyfit(step, period[pick], 2)
    centre = offset

    prop_pick = units != PROP_REST
    groups = {}
    for index in np.nonzero(prop_pick)[0]:
        groups.setdefault((band[index], fine[index]), []).append(index)
    if not groups:
        raise ModelError("no rows with the prop count away from rest")
    (prop_band, prop_fine), indices = next(iter(groups.items()))
    indices = np.array(indices)
    counts = units[indices]
    if np.unique(counts).size < 2:
        raise ModelError("the prop rows need two prop counts")
    design = np.column_stack([np.ones(indices.size), counts - PROP_REST])
    if times is not None:
        times = np.asarray(times, dtype=float)
        if times.shape != period.shape or not np.all(np.isfinite(times)):
            raise ModelError("one finite time for every DCO row")
        if np.unique(counts).size == counts.size:
            raise ModelError("the drift needs a prop count measured twice")
        design = np.column_stack([design, times[indices] - times[indices].mean()])
    solution, _, rank, _ = np.linalg.lstsq(design, period[indices], rcond=None)
    if rank < design.shape[1]:
        raise ModelError("the prop rows do not separate the prop count" + (" from the drift" if times is not None else ""))
    prop_unit = solution[1] / solution[0]

    return DcoLaw(tuple(bands), tuple(periods), fine_lsb=lsb / centre, prop_unit=prop_unit,
                  fine_curve=curve / centre, fine_ref=fine_ref)


# MMD

@dataclass(frozen=True)
class MmdFit:
    """Divider as measured: DCO edges a cycle by ratio code, the edges from a release to the first
    fb rise, fb's delay after the DCO edge that ends a count, and the DCO edges that fb stays high."""

    counts: dict
    restart_edges: int
    fb_delay: float
    high_edges: dict

    def __post_init__(self):
        counts = {int(code): int(count) for code, count in dict(self.counts).items()}
        high = {int(code): int(edges) for code, edges in dict(self.high_edges).items()}
        if not set(RATIO_CODES) <= set(counts) or set(high) != set(counts) or not set(counts) <= set(MMD_CODES):
            raise ModelError(f"MMD counts and high times are needed for every ratio code {RATIO_CODES}, "
                             f"and for no code outside {MMD_CODES[0]}..{MMD_CODES[-1]}")
        if any(not 4 <= count <= 64 for count in counts.values()):
            raise ModelError(f"MMD counts {counts} outside 4..64")
        if any(not 1 <= high[code] < counts[code] for code in RATIO_CODES):
            raise ModelError("fb must stay high at least one DCO edge and fall before the next rise")
        if not 1 <= int(self.restart_edges) <= 64:
            raise ModelError(f"restart edges {self.restart_edges} outside 1..64")
        object.__setattr__(self, "counts", counts)
        object.__setattr__(self, "high_edges", high)
        object.__setattr__(self, "restart_edges", int(self.restart_edges))
        object.__setattr__(self, "fb_delay", _finite(self.fb_delay, "fb_delay", positive=True))

    def count(self, code):
        if code not in self.counts:
            raise ModelError(f"ratio code {code} was not measured")
        return self.counts[code]


def nominal_mmd():
    return MmdFit({code: 16 + code for code in MMD_CODES}, 16, 37.8e-12,
                  {code: 7 + code for code in MMD_CODES})


def bit_weight_counts(counts, highs):
    """Counts and high times of every 4-bit code from those measured at ratio codes 0..8.

    The divider chain swallows one input cycle for each modulus bit set, weighted by the bit,
    so a count is the count at code 0 plus the weights of the bits set, each weight read from
    the code with that bit alone (1, 2, 4, 8). The other measured codes must agree, and the high
    time keeps its measured offset from the count.
    """
    base = counts[0]
    weights = [counts[1 << bit] - base for bit in range(4)]
    offsets = {highs[code] - counts[code] for code in counts if code in highs}
    if len(offsets) != 1:
        raise ModelError(f"fb's high time is not a fixed offset from the count: {highs} against {counts}")
    offset = offsets.pop()
    full, full_high = {}, {}
    for code in MMD_CODES:
        full[code] = base + sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
        full_high[code] = full[code] + offset
        if code in counts and counts[code] != full[code]:
            raise ModelError(f"the count at ratio code {code} ({counts[code]}) is not the sum of its bit weights "
                             f"({full[code]})")
    return full, full_high


# detector and noise

@dataclass(frozen=True)
class DetectorFit:
    """Flip point (fb minus reference at the detector's pins below which the decision is early),
    the range of fb times whose decision is not in time, and the timing noise (all in seconds)."""

    offset: float
    window: float
    sigma: float
    basis: str = "assumption"

    def __post_init__(self):
        object.__setattr__(self, "offset", _finite(self.offset, "detector offset"))
        object.__setattr__(self, "window", _finite(self.window, "metastable window"))
        object.__setattr__(self, "sigma", _finite(self.sigma, "detector sigma"))
        if self.window < 0 or self.sigma < 0:
            raise ModelError("the metastable window and the detector sigma cannot be negative")


@dataclass(frozen=True)
class NoiseFit:
    """DCO phase noise S_phi(f) = white / f**2 + flicker / f**3 at the DCO frequency, as
    nookclock.jitter estimates it from impulse sensitivity and device noise."""

    frequency: float
    white: float
    flicker: float
    basis: str = "estimate from simulated sensitivities and device noise"

    def __post_init__(self):
        object.__setattr__(self, "frequency", _finite(self.frequency, "noise frequency", positive=True))
        for name in ("white", "flicker"):
            value = _finite(getattr(self, name), f"noise {name}")
            if value < 0:
                raise ModelError(f"noise {name} cannot be negative")
            object.__setattr__(self, name, value)

    @property
    def white_fm(self):
        """h0 of the fractional frequency, S_y = h0 one-sided."""
        return self.white / self.frequency**2

    @property
    def flicker_fm(self):
        """h_-1 of the fractional frequency, S_y = h_-1 / f one-sided."""
        return self.flicker / self.frequency**2


@dataclass(frozen=True)
class Parameters:
    dco: DcoLaw
    mmd: MmdFit
    detector: DetectorFit
    noise: NoiseFit
    release_delay: float = 30e-12
    code_delay: float = 30e-12
    start_fraction: float = 0.5
    corner: str = "tt"
    sources: dict = field(default_factory=dict)
    # advance of the DCO's next edge at a band change, for each unit of band weight turned on (s)
    band_kick: float = 0.0

    def __post_init__(self):
        kick = _finite(self.band_kick, "band_kick")
        if kick < 0:
            raise ModelError("band_kick is an advance and cannot be negative")
        object.__setattr__(self, "band_kick", kick)

    @classmethod
    def nominal(cls, corner="tt"):
        """Design values of the tuning plan, with the oscillator bench's expected band ends."""
        ends = {"tt": (104e-12, 427e-12), "ss": (137e-12, 671e-12), "ff": (81e-12, 260e-12)}
        if corner not in ends:
            raise ModelError(f"no design values for corner {corner!r}")
        fast, slow = ends[corner]
        bands = tuple(range(0, 255, 15)) + (255,)
        periods = tuple(1 / np.interp(band, (0, 255), (1 / fast, 1 / slow)) for band in bands)
        dco = DcoLaw(bands, periods, fine_lsb=1.2e-4, prop_unit=1.5e-5)
        detector = DetectorFit(0.0, 0.05e-12, 1.0e-12)
        noise = NoiseFit(6e9, white=2 * (0.05e-12) ** 2 * 6e9**3, flicker=0.0, basis="assumption")
        return cls(dco, nominal_mmd(), detector, noise, corner=corner, sources={"all": "design values"})

    def faster(self, share):
        """The same parameters with every DCO period shortened as by a frequency rise of share."""
        periods = tuple(period / (1 + share) for period in self.dco.periods)
        return replace(self, dco=replace(self.dco, periods=periods))

    def quiet(self):
        """The same parameters with the detector and DCO noise off."""
        return replace(self, detector=replace(self.detector, sigma=0.0),
                       noise=replace(self.noise, white=0.0, flicker=0.0))

    def to_dict(self):
        data = asdict(self)
        data["mmd"]["counts"] = {str(k): v for k, v in self.mmd.counts.items()}
        data["mmd"]["high_edges"] = {str(k): v for k, v in self.mmd.high_edges.items()}
        return data

    @classmethod
    def from_dict(cls, data):
        try:
            return cls(dco=DcoLaw(**data["dco"]), mmd=MmdFit(**data["mmd"]), detector=DetectorFit(**data["detector"]),
                       noise=NoiseFit(**data["noise"]),
                       **{key: data[key] for key in ("release_delay", "code_delay", "start_fraction", "corner", "sources",
                                                     "band_kick") if key in data})
        except (KeyError, TypeError) as fault:
            raise ModelError(f"cannot read model parameters: {fault!r}") from fault

    def save(self, path):
        Path(path).write_text(json.dumps(self.to_dict(), indent=1))

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, ValueError) as fault:
            raise ModelError(f"cannot read model parameters from {path}: {fault}") from fault
        return cls.from_dict(data)


# noise sequences

class FlickerSequence:
    """Fractional frequency noise with S_y(f) = h / f (one-sided), one value a reference cycle.

    A sum of first-order processes with poles spread evenly on a log scale, each of variance
    h ln(10) / n for n poles a decade, has that spectrum between its lowest and highest pole.
    """

    def __init__(self, h, step, rng, low=FLICKER_LOW, per_decade=FLICKER_POLES_PER_DECADE):
        self.rng = rng
        nyquist = 0.5 / step
        count = int(math.floor(math.log10(nyquist / low) * per_decade)) + 1
        poles = low * 10 ** (np.arange(count) / per_decade)
        self.rho = np.exp(-2 * math.pi * poles * step)
        self.sigma = math.sqrt(max(h, 0.0) * math.log(10) / per_decade)
        self.state = self.sigma * rng.standard_normal(count) if h > 0 else np.zeros(count)
        self.enabled = h > 0

    def next(self):
        if not self.enabled:
            return 0.0
        self.state = self.rho * self.state + self.sigma * np.sqrt(1 - self.rho**2) * self.rng.standard_normal(self.rho.size)
        return float(self.state.sum())


# model

@dataclass(frozen=True)
class Codes:
    band: int
    fine: int
    units: int = PROP_REST
    ratio: int = 8

    def __post_init__(self):
        if not (0 <= self.band <= BAND_MAX and 0 <= self.fine <= FINE_MAX and 0 <= self.units <= PROP_UNITS
                and 0 <= self.ratio <= 15):
            raise ModelError(f"codes out of range: {self}")


def units_on(before, after):
    """Band weight of the bits that a change from band code before to after turns on."""
    return int(after) & ~int(before) & BAND_MAX


# a kick larger than the rest of the cycle leaves this share of a period before the next edge
KICK_FLOOR = 1e-3


class Model:
    """DCO, divide-by-2, MMD and detector, edge by edge.

    The DCO runs at T(codes) * (1 + y), with y the flicker FM of the present reference
    cycle, and every period gets its own white jitter, sigma_T**2 = h0 * T / 2. A change of
    codes keeps the phase: the part of the period still to run is stretched to the new
    period. A change of band then brings the next edge band_kick earlier for each unit of
    band weight that it turns on, the charge that the capacitors switched on draw from the
    ring. The MMD counts rising DCO edges. fb rises fb_delay after the edge that ends a
    count and falls high_edges later. The ratio is taken up N - 7 edges into a count and
    used for the next one, as nc_mmd's modulus latch does, and after a release the first fb
    rise comes on DCO edge restart_edges. The detector reads fb's level at the reference edge
    plus its flip offset and timing noise, and a read within half the metastable window of
    an fb edge gives a random decision.
    """

    def __init__(self, params: Parameters, seed=1, keep_edges=True):
        self.params = params
        self.rng = np.random.default_rng(seed)
        self.white = math.sqrt(params.noise.white_fm / 2)
        self.flicker = FlickerSequence(params.noise.flicker_fm, REF_PERIOD, self.rng)
        self.keep_edges = keep_edges

        self.now = 0.0
        self.codes = None
        self.running = False
        self.next_edge = math.inf
        self.period = math.nan
        self.y = 0.0

        # MMD, by index of the DCO edge since the release
        self.index = 0
        self.rise_at = math.inf
        self.fall_at = math.inf
        self.latch_at = math.inf
        self.code_next = 0
        self.code_now = 0
        self.parity = 0

        self.fb_rises = []
        self.fb_falls = []
        self.fb_events = []
        self.dco_edges = []
        self.out_edges = []

    # DCO

    def _period(self, codes):
        return self.params.dco.period(codes.band, codes.fine, codes.units) * (1 + self.y)

    def apply(self, codes: Codes, time):
        """New codes from time on. The flicker FM moves on by one reference cycle."""
        self.run_to(time)
        self.y = self.flicker.next()
        if self.running:
            new = self._period(codes)
            remaining = (self.next_edge - time) * new / self.period
            if self.codes is not None and codes.band != self.codes.band:
                remaining -= self.params.band_kick * units_on(self.codes.band, codes.band)
            self.next_edge = time + max(remaining, KICK_FLOOR * new)
            self.period = new
        self.codes = codes

    def stop(self, time):
        """Ring stopped and MMD held: no more DCO edges, fb low from time on."""
        self.run_to(time)

        # The hold clears the output stage at once, so an fb edge still due fb_delay behind
        # the edge that made it never comes, and a high fb falls at the stop.
        while self.fb_events and self.fb_events[-1][0] > time:
            _, level = self.fb_events.pop()
            (self.fb_rises if level else self.fb_falls).pop()
        if self.fb_events and self.fb_events[-1][1] == 1:
            self.fb_events.append((time, 0))
            self.fb_falls.append(time)
        self.running = False
        self.next_edge = math.inf
        self.rise_at = self.fall_at = self.latch_at = math.inf

    def release(self, time, codes: Codes):
        """Ring and MMD start together from their held state."""
        self.run_to(time)
        self.codes = codes
        self.running = True
        self.period = self._period(codes)
        self.next_edge = time + self.params.start_fraction * self.period
        self.index = 0
        self.rise_at = self.params.mmd.restart_edges - 1
        self.fall_at = self.latch_at = math.inf
        self.code_next = codes.ratio
        self.params.mmd.count(codes.ratio)

    def run_to(self, time):
        """Make every DCO edge up to time with the present codes."""
        if time < self.now - 1e-18:
            raise ModelError(f"the model cannot run back from {self.now:.6g} s to {time:.6g} s")
        while self.running and self.next_edge <= time:
            count = int((time - self.next_edge) / self.period) + 2
            jitter = self.white / math.sqrt(self.period) * self.rng.standard_normal(count) if self.white else 0.0
            steps = self.period * (1 + jitter) * np.ones(count)
            edges = self.next_edge + np.concatenate(([0.0], np.cumsum(steps[:-1])))
            used = int(np.searchsorted(edges, time, side="right"))
            self.next_edge = float(edges[used - 1] + steps[used - 1])
            self._mmd(edges[:used])
        self.now = max(self.now, time)

    # MMD and divide-by-2

    def _mmd(self, edges):
        if self.keep_edges:
            self.dco_edges.append(edges)
            self.out_edges.append(edges[self.parity::2])
        self.parity = (self.parity + edges.size) % 2

        mmd = self.params.mmd
        first, last = self.index, self.index + edges.size
        while True:
            event = min(self.rise_at, self.fall_at, self.latch_at)
            if event >= last:
                break
            edge = float(edges[int(event) - first])
            if event == self.latch_at:
                self.code_next = self.codes.ratio
                self.latch_at = math.inf
            elif event == self.fall_at:
                self.fb_falls.append(edge + mmd.fb_delay)
                self.fb_events.append((edge + mmd.fb_delay, 0))
                self.fall_at = math.inf
            else:
                self.fb_rises.append(edge + mmd.fb_delay)
                self.fb_events.append((edge + mmd.fb_delay, 1))
                self.code_now = self.code_next
                count = mmd.count(self.code_now)
                self.fall_at = event + mmd.high_edges[self.code_now]
                self.latch_at = event + max(count - 7, 1)
                self.rise_at = event + count
        self.index = last

    def fb_high(self, time):
        return bisect.bisect_right(self.fb_rises, time) > bisect.bisect_right(self.fb_falls, time)

    # detector

    def decide(self, ref_time):
        """Decision at a reference edge: 1 when fb was high at the flip point, that is fb led."""
        detector = self.params.detector
        noise = detector.sigma * self.rng.standard_normal() if detector.sigma > 0 else 0.0
        sample = ref_time + detector.offset + noise
        horizon = self.next_edge + self.params.mmd.fb_delay if self.running else math.inf
        if sample > min(horizon, self.now + self.params.mmd.fb_delay):
            raise ModelError("the detector reads fb beyond the edges made so far")
        if detector.window > 0 and self.near_edge(sample) < detector.window / 2:
            return int(self.rng.integers(2))
        return int(self.fb_high(sample))

    def near_edge(self, time):
        nearest = math.inf
        for edges in (self.fb_rises, self.fb_falls):
            at = bisect.bisect_left(edges, time)
            for k in (at - 1, at):
                if 0 <= k < len(edges):
                    nearest = min(nearest, abs(edges[k] - time))
        return nearest

    def phase_error(self, ref_time):
        """fb rise nearest the reference edge minus the edge (s), nan with no fb rise within a quarter period."""
        if not self.fb_rises:
            return math.nan
        at = bisect.bisect_left(self.fb_rises, ref_time)
        best = math.nan
        for k in (at - 1, at):
            if 0 <= k < len(self.fb_rises):
                error = self.fb_rises[k] - ref_time
                if abs(error) < REF_PERIOD / 4 and not abs(error) >= abs(best):
                    best = error
        return best

    def output_edges(self):
        return np.concatenate(self.out_edges) if self.out_edges else np.zeros(0)

    def all_dco_edges(self):
        return np.concatenate(self.dco_edges) if self.dco_edges else np.zeros(0)


class SlipCounter:
    """fb cycles against reference cycles as nc_slip counts them.

    A count of fb rises crosses into the reference domain through two flops. After the
    hold-off, slip_fast (slip_slow) pulses when the difference has moved two above (below)
    a base, which then follows by one.
    """

    def __init__(self, holdoff=4):
        self.holdoff = holdoff
        self.sync = [0, 0]
        self.ref_count = 0
        self.waited = 0
        self.base = 0

    def update(self, fb_count, active=True):
        """One reference edge, with the fb rises counted up to it. Returns +1 (fast), -1 (slow) or 0."""
        difference = self.sync[1] - self.ref_count
        self.sync = [fb_count, self.sync[0]]
        self.ref_count += 1
        if not active:
            self.waited = 0
            return 0
        if self.waited < self.holdoff:
            self.waited += 1
            if self.waited == self.holdoff:
                self.base = difference
            return 0
        if difference - self.base >= 2:
            self.base += 1
            return 1
        if difference - self.base <= -2:
            self.base -= 1
            return -1
        return 0


class TrackingLoop:
    """The model closed by a Python copy of the tracking gear: each decision moves the
    integrator by 2**-shift LSB and kicks prop by kick units for one cycle, and a first-order
    sigma-delta turns the integrator's fraction into fine-code toggles. The decision of edge k
    sets the codes from edge k + 1, as in nc_filter."""

    def __init__(self, params, band, fine, ratio=8, kick=3, shift=5, seed=1, phase=0.0):
        self.model = Model(params, seed)
        self.band, self.ratio, self.kick, self.gain = band, ratio, kick, 2.0 ** -shift
        self.integ = float(fine)
        self.sigma_delta = 0.0
        self.decision = None
        count = params.mmd.count(ratio)
        period = params.dco.period(band, fine)
        start = params.mmd.restart_edges - 1 + params.start_fraction
        self.model.release(REF_PERIOD + phase - start * period - params.mmd.fb_delay, Codes(band, fine, ratio=ratio))
        self.model.period = period
        self.edge = 1
        self.records = {name: [] for name in ("time", "early", "fine", "units", "phase", "integ")}
        self.count = count

    def step(self, shift=0.0):
        """One reference cycle; shift moves this and every later reference edge (s)."""
        time = self.edge * REF_PERIOD + shift
        model = self.model
        delay = model.params.code_delay
        model.run_to(time + delay)
        early = model.decide(time)

        units = PROP_REST
        if self.decision is not None:
            self.integ += self.gain if self.decision else -self.gain
            units = PROP_REST + (self.kick if self.decision else -self.kick)
        total = self.sigma_delta + (self.integ - math.floor(self.integ))
        carry = int(total >= 1)
        self.sigma_delta = total - carry
        fine = int(min(max(math.floor(self.integ) + carry, 0), FINE_MAX))
        model.apply(Codes(self.band, fine, units, self.ratio), time + delay)

        for name, value in (("time", time), ("early", early), ("fine", fine), ("units", units),
                            ("phase", model.phase_error(time)), ("integ", self.integ)):
            self.records[name].append(value)
        self.decision = early
        self.edge += 1

    def run(self, cycles, shifts=None):
        for k in range(cycles):
            self.step(0.0 if shifts is None else shifts(k))
        return {name: np.asarray(values) for name, values in self.records.items()}
