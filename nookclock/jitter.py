"""Phase noise of the ring DCO from its impulse sensitivity and device noise, and the jitter it gives."""

import json
import math
import re
import sys
from dataclasses import asdict, dataclass, field, replace

import numpy as np

from nookclock import deck, measure, spice
from nookclock.spice import ROOT, SimulationError, say

LABEL = "estimate from simulated sensitivities and device noise"
ASSUMED = "assumption"
ESTIMATED = "estimate"

# Detector timing noise used when no .noise run of the detector is made: the middle of the
# 0.7 to 1.5 ps range that the loop's bandwidth plan is laid out for.
DETECTOR_SIGMA_ASSUMED = 1.0e-12

# offsets of the printed table (Hz)
OFFSETS = (1e6, 10e6, 100e6)

# jitter row: 1 to 125 MHz at the output
BAND_LOW = 1e6
BAND_HIGH = 125e6


class JitterError(ValueError):
    """Inputs that cannot give a phase noise or a jitter figure."""


@dataclass(frozen=True)
class Source:
    """Phase noise of one source at the DCO: S_phi(f) = white / f**2 + flicker / f**3.

    S_phi is the one-sided phase PSD in rad^2/Hz (twice L(f)), so white is in rad^2 Hz
    and flicker in rad^2 Hz^2.
    """

    white: float
    flicker: float

    def psd(self, offset):
        offset = _offsets(offset)
        return self.white / offset**2 + self.flicker / offset**3


@dataclass
class PhaseNoise:
    """The DCO's phase noise by source at one corner, with what the loop model needs.

    Every figure is an estimate from simulated sensitivities and device noise, never a
    noiseless run's jitter.
    """

    corner: str
    frequency: float
    sources: dict
    detector_sigma: float = DETECTOR_SIGMA_ASSUMED
    detector_basis: str = ASSUMED
    cpu_s: float = 0.0
    runs: list = field(default_factory=list)
    band: int = -1
    linearity: float = None
    isf: dict = None
    detector_edges: float = None
    detector_decision: float = None
    label: str = LABEL

    def __post_init__(self):
        if not (math.isfinite(self.frequency) and self.frequency > 0):
            raise JitterError(f"DCO frequency {self.frequency!r} is not a positive number")
        if not self.sources:
            raise JitterError("no phase noise source")
        for name, source in list(self.sources.items()):
            if not isinstance(source, Source):
                source = Source(*source) if isinstance(source, (tuple, list)) else Source(**source)
                self.sources[name] = source
            for value in (source.white, source.flicker):
                if not (math.isfinite(value) and value >= 0):
                    raise JitterError(f"source {name}: coefficient {value!r} is not a non-negative number")
        if not (math.isfinite(self.detector_sigma) and self.detector_sigma > 0):
            raise JitterError(f"detector sigma {self.detector_sigma!r} is not a positive number")
        if self.detector_basis not in (ASSUMED, ESTIMATED):
            raise JitterError(f"detector sigma basis {self.detector_basis!r}")

    @property
    def white(self):
        """a2 of the whole DCO (rad^2 Hz)."""
        return sum(source.white for source in self.sources.values())

    @property
    def flicker(self):
        """a3 of the whole DCO (rad^2 Hz^2)."""
        return sum(source.flicker for source in self.sources.values())

    def psd(self, offset, source=None):
        """One-sided S_phi at the DCO (rad^2/Hz) at offset, of one source or of all."""
        if source is not None:
            return self.sources[source].psd(offset)
        return Source(self.white, self.flicker).psd(offset)

    @property
    def period_jitter(self):
        """rms jitter of one DCO period from the white part (s), independent from period to period."""
        return period_jitter(self.white, self.frequency)

    @property
    def white_fm(self):
        """h0 of the fractional frequency, S_y(f) = h0 one-sided."""
        return self.white / self.frequency**2

    @property
    def flicker_fm(self):
        """h_-1 of the fractional frequency, S_y(f) = h_-1 / f one-sided."""
        return self.flicker / self.frequency**2

    def corner_offset(self):
        """Offset where the flicker part equals the white part (Hz), 0 with no flicker."""
        return self.flicker / self.white if self.white > 0 else math.inf

    def summary(self, count=4):
        """One line of L(1 MHz) in total and by its largest sources, and the detector's sigma."""
        ranked = sorted(self.sources, key=lambda key: -self.sources[key].psd(1e6))[:count]
        parts = ", ".join(f"{name} {dbc(self.psd(1e6, name)):.1f}" for name in ranked)
        return (f"DCO L(1 MHz) {dbc(self.psd(1e6)):.1f} dBc/Hz at {self.frequency * 1e-9:.3f} GHz ({parts}), "
                f"detector {self.detector_sigma * 1e12:.3f} ps rms ({self.detector_basis})")

    def lines(self):
        """The figures as a bench prints them."""
        out = [f"# DCO phase noise at {self.corner}, {self.frequency * 1e-9:.4f} GHz: {self.label}",
               "# S_phi(f) = a2/f^2 + a3/f^3, one-sided at the DCO in rad^2/Hz; L(f) is half of it",
               "# source          a2 (rad^2 Hz)  a3 (rad^2 Hz^2)   "
               + "  ".join(f"L({offset * 1e-6:g} MHz)" for offset in OFFSETS)]
        for name in sorted(self.sources, key=lambda key: -self.sources[key].psd(1e6)):
            source = self.sources[name]
            levels = "  ".join(f"{dbc(source.psd(offset)):9.1f} dBc" for offset in OFFSETS)
            out.append(f"# {name:14s} {source.white:13.4g}  {source.flicker:15.4g}   {levels}")
        levels = "  ".join(f"{dbc(self.psd(offset)):9.1f} dBc" for offset in OFFSETS)
        out.append(f"# {'total':14s} {self.white:13.4g}  {self.flicker:15.4g}   {levels}")
        out.append(f"# detector timing sigma {self.detector_sigma * 1e12:.3f} ps rms ({self.detector_basis})")
        if self.detector_edges is not None and self.detector_decision is not None:
            out.append(f"# detector: edges of the reference buffer and fb's input stage {self.detector_edges * 1e12:.3f} "
                       f"ps, StrongARM decision {self.detector_decision * 1e12:.3f} ps, summed in power")
        if self.linearity is not None:
            out.append(f"# doubled kicks on the first node: largest departure from twice the shift "
                       f"{self.linearity * 100:.1f}% of the largest shift")
        out.append(f"dco_a2 = {self.white:.6g}")
        out.append(f"dco_a3 = {self.flicker:.6g}")
        out.append(f"dco_period_jitter_fs = {self.period_jitter * 1e15:.4f}")
        out.append(f"dco_flicker_fm = {self.flicker_fm:.6g}")
        for offset in OFFSETS:
            out.append(f"dco_l_{offset * 1e-6:g}mhz_dbc = {dbc(self.psd(offset)):.2f}")
        out.append(f"detector_sigma_ps = {self.detector_sigma * 1e12:.4f}")
        return out

    def to_json(self):
        data = asdict(self)
        data["sources"] = {name: asdict(source) for name, source in self.sources.items()}
        return json.dumps(data, indent=1)

    @classmethod
    def from_json(cls, text):
        try:
            data = json.loads(text)
            data["sources"] = {name: Source(**value) for name, value in data["sources"].items()}
            return cls(**data)
        except (KeyError, TypeError, ValueError) as fault:
            raise JitterError(f"cannot read a phase noise record: {fault}") from fault


# conversions

def _offsets(offset):
    offset = np.asarray(offset, dtype=float)
    if not np.all(np.isfinite(offset)) or np.any(offset <= 0):
        raise JitterError("offset frequencies must be positive and finite")
    return offset


def dbc(psd):
    """L(f) in dBc/Hz from a one-sided S_phi."""
    return 10 * np.log10(np.asarray(psd, dtype=float) / 2)


def period_jitter(white, frequency):
    """rms period jitter (s) of a white-FM oscillator with S_phi = white / f^2.

    The timing error is a random walk of variance c * t with white = 2 c f0^2, and one
    period lasts 1/f0, so sigma_T^2 = white / (2 f0^3).
    """
    if not (white >= 0 and frequency > 0):
        raise JitterError("period jitter needs a non-negative a2 and a positive frequency")
    return math.sqrt(white / (2 * frequency**3))


def white_from_period_jitter(sigma, frequency):
    """Inverse of period_jitter."""
    return 2 * sigma**2 * frequency**3


# integration

def rms_jitter_ps(psd, carrier, f1=BAND_LOW, f2=BAND_HIGH, transfer=None, divide=2, points=4000):
    """rms jitter (ps) at the output of a divide-by-`divide`, integrated from f1 to f2.

    psd gives the one-sided S_phi at the DCO (rad^2/Hz) for an array of offsets: a
    callable, a Source or a PhaseNoise. transfer, if given, is the loop's transfer from
    the DCO's free-running phase to its phase in the loop; its squared magnitude weights
    the PSD. The divider halves the phase in radians and the frequency alike, so the
    time jitter is the DCO's.
    """
    if isinstance(psd, (Source, PhaseNoise)):
        psd = psd.psd
    if not callable(psd):
        raise JitterError("psd must be callable")
    if not (0 < f1 < f2 and math.isfinite(f2)):
        raise JitterError(f"integration band {f1!r} to {f2!r} Hz is not an increasing positive pair")
    if not (carrier > 0 and divide >= 1):
        raise JitterError("carrier and divide ratio must be positive")

    offsets = np.geomspace(f1, f2, points)
    density = np.asarray(psd(offsets), dtype=float)
    if density.shape != offsets.shape:
        raise JitterError("psd must give one value per offset")
    if transfer is not None:
        gain = np.asarray(transfer(offsets))
        if gain.shape != offsets.shape:
            raise JitterError("transfer must give one value per offset")
        density = density * np.abs(gain) ** 2
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise JitterError("psd values that are negative or not finite")

    # log grid, df = f d(ln f)
    phase = np.trapezoid(density / divide**2 * offsets, np.log(offsets))
    return math.sqrt(phase) / (2 * math.pi * carrier / divide) * 1e12


# impulse sensitivity

@dataclass(frozen=True)
class Kick:
    """A triangular current pulse of charge `charge` (C) into `node`, centred on `time`."""

    node: str
    time: float
    charge: float
    width: float = 4e-12

    def source(self, name):
        peak = 2 * self.charge / self.width
        half = self.width / 2
        return (f"I{name} vss {self.node} PWL(0 0 {self.time - half:.9e} 0 {self.time:.9e} {peak:.6g} "
                f"{self.time + half:.9e} 0)")


def kick_plan(nodes, count, start, period, spacing, charge, width=4e-12):
    """Kicks on every node in turn, `count` a node, each `spacing` periods plus 1/count after the one before,
    so the kicks on one node walk once across the cycle."""
    if count < 2 or spacing < 1 or not period > 0:
        raise JitterError("a kick plan needs two kicks a node, a spacing of a period or more and a period")
    phases = np.sort((np.arange(count) * (spacing + 1 / count)) % 1.0)
    gap = np.min(np.diff(np.append(phases, phases[0] + 1)))
    if gap < 0.5 / count:
        raise JitterError(f"{count} kicks {spacing:g} periods apart come {gap:.3f} of a cycle apart in phase: "
                          f"they repeat phases")
    kicks = []
    time = start
    for node in nodes:
        for _ in range(count):
            kicks.append(Kick(node, time, charge, width))
            time += (spacing + 1 / count) * period
    return kicks, time


def kick_sources(kicks, scale=1.0):
    """Deck lines of the kicks; scale 0 keeps every breakpoint with no charge."""
    return "\n".join(Kick(kick.node, kick.time, kick.charge * scale, kick.width).source(f"kick{index}")
                     for index, kick in enumerate(kicks))


def edge_offsets(kicked, plain):
    """Edge time differences (kicked minus plain) of two edge lists of one waveform.

    The lists must hold the same edges: a missing or extra edge shows as a difference
    of more than a quarter of the median interval and fails.
    """
    kicked = np.asarray(kicked, dtype=float)
    plain = np.asarray(plain, dtype=float)
    if kicked.ndim != 1 or plain.ndim != 1 or plain.size < 3:
        raise JitterError("edge lists must be flat with three edges or more")
    if kicked.size != plain.size:
        raise JitterError(f"kicked run has {kicked.size} edges, the plain run {plain.size}")
    difference = kicked - plain
    if not np.all(np.isfinite(difference)):
        raise JitterError("edge times that are not finite")
    if np.max(np.abs(difference)) > np.median(np.diff(plain)) / 4:
        raise JitterError("kicked and plain edges do not pair up")
    return difference


def kick_shifts(edges, offsets, kicks, settle, guard=0.0):
    """Edge shift that each kick adds (s, positive is later), from the mean offset of the
    edges between settle after the kick and guard before the next, less that of the
    edges before it."""
    edges = np.asarray(edges, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if edges.shape != offsets.shape:
        raise JitterError("one offset per edge")
    times = [kick.time for kick in kicks]
    if np.any(np.diff(times) <= settle + guard):
        raise JitterError("kicks closer than their settling time")
    bounds = times[1:] + [np.inf]

    def level(begin, end):
        inside = (edges > begin) & (edges < end)
        if np.count_nonzero(inside) < 2:
            raise JitterError(f"fewer than two edges from {begin:.6g} to {end:.6g} s")
        return float(np.mean(offsets[inside]))

    before = level(times[0] - 2 * settle, times[0] - guard)
    shifts = []
    for time, bound in zip(times, bounds):
        after = level(time + settle, min(bound - guard, time + 4 * settle))
        shifts.append(after - before)
        before = after
    return np.array(shifts)


def kick_phases(kicks, reference_edges):
    """Phase of each kick in the cycle (0 to 1) from the rising edges of the reference node in the plain run."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    phases = []
    for kick in kicks:
        index = np.searchsorted(reference_edges, kick.time) - 1
        if index < 0 or index + 1 >= reference_edges.size:
            raise JitterError(f"kick at {kick.time:.6g} s lies outside the reference edges")
        begin, end = reference_edges[index], reference_edges[index + 1]
        phases.append((kick.time - begin) / (end - begin))
    return np.array(phases)


def check_kicks(kicked, plain, kicks, lags, tolerance=0.02):
    """Fail unless every kick carried its charge (from the source's own current) and moved its
    node the way that charge should. Returns the node steps at the end of each pulse (V).

    lags holds the kicked run's edge offset before each kick, the sum of the shifts of the
    kicks before it: inside a fast edge the two runs differ by that offset times a slope of
    tens of mV a picosecond, far more than the step, so the plain run is read that much earlier.
    """
    if len(lags) != len(kicks):
        raise JitterError("one lag per kick")
    steps = []
    for index, (kick, lag) in enumerate(zip(kicks, lags)):
        current = kicked.get(f"@ikick{index}[current]", kicked.get(f"i(@ikick{index}[current])"))
        if current is None or kick.node not in kicked or kick.node not in plain:
            raise JitterError(f"kick {index}: the run did not keep its current or its node")
        window = (kicked["time"] >= kick.time - kick.width) & (kicked["time"] <= kick.time + kick.width)
        if np.count_nonzero(window) < 3:
            raise JitterError(f"kick {index}: fewer than three time points across the pulse")
        charge = float(np.trapezoid(current[window], kicked["time"][window]))
        if abs(charge / kick.charge - 1) > tolerance:
            raise JitterError(f"kick {index} on {kick.node}: {charge:.4g} C injected, {kick.charge:.4g} C planned")
        end = kick.time + kick.width / 2
        step = np.interp(end, kicked["time"], kicked[kick.node]) - np.interp(end - lag, plain["time"], plain[kick.node])
        if step * kick.charge <= 0:
            raise JitterError(f"kick {index} on {kick.node}: node moved {step * 1e3:+.3f} mV against a charge "
                              f"of {kick.charge:.3g} C")
        steps.append(step)
    return np.array(steps)


def linearity_error(single, doubled):
    """Largest departure of the doubled kicks' shifts from twice the single ones, as a share of the
    largest single shift."""
    single = np.asarray(single, dtype=float)
    doubled = np.asarray(doubled, dtype=float)
    if single.shape != doubled.shape or single.size == 0 or not np.any(single):
        raise JitterError("linearity needs one doubled shift per single shift")
    return float(np.max(np.abs(doubled / 2 - single)) / np.max(np.abs(single)))


def isf_from_shifts(phases, shifts, charge):
    """Impulse sensitivity (s/C, positive is later) sorted by phase."""
    phases = np.asarray(phases, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    if phases.shape != shifts.shape or phases.ndim != 1 or phases.size < 2:
        raise JitterError("one shift per kick phase, two kicks or more")
    if not (np.all(np.isfinite(shifts)) and np.all((phases >= 0) & (phases < 1))):
        raise JitterError("kick phases outside the cycle or shifts that are not finite")
    if charge == 0 or not math.isfinite(charge):
        raise JitterError("kick charge must be finite and non-zero")
    order = np.argsort(phases)
    return phases[order], shifts[order] / charge


def periodic(phases, values, at):
    """values, known at phases in [0, 1), interpolated at `at` around the cycle."""
    return np.interp(np.asarray(at, dtype=float) % 1.0, phases, values, period=1.0)


# noise envelope

@dataclass
class Envelope:
    """Noise current that each device drives into each held ring node at bias points along the cycle.

    Every array is (device, node, point) and signed: the sign of a device's current into
    a node against its current into the node where it is largest at that point, and the
    sign of that node's current from point to point. flicker is sqrt(PSD * f) in A at
    the low offset, thermal_low and thermal_high are sqrt(PSD) in A/sqrt(Hz) at the low
    and the high offset.
    """

    phases: np.ndarray
    devices: list
    nodes: tuple
    flicker: np.ndarray
    thermal_low: np.ndarray
    thermal_high: np.ndarray

    def check(self):
        shape = (len(self.devices), len(self.nodes), len(self.phases))
        for name in ("flicker", "thermal_low", "thermal_high"):
            array = np.asarray(getattr(self, name), dtype=float)
            if array.shape != shape:
                raise JitterError(f"envelope {name} has shape {array.shape}, need {shape}")
            if not np.all(np.isfinite(array)):
                raise JitterError(f"envelope {name} holds values that are not finite")
        if len(self.phases) < 4 or np.any(np.diff(self.phases) <= 0) or self.phases[0] < 0 or self.phases[-1] >= 1:
            raise JitterError("envelope phases must rise inside one cycle, four or more")


def effective_isf(isf, envelope, array):
    """Sum over nodes of sensitivity times signed noise amplitude, (device, point)."""
    envelope.check()
    if set(isf) != set(envelope.nodes):
        raise JitterError(f"sensitivity of nodes {sorted(isf)} against an envelope of {sorted(envelope.nodes)}")
    total = np.zeros((len(envelope.devices), len(envelope.phases)))
    for index, node in enumerate(envelope.nodes):
        phases, values = isf[node]
        total += periodic(phases, values, envelope.phases)[None, :] * np.asarray(array)[:, index, :]
    return total


def combine(frequency, isf, envelope, group):
    """Phase noise sources {name: Source} from the sensitivity and the envelope.

    isf maps each ring node to (phases, s/C). group(device) names the source a
    device belongs to. Flicker reaches the phase through the cycle average of the
    effective sensitivity alone, white noise through all of it: its average part is
    taken with the low-offset density, since that is what the slow phase sees, and
    the rest, which mixes down from the harmonics, with the high-offset density.
    The bias points must be spread evenly over the cycle.
    """
    if not frequency > 0:
        raise JitterError("frequency must be positive")
    spacing = np.diff(np.concatenate([envelope.phases, [envelope.phases[0] + 1]]))
    if np.ptp(spacing) > 0.25 * np.mean(spacing):
        raise JitterError("bias points are not spread evenly over the cycle")
    flicker = effective_isf(isf, envelope, envelope.flicker)
    low = effective_isf(isf, envelope, envelope.thermal_low)
    high = effective_isf(isf, envelope, envelope.thermal_high)

    a3 = frequency**2 * np.mean(flicker, axis=1) ** 2
    a2 = frequency**2 * (np.mean(high**2, axis=1) - np.mean(high, axis=1) ** 2 + np.mean(low, axis=1) ** 2)
    sources = {}
    for index, device in enumerate(envelope.devices):
        name = group(device)
        white, flick = sources.get(name, (0.0, 0.0))
        sources[name] = (white + float(a2[index]), flick + float(a3[index]))
    return {name: Source(*value) for name, value in sources.items()}


# simulation

RING_NODES = ("xdco.n1", "xdco.n2", "xdco.n3")
DECK = ROOT / "benches" / "jitter" / "ring.sp"

# Both kick runs share this step control, so their edges differ by the kicks alone. At ss a
# reltol of 1e-3 gave the same shifts as 1e-4 within 1 fs and is 15% cheaper.
KICK_OPTIONS = ".option method=trap reltol=1e-3 chgtol=1e-16 itl1=2000 rshunt=1e10 klu"
# The band search stopped at ff on a time step too small at reltol=1e-3, and took half as long
# again at the loop's 1e-4.
BAND_OPTIONS = ".option method=trap reltol=3e-4 chgtol=1e-16 itl1=2000 rshunt=1e10 klu"
# .noise must run on the default solver
NOISE_OPTIONS = ".option rshunt=1e10"
# At ss a maximum step of 2 ps gave a2 and a3 within 1% of those at 1 ps for half the time
# points; at 4 ps the step control sets the step and the runs cost the same as at 2 ps.
MAX_STEP = "2p"

FINE = 256
RING_START = 0.2e-9
FIRST_KICK = 0.8e-9
# Twelve kicks a node gave the estimate of twenty within 1% at ss and 3% at tt (doc/notes/jitter-method.md).
# Ten would land on five phases only, since each kick comes 1.5 + 1/count periods after the last.
KICKS_PER_NODE = 12
KICK_SPACING = 1.5
KICK_CHARGE = 0.3e-15
SETTLE = 0.8
GUARD = 0.1
LINEARITY_LIMIT = 0.05
# 16 bias points gave a2 and a3 of 20 within 0.3% at ss, 12 points 2.5% low
BIAS_POINTS = 16

# offsets of the envelope: flicker and the slow part of white noise at the low one, the
# white noise that mixes down from the harmonics at the high one
LOW_OFFSET = 1e6
HIGH_OFFSET = 1e9

# A fine-load device ahead of vg moves the pull-down and the pull-up branch together, so its
# current into n2 changes sign with the branch that conducts (n1 high: pull-down). The
# current reference reaches n2 the same way.
BRANCH_DEVICES = {"xdco.xfine." + name for name in ("nhi", "nhc", "nphi", "nphc", "nsm", "npd")}
SENSE = 1.0
HOLD = "1e6"


def source_group(device):
    """Phase noise source that a device belongs to."""
    if device in ("xdco.xring.nh1", "xdco.xring.nh2"):
        return "ring_header"
    for prefix, name in (("xdco.xring.", "ring_stages"), ("xdco.xfine.", "fine_load"),
                         ("xdco.xbank", "band_switches"), ("xiref.", "iref"), ("rl_", "code_lines")):
        if device.startswith(prefix):
            return name
    return "taps_and_loads"


def shared_bias(device):
    return device.startswith("xiref.") or (device.startswith("xdco.xfine.") and device not in BRANCH_DEVICES)


def deck_values(setup, lines, probes, control):
    return {"HEADER": setup.header, "NETLIST": setup.netlist, "ROOT": ROOT, "CORNER": setup.corner, "VDD": f"{setup.vdd:.6g}",
            "DIV2_NODESET": "", "DIV2_NODESET_TRY": deck.div2_nodesets(setup.vdd), "OPTIONS": KICK_OPTIONS, "LINES": lines, "PROBES": probes, "CONTROL": control}


def ring_lines(setup, band):
    schedule = [(0.0, deck.Codes(band, FINE, ring_run=0)), (RING_START, deck.Codes(band, FINE))]
    return deck.osc_line_sources(schedule, setup.vdd)


def transient_control(name, stop, save=None):
    lines = ["set xtrtol=7"]
    if save:
        lines.append("save " + " ".join(save))
    lines.append(f"tran 1p {stop:.9e} 0 {MAX_STEP}")
    lines.append(f"write {name}.raw" + (" " + " ".join(save) if save else ""))
    return "\n".join(lines)


def nearest_band(bands, periods, target):
    """Band whose period lies nearest 1 / target, its period and whether the measured bands
    bracket it. Outside them both come from the straight line through the end bands."""
    bands = np.asarray(bands, dtype=float)
    periods = np.asarray(periods, dtype=float)
    if bands.size < 2 or bands.shape != periods.shape or np.any(np.diff(bands) <= 0):
        raise JitterError("a band search needs two or more rising band codes, one period each")
    if np.any(np.diff(periods) <= 0):
        raise SimulationError("period does not rise with the band code")
    inside = 1 / periods[-1] <= target <= 1 / periods[0]
    slope = (periods[-1] - periods[0]) / (bands[-1] - bands[0])
    if inside:
        band = np.interp(1 / target, periods, bands)
    else:
        near = 0 if target > 1 / periods[0] else -1
        band = bands[near] + (1 / target - periods[near]) / slope
    band = int(min(max(round(float(band)), 0), 255))
    if bands[0] <= band <= bands[-1]:
        period = float(np.interp(band, bands, periods))
    else:
        near = 0 if band < bands[0] else -1
        period = float(periods[near] + slope * (band - bands[near]))
    return band, period, bool(inside)


def find_band(setup, target):
    """Band whose period at fine 256 lies nearest the target, from one short run of three bands
    around the band that the oscillator bench's expected periods give. Away from the corners
    the target can lie outside those bands, and a second run is then centred on the band that
    the first one points to."""
    if setup.corner not in deck.EXPECTED:
        raise SimulationError(f"no expected periods for corner {setup.corner!r}")
    fast, slow, _ = deck.EXPECTED[setup.corner]
    centre = int(round((1 / target - fast) / (slow - fast) * 255))
    bench = deck.Bench(setup.corner, setup.vdd, setup.folder, setup.header, setup.netlist)
    for attempt in range(2):
        bands = sorted({min(max(band, 0), 255) for band in (centre - 8, centre, centre + 8)})
        windows = [(1.8e-9 if index == 0 else 0.9e-9, 1.0e-9 if index == 0 else 0.3e-9,
                    deck.Codes(band, FINE, realign=1)) for index, band in enumerate(bands)]
        name = f"band_{setup.corner}" + ("" if attempt == 0 else "_again")
        rows, _ = deck.dco_periods(bench, name, windows, BAND_OPTIONS)
        for row in rows:
            say(f"# {name}: band {row[0]:3d} fine {FINE} period {row[3] * 1e12:.3f} ps")
        try:
            band, period, inside = nearest_band(bands, [row[3] for row in rows], target)
        except SimulationError as fault:
            raise SimulationError(f"{name}: {fault}") from fault
        if inside or band == centre:
            break
        centre = band
    return band, period


def ring_edges(vectors, vdd):
    every = [measure.crossings(vectors["time"], vectors[node], vdd / 2, "both") for node in RING_NODES]
    return np.sort(np.concatenate(every)), measure.crossings(vectors["time"], vectors[RING_NODES[0]], vdd / 2, "rise")


def sensitivity(setup, band, period, kicks_per_node=KICKS_PER_NODE, charge=KICK_CHARGE, linearity=True):
    """Impulse sensitivity of every ring node from a plain run and a kicked run (and a run of
    doubled kicks on the first node), and the plain run's vectors for the bias points."""
    folder = setup.folder / f"isf_{setup.corner}"
    folder.mkdir(parents=True, exist_ok=True)
    kicks, end = kick_plan(RING_NODES, kicks_per_node, RING_START + FIRST_KICK, period, KICK_SPACING, charge)
    stop = end + 2 * period
    lines = ring_lines(setup, band)
    runs = {}

    plain = deck_values(setup, lines, kick_sources(kicks, 0.0), transient_control("plain", stop))
    pins = deck.operating_point(setup.corner, folder, "plain", DECK.read_text(), plain, "")
    vectors, _, _ = deck.run_deck(folder, "plain", DECK, plain, start=pins)
    spice.check_reached(vectors, stop, "plain")
    runs["plain"] = vectors

    currents = [f"@ikick{index}[current]" for index in range(len(kicks))]
    kicked = deck_values(setup, lines, kick_sources(kicks), transient_control("kicked", stop, RING_NODES + tuple(currents)))
    runs["kicked"], _, _ = deck.run_deck(folder, "kicked", DECK, kicked, start="plain.ic")
    spice.check_reached(runs["kicked"], stop, "kicked")

    edges, reference = ring_edges(runs["plain"], setup.vdd)
    phases = kick_phases(kicks, reference)
    offsets = edge_offsets(ring_edges(runs["kicked"], setup.vdd)[0], edges)
    shifts = kick_shifts(edges, offsets, kicks, SETTLE * period, GUARD * period)
    steps = check_kicks(runs["kicked"], runs["plain"], kicks, np.concatenate([[0.0], np.cumsum(shifts)[:-1]]))
    say(f"# kicks: {len(kicks)} of {charge * 1e15:.2f} fC, node steps {np.min(steps) * 1e3:.2f} to "
        f"{np.max(steps) * 1e3:.2f} mV at the end of the pulse")

    isf = {}
    for node in RING_NODES:
        picked = [index for index, kick in enumerate(kicks) if kick.node == node]
        isf[node] = isf_from_shifts(phases[picked], shifts[picked], charge)

    error = None
    if linearity:
        first = [kick for kick in kicks if kick.node == RING_NODES[0]]
        short = first[-1].time + 2 * period
        doubled = deck_values(setup, lines, kick_sources(first, 2.0), transient_control("doubled", short, RING_NODES))
        vectors, _, _ = deck.run_deck(folder, "doubled", DECK, doubled, start="plain.ic")
        spice.check_reached(vectors, short, "doubled")
        twice = ring_edges(vectors, setup.vdd)[0]
        inside = edges[edges <= short - 0.5 * period]
        twice = twice[twice <= short - 0.5 * period]
        shifted = kick_shifts(inside, edge_offsets(twice, inside), first, SETTLE * period, GUARD * period)
        error = linearity_error(shifts[:len(first)], shifted)
        if error > LINEARITY_LIMIT:
            raise JitterError(f"doubled kicks depart {error * 100:.1f}% of the largest shift from twice the "
                              f"single ones, more than {LINEARITY_LIMIT * 100:.0f}%: the kicks are too large")
    return isf, runs["plain"], error


def bias_times(vectors, vdd, count):
    """count evenly spaced times over the last whole cycle of the plain run, from a rising n1."""
    rising = measure.crossings(vectors["time"], vectors[RING_NODES[0]], vdd / 2, "rise")
    if rising.size < 2:
        raise SimulationError("the plain run holds no whole cycle")
    begin, end = rising[-2], rising[-1]
    phases = np.arange(count) / count
    return phases, begin + phases * (end - begin), end - begin


def held_nodes(vectors, driven=()):
    """Nodes to hold: every node voltage but the supplies and the nodes that a source drives."""
    skip = {"time", "vdd", "vss", "0", *driven}
    return [node for node in vectors if node not in skip and "#" not in node and not node.startswith(("i(", "s_"))]


def noise_outputs():
    single = [(f"v({node})", (index,)) for index, node in enumerate(RING_NODES)]
    pairs = [(f"v({RING_NODES[a]},{RING_NODES[b]})", (a, b)) for a, b in ((0, 1), (0, 2), (1, 2))]
    return single + pairs


def hold_lines(vectors, time, driven=()):
    """Every node held at its voltage at `time` through an inductor, which no noise sees, and the
    input source that .noise refers to."""
    probes = ["Vnin nin 0 dc 0 ac 1", "Rnin nin 0 1k noisy=0"]
    for index, node in enumerate(held_nodes(vectors, driven)):
        value = float(np.interp(time, vectors["time"], vectors[node]))
        probes.append(f"Lhold{index} {node} hold{index} {HOLD}")
        probes.append(f"Vhold{index} hold{index} 0 {value:.9g}")
    return probes


def bias_deck(setup, lines, vectors, time, name):
    """The DCO deck held at `time`, each ring node shorted for noise through SENSE ohm, whose
    voltage is then the current into the node."""
    probes = hold_lines(vectors, time)
    for index, node in enumerate(RING_NODES):
        probes.append(f"Rsense{index} {node} sense{index} {SENSE} noisy=0")
        probes.append(f"Csense{index} sense{index} 0 1")
    control = ["op"]
    for number, (output, _) in enumerate(noise_outputs()):
        control.append(f"noise {output} vnin dec 1 {LOW_OFFSET:g} {HIGH_OFFSET * 10:g} 1")
        control.append(f"setplot noise{2 * number + 1}")
        control.append(f"write {name}_{number}.raw all")
    values = deck_values(setup, lines, "\n".join(probes), "\n".join(control))
    values["OPTIONS"] = NOISE_OPTIONS
    values["INITIAL"] = ""
    return spice.fill(DECK.read_text(), values)


def device_noise(vectors, offset):
    """{device: (flicker PSD, thermal PSD)} of the output at the offset nearest `offset`, V^2/Hz."""
    frequency = vectors.get("frequency")
    if frequency is None or frequency.size == 0:
        raise SimulationError("noise output without frequencies")
    index = int(np.argmin(np.abs(np.log(frequency / offset))))
    if abs(np.log(frequency[index] / offset)) > 0.01:
        raise SimulationError(f"no noise point at {offset:g} Hz")
    found = {}
    for key in vectors:
        if not key.startswith("onoise_") or not key.endswith("_1overf"):
            continue
        total_key = key[:-len("_1overf")]
        if total_key not in vectors:
            raise SimulationError(f"noise output has {key} without its total")
        device = re.sub(r"^[a-z]\.", "", total_key[len("onoise_"):])
        total = float(vectors[total_key][index]) ** 2
        flicker = float(vectors[key][index]) ** 2
        found[device] = (flicker, max(total - flicker, 0.0))
    if not found:
        raise SimulationError("noise output names no device")
    return found


def signed_amplitudes(power, cross):
    """Signed amplitudes (node,) from the powers into each node and the cross terms of node pairs.

    The largest node is taken positive; another node is negative when its cross term with it is.
    """
    power = np.maximum(np.asarray(power, dtype=float), 0.0)
    amplitude = np.sqrt(power)
    largest = int(np.argmax(power))
    signs = np.ones(power.size)
    for (a, b), value in cross.items():
        if largest in (a, b):
            other = b if a == largest else a
            if value < 0:
                signs[other] = -1.0
    return signs * amplitude


def envelope_run(setup, band, vectors, count=BIAS_POINTS):
    """Noise envelope of every device at count bias points over the plain run's last cycle."""
    folder = setup.folder / f"noise_{setup.corner}"
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder)
    lines = ring_lines(setup, band)
    phases, times, period = bias_times(vectors, setup.vdd, count)
    outputs = noise_outputs()
    quantities = {"flicker": (LOW_OFFSET, 0), "thermal_low": (LOW_OFFSET, 1), "thermal_high": (HIGH_OFFSET, 1)}
    table = {}
    for point, time in enumerate(times):
        name = f"bias{point:02d}"
        (folder / f"{name}.sp").write_text(bias_deck(setup, lines, vectors, time, name))
        spice.run_ngspice(folder / f"{name}.sp", folder)
        for number, _ in enumerate(outputs):
            result = spice.read_raw(folder / f"{name}_{number}.raw")
            for quantity, (offset, part) in quantities.items():
                for device, values in device_noise(result, offset).items():
                    table[(quantity, device, point, number)] = values[part] / SENSE**2

    devices = sorted({key[1] for key in table})
    arrays = {quantity: np.zeros((len(devices), len(RING_NODES), count)) for quantity in quantities}
    n1_high = np.interp(times, vectors["time"], vectors[RING_NODES[0]]) > setup.vdd / 2
    for quantity, array in arrays.items():
        for row, device in enumerate(devices):
            for point in range(count):
                def value(number):
                    key = (quantity, device, point, number)
                    if key not in table:
                        raise SimulationError(f"bias point {point}: no noise of {device} in output {number}")
                    return table[key]
                power = [value(number) for number in range(len(RING_NODES))]
                cross = {}
                for number, (_, pair) in enumerate(outputs[len(RING_NODES):], len(RING_NODES)):
                    a, b = pair
                    cross[pair] = (power[a] + power[b] - value(number)) / 2
                amplitude = signed_amplitudes(power, cross)
                if quantity == "flicker":
                    amplitude = amplitude * np.sqrt(LOW_OFFSET)
                if shared_bias(device) and int(np.argmax(power)) == 1 and n1_high[point]:
                    amplitude = -amplitude
                array[row, :, point] = amplitude
    return Envelope(phases, devices, RING_NODES, arrays["flicker"], arrays["thermal_low"],
                    arrays["thermal_high"]), period


# detector

DETECTOR_DECK = ROOT / "benches" / "jitter" / "detector.sp"
DETECTOR_EDGE = 0.4e-9
DETECTOR_STOP = 0.6e-9
SUPPLY_RAMP = 0.2e-9
# every run starts from the ramp's state here, 15 ps before the reference's source edge begins
DETECTOR_RESTART = 0.37e-9
SOURCE_EDGE = 30e-12
# edges ahead of the StrongARM's ramps
DETECTOR_PATHS = {"reference": ("xrefbuf.a", "xrefbuf.b", "pd_clk"), "fb": ("xmmd.mid", "fb", "xsa.fbb")}
DETECTOR_BAND = (1e6, 1e11)
DRIVEN = ("ref_src", "fb_src")
DETECTOR_OPTIONS = ".option method=trap reltol=1e-3 chgtol=1e-16 itl1=2000 rshunt=1e10"
DETECTOR_STEP = "0.5p"
# The drains are read where they have parted by 5% of the supply, with fb 0.3 ps behind the flip
# point: twice that offset gave 1.9 times the parting there at ss and 1.75 times at ff.
DECISION_OFFSET = 0.3e-12
# The gain to fb's timing is the slope over fb +-GAIN_STEP about the reading's own delay, since
# rp - rn already bends over DECISION_OFFSET at ff (1.75 times the reading for twice the offset).
GAIN_STEP = 0.05e-12
DECISION_LEVEL = 0.05
DECISION_NODES = ("xsa.xp", "xsa.xn", "xsa.rp", "xsa.rn", "xsa.gp", "xsa.gn")
# 8 kick instants gave the detector's sigma of 12 within 1.6% at ss and 0.4% at ff
DECISION_POINTS = 8
DECISION_CHARGE = 2e-18
DECISION_WIDTH = 1e-12
DECISION_LINEARITY = 0.1
READ_MARGIN = 10e-12


def edge_crossing(time, value, level, after):
    """First crossing of level after `after`, either way, and the slope there (V/s)."""
    found = measure.crossings(time, value, level, "both")
    found = found[found > after]
    if found.size == 0:
        raise SimulationError(f"no crossing of {level:.3g} V after {after:.6g} s")
    at = float(found[0])
    slope = (np.interp(at + 0.5e-12, time, value) - np.interp(at - 0.5e-12, time, value)) / 1e-12
    if slope == 0:
        raise SimulationError(f"flat crossing at {at:.6g} s")
    return at, slope


def band_rms(frequency, density, band=DETECTOR_BAND):
    """rms of a one-sided amplitude density (V/sqrt(Hz)) over the band."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    inside = (frequency >= band[0] * 0.999) & (frequency <= band[1] * 1.001)
    if (np.count_nonzero(inside) < 2 or frequency[inside].min() > band[0] * 1.001
            or frequency[inside].max() < band[1] * 0.999 or not np.all(np.isfinite(density[inside]))):
        raise SimulationError("noise spectrum does not cover the band")
    power = density[inside] ** 2
    return math.sqrt(np.trapezoid(power * frequency[inside], np.log(frequency[inside])))


def held_noise(folder, name, values, vectors, at, output):
    """rms noise of `output` over the detector band with the detector deck held at `at`."""
    control = ["op", f"noise {output} vnin dec 10 {DETECTOR_BAND[0]:g} {DETECTOR_BAND[1]:g}",
               "setplot noise1", f"write {name}.raw all"]
    deck = spice.fill(DETECTOR_DECK.read_text(), dict(values, OPTIONS=NOISE_OPTIONS, SUPPLY="Vdd vdd 0 {vdd}",
                                                     PROBES="\n".join(hold_lines(vectors, at, DRIVEN)),
                                                     CONTROL="\n".join(control)))
    (folder / f"{name}.sp").write_text(deck)
    spice.run_ngspice(folder / f"{name}.sp", folder)
    spectrum = spice.read_raw(folder / f"{name}.raw")
    if "onoise_spectrum" not in spectrum:
        raise SimulationError(f"{name}: no output noise spectrum")
    return band_rms(spectrum["frequency"], spectrum["onoise_spectrum"])


def detector_start(setup):
    """Ramp the supply up once with uic (the deck meets a singular matrix before gmin stepping
    finds its operating point) and keep every node voltage at DETECTOR_RESTART in ramp.ic,
    from which every later run of the deck starts."""
    folder = setup.folder / f"detector_{setup.corner}"
    half = SOURCE_EDGE / 2
    quiet = f"0 0 {DETECTOR_EDGE - half:.9e} 0 {DETECTOR_EDGE + half:.9e} {setup.vdd:.6g}"
    control = ["set xtrtol=7", f"tran 0.1p {DETECTOR_RESTART:.9e} 0 {DETECTOR_STEP} uic", "write ramp.raw"]
    values = {"HEADER": setup.header, "NETLIST": setup.netlist, "OPTIONS": DETECTOR_OPTIONS,
              "REF_PWL": quiet, "FB_PWL": quiet, "PROBES": "", "CONTROL": "\n".join(control),
              "SUPPLY": f"Vdd vdd 0 PWL(0 0 {SUPPLY_RAMP:.3e} {setup.vdd:.6g})"}
    (folder / "ramp.sp").write_text(spice.fill(DETECTOR_DECK.read_text(), values))
    spice.run_ngspice(folder / "ramp.sp", folder)
    vectors = spice.read_raw(folder / "ramp.raw")
    spice.check_reached(vectors, DETECTOR_RESTART, "ramp")
    pins = {node: float(vectors[node][-1]) for node in held_nodes(vectors, DRIVEN)}
    (folder / "ramp.ic").write_text(deck.ic_lines(pins) + "\n")


def break_source(times):
    """A source of 0 V that only places breakpoints at `times`, so that runs with different
    pulses still take the same time points at every pulse corner."""
    times = np.unique(np.asarray(times, dtype=float))
    if times.size == 0 or times[0] <= 0:
        raise JitterError("breakpoints must lie after the start")
    corners = " ".join(f"{time:.9e} 0" for time in times)
    return [f"Vbreak brk 0 PWL(0 0 {corners})", "Rbreak brk 0 1k noisy=0"]


def pulse_corners(kick):
    return (kick.time - kick.width / 2, kick.time, kick.time + kick.width / 2)


def source_corners(delay):
    return (DETECTOR_EDGE + delay - SOURCE_EDGE / 2, DETECTOR_EDGE + delay + SOURCE_EDGE / 2)


def detector_deck(setup, name, delay, save=None, kicks=(), breaks=(), stop=DETECTOR_STOP):
    """One reference edge and one fb edge `delay` later into the detector deck, from the state
    that detector_start kept, up to `stop`, with current kicks and breakpoints at `breaks`.
    Returns the vectors on the deck's own time axis and the deck's values.

    A run that ends earlier is the same run up to its stop, since the maximum step
    (DETECTOR_STEP) and the breakpoints do not depend on it. Runs that are compared must carry
    each other's pulse corners in `breaks`, because other time points change the reading: at ff
    a kick of no charge moved rp - rn by ten times a kick's own effect.
    """
    half = SOURCE_EDGE / 2
    origin = DETECTOR_RESTART

    def pwl(at):
        return f"0 0 {at - half - origin:.9e} 0 {at + half - origin:.9e} {setup.vdd:.6g}"

    probes = [".include ramp.ic"]
    probes += [replace(kick, time=kick.time - origin).source(f"kick{index}") for index, kick in enumerate(kicks)]
    if len(breaks):
        probes += break_source(np.asarray(breaks, dtype=float) - origin)
    control = ["set xtrtol=7"] + (["save " + " ".join(save)] if save else [])
    control += [f"tran 0.1p {stop - origin:.9e} 0 {DETECTOR_STEP}",
                f"write {name}.raw" + (" " + " ".join(save) if save else "")]
    values = {"HEADER": setup.header, "NETLIST": setup.netlist, "OPTIONS": DETECTOR_OPTIONS,
              "REF_PWL": pwl(DETECTOR_EDGE), "FB_PWL": pwl(DETECTOR_EDGE + delay), "PROBES": "\n".join(probes),
              "CONTROL": "\n".join(control), "SUPPLY": "Vdd vdd 0 {vdd}"}
    folder = setup.folder / f"detector_{setup.corner}"
    (folder / f"{name}.sp").write_text(spice.fill(DETECTOR_DECK.read_text(), values))
    spice.run_ngspice(folder / f"{name}.sp", folder)
    vectors = spice.read_raw(folder / f"{name}.raw")
    vectors["time"] = vectors["time"] + origin
    spice.check_reached(vectors, stop, name)
    return vectors, values


def drains(vectors):
    return vectors["xsa.rp"] - vectors["xsa.rn"]


def flip_delay(setup, low=-30e-12, high=30e-12, steps=12):
    """fb delay behind the reference at which the decision flips, by bisection on rp - rn at the end."""
    save = ["xsa.rp", "xsa.rn"]
    ends = [np.sign(drains(detector_deck(setup, "search", delay, save=save)[0])[-1]) for delay in (low, high)]
    if ends[0] == ends[1] or 0 in ends:
        raise SimulationError(f"the decision does not flip between fb {low * 1e12:g} and {high * 1e12:g} ps")
    for _ in range(steps):
        middle = (low + high) / 2
        if np.sign(drains(detector_deck(setup, "search", middle, save=save)[0])[-1]) == ends[0]:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def detector_edges(setup, vectors, values):
    """Timing noise of each edge ahead of the StrongARM's ramps (s): the node's noise, with the
    circuit held at the edge's crossing of half the supply (1 MHz to 100 GHz), over its slope."""
    folder = setup.folder / f"detector_{setup.corner}"
    sigmas = {}
    for node in [node for path in DETECTOR_PATHS.values() for node in path]:
        if node not in vectors:
            raise SimulationError(f"detector run kept no node {node}")
        at, slope = edge_crossing(vectors["time"], vectors[node], setup.vdd / 2, DETECTOR_EDGE - SOURCE_EDGE / 2)
        noise = held_noise(folder, "hold_" + re.sub(r"\W", "_", node), values, vectors, at, f"v({node})")
        sigmas[node] = noise / abs(slope)
    return sigmas


def decision_instants(base, vdd):
    """Start of the decision (the clock's fall), the instants of the kicks and the reading of rp - rn,
    where it first parts by DECISION_LEVEL of the supply."""
    start = measure.crossings(base["time"], base["pd_clk"], vdd / 2, "fall")
    start = start[start > DETECTOR_EDGE - SOURCE_EDGE]
    if start.size == 0:
        raise SimulationError("the detector's clock never fell")
    parted = np.nonzero((base["time"] > start[0]) & (np.abs(drains(base)) >= DECISION_LEVEL * vdd))[0]
    if parted.size == 0:
        raise SimulationError("the StrongARM's drains never parted")
    read = float(base["time"][parted[0]])
    return np.linspace(start[0] - 5e-12, read - 1e-12, DECISION_POINTS), read


def decision_breaks(instants, delays):
    """Corners of a kick at every instant and of fb's edge at every delay, shared by every decision run."""
    kicks = [Kick(DECISION_NODES[0], instant, 0.0, DECISION_WIDTH) for instant in instants]
    return sorted({corner for kick in kicks for corner in pulse_corners(kick)}
                  | {corner for delay in delays for corner in source_corners(delay)})


def decision_noise(setup, flip, base, values, charge=DECISION_CHARGE):
    """Timing noise of the decision (s) and {device: sigma}, from kicks on the StrongARM's nodes
    along its evaluation and its device noise held at the same instants.

    fb runs DECISION_OFFSET behind the flip point, and rp - rn is read where it first parts
    by DECISION_LEVEL of the supply. Its slope against fb's delay over +-GAIN_STEP gives the
    gain to fb's timing, and a kick's change of it the gain to charge on that node. While rp - rn
    grows exponentially both gains grow alike, so the ratio does not depend on the instant.
    Every run here, the reference included, carries the same breakpoints (decision_breaks).
    """
    folder = setup.folder / f"detector_{setup.corner}"
    save = ["xsa.rp", "xsa.rn"]
    instants, read = decision_instants(base, setup.vdd)
    delay = flip + DECISION_OFFSET
    breaks = decision_breaks(instants, (delay, delay - GAIN_STEP, delay + GAIN_STEP, flip + 2 * DECISION_OFFSET))
    stop = read + READ_MARGIN

    def reading(name, at, kicks=()):
        vectors, _ = detector_deck(setup, name, at, save, kicks, breaks, stop)
        return float(np.interp(read, vectors["time"], drains(vectors)))

    single = reading("reference", delay)
    double = reading("twice", flip + 2 * DECISION_OFFSET)
    if single * double <= 0 or not 1.6 < double / single < 2.4:
        raise JitterError(f"rp - rn went from {single * 1e3:.2f} to {double * 1e3:.2f} mV for twice the fb "
                          f"offset: the decision is not read in its linear range")
    gain = (reading("later", delay + GAIN_STEP) - reading("earlier", delay - GAIN_STEP)) / (2 * GAIN_STEP)
    say(f"# detector decision read {(read - instants[0]) * 1e12:.1f} ps after the first kick instant, rp - rn "
        f"{single * 1e3:.2f} mV, {double / single:.3f} times that for twice the fb offset; gain to fb's timing "
        f"{gain * 1e-9:.2f} mV/ps over +-{GAIN_STEP * 1e12:.2f} ps, {(double - single) / DECISION_OFFSET * 1e-9:.2f} "
        f"over the next {DECISION_OFFSET * 1e12:.2f} ps")

    sensitivity = np.zeros((len(DECISION_NODES), len(instants)))
    for row, node in enumerate(DECISION_NODES):
        for column, instant in enumerate(instants):
            kick = Kick(node, instant, charge, DECISION_WIDTH)
            sensitivity[row, column] = (reading("kick", delay, [kick]) - single) / charge

    # doubled kicks at the middle instant
    middle = len(instants) // 2
    doubled = [(reading("kick", delay, [Kick(node, instants[middle], 2 * charge, DECISION_WIDTH)]) - single) / charge
               for node in DECISION_NODES]
    error = linearity_error(sensitivity[:, middle], doubled)
    if error > DECISION_LINEARITY:
        raise JitterError(f"doubled kicks on the StrongARM depart {error * 100:.1f}% from twice the single ones")
    say(f"# detector kicks: doubled kicks at the middle instant {error * 100:.2f}% off twice the single ones")

    pairs = [(a, b) for a in range(len(DECISION_NODES)) for b in range(a + 1, len(DECISION_NODES))]
    outputs = [f"v({node})" for node in DECISION_NODES] + [
        f"v({DECISION_NODES[a]},{DECISION_NODES[b]})" for a, b in pairs]
    effective = {}
    for column, instant in enumerate(instants):
        name = f"decision{column:02d}"
        probes = hold_lines(base, instant, DRIVEN)
        for index, node in enumerate(DECISION_NODES):
            probes += [f"Rsense{index} {node} sense{index} {SENSE} noisy=0", f"Csense{index} sense{index} 0 1"]
        control = ["op"]
        for number, output in enumerate(outputs):
            control += [f"noise {output} vnin dec 1 {HIGH_OFFSET:g} {HIGH_OFFSET * 10:g} 1",
                        f"setplot noise{2 * number + 1}", f"write {name}_{number}.raw all"]
        deck = spice.fill(DETECTOR_DECK.read_text(), dict(values, OPTIONS=NOISE_OPTIONS, SUPPLY="Vdd vdd 0 {vdd}",
                                                         PROBES="\n".join(probes), CONTROL="\n".join(control)))
        (folder / f"{name}.sp").write_text(deck)
        spice.run_ngspice(folder / f"{name}.sp", folder)
        table = [device_noise(spice.read_raw(folder / f"{name}_{number}.raw"), HIGH_OFFSET)
                 for number in range(len(outputs))]
        for device in table[0]:
            power = [table[index][device][1] / SENSE**2 for index in range(len(DECISION_NODES))]
            cross = {pair: (power[pair[0]] + power[pair[1]] - table[number][device][1] / SENSE**2) / 2
                     for number, pair in enumerate(pairs, len(DECISION_NODES))}
            effective.setdefault(device, np.zeros(len(instants)))[column] = float(
                np.dot(sensitivity[:, column], signed_amplitudes(power, cross)))

    return decision_sigmas(effective, instants[1] - instants[0], gain)


def decision_sigmas(effective, step, gain):
    """Input timing noise (s) of a sampled decision and {device: sigma}.

    effective maps each device to its gain from noise to the decision variable at evenly spaced
    instants `step` apart (V per A/sqrt(Hz), from kick gains times one-sided noise amplitudes),
    and gain is the decision variable's change per second of input delay. White noise of
    one-sided density S adds S/2 times the integral of the squared gain.
    """
    if not (math.isfinite(gain) and gain != 0 and step > 0):
        raise JitterError("decision gain must be finite and non-zero, the step positive")
    sigmas = {}
    for device, values in effective.items():
        values = np.asarray(values, dtype=float)
        if not np.all(np.isfinite(values)):
            raise JitterError(f"decision gains of {device} that are not finite")
        sigmas[device] = math.sqrt(0.5 * np.sum(values**2) * step) / abs(gain)
    if not sigmas:
        raise JitterError("no device noise at the decision")
    return math.sqrt(sum(value**2 for value in sigmas.values())), sigmas


@dataclass
class DetectorNoise:
    """Timing noise at the detector's input, an estimate from simulated sensitivities and device noise."""

    sigma: float
    edges: float
    decision: float
    flip: float
    parts: dict


def detector_noise(setup):
    """Timing noise of nc_refbuf, fb's input stage and the StrongARM at the setup's corner.

    The edges ahead of the StrongARM's ramps and the decision are summed in power. The
    decision's window starts 5 ps before the clock falls, so the clock buffer's last
    stage is counted in both, which errs on the high side.
    """
    folder = setup.folder / f"detector_{setup.corner}"
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder)
    detector_start(setup)
    flip = flip_delay(setup)
    base, values = detector_deck(setup, "base", flip + DECISION_OFFSET)
    edges = detector_edges(setup, base, values)
    decision, parts = decision_noise(setup, flip, base, values)
    edge_total = math.sqrt(sum(value**2 for value in edges.values()))
    parts.update(edges)
    return DetectorNoise(math.hypot(edge_total, decision), edge_total, decision, flip, parts)


def estimate(setup, target=6.0e9, kicks_per_node=KICKS_PER_NODE, bias_points=BIAS_POINTS, linearity=True):
    """Phase noise of the DCO near `target` at the setup's corner (spice.Setup).

    Runs a band search, the plain, kicked and doubled kick runs and .noise at the bias
    points, and the detector's noise, all inside setup.folder, and returns a PhaseNoise.
    """
    cpu = spice.child_cpu_seconds()
    band, period = find_band(setup, target)
    isf, vectors, error = sensitivity(setup, band, period, kicks_per_node, linearity=linearity)
    envelope, period = envelope_run(setup, band, vectors, bias_points)
    detector = detector_noise(setup)
    sources = combine(1 / period, isf, envelope, source_group)
    runs = [f"band_{setup.corner}", "isf plain, kicked" + (", doubled" if linearity else ""),
            f"{bias_points} bias points", f"detector_{setup.corner}"]
    shapes = {node: [list(map(float, phases)), list(map(float, values))] for node, (phases, values) in isf.items()}
    return PhaseNoise(setup.corner, 1 / period, sources, cpu_s=spice.child_cpu_seconds() - cpu, runs=runs,
                      band=band, linearity=error, isf=shapes, detector_sigma=detector.sigma,
                      detector_basis=ESTIMATED, detector_edges=detector.edges, detector_decision=detector.decision)


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    kicks = KICKS_PER_NODE
    if "--kicks" in argv:
        at = argv.index("--kicks")
        kicks = int(argv[at + 1])
        del argv[at:at + 2]
    detector_only = "--detector" in argv
    if detector_only:
        argv.remove("--detector")
    arguments = spice.bench_arguments("nookclock.jitter", argv)
    cpu = spice.child_cpu_seconds()
    try:
        setup = spice.bench_setup(arguments)
        say(f"# jitter estimate at corner {setup.corner}, vdd {setup.vdd} V, in {setup.folder}")
        if detector_only:
            detector = detector_noise(setup)
            for part, value in sorted(detector.parts.items(), key=lambda item: -item[1])[:8]:
                say(f"# detector part {part}: {value * 1e15:.1f} fs")
            say(f"# detector flip point: fb {detector.flip * 1e12:.2f} ps behind the reference at the sources")
            say(f"# detector timing noise, {LABEL}: edges {detector.edges * 1e12:.3f} ps, "
                f"decision {detector.decision * 1e12:.3f} ps")
            say(f"detector_sigma_ps = {detector.sigma * 1e12:.4f}")
            say(f"cpu_s = {spice.child_cpu_seconds() - cpu:.1f}")
            return 0
        result = estimate(setup, kicks_per_node=kicks)
    except (SimulationError, JitterError, measure.MeasureError, ValueError, OSError) as fault:
        say(f"# jitter estimate stopped: {fault}")
        say(f"cpu_s = {spice.child_cpu_seconds() - cpu:.1f}")
        return 1
    for line in result.lines():
        say(line)
    for corner in (2e6, 10e6):
        def high_pass(offset, corner=corner):
            return offset / np.sqrt(offset**2 + corner**2)
        say(f"# DCO noise alone through a first-order high pass at {corner * 1e-6:g} MHz, 1 to 125 MHz at the "
            f"output: {rms_jitter_ps(result, result.frequency, transfer=high_pass):.3f} ps rms ({LABEL})")
    (setup.folder / f"phase_noise_{setup.corner}.json").write_text(result.to_json())
    say(f"cpu_s = {spice.child_cpu_seconds() - cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
