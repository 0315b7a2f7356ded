"""Phase recurrence of the loop at the detector, one step per reference cycle."""

from dataclasses import dataclass

import numpy as np

FINE_MAX = 511
BAND_MAX = 255
PROP_UNITS = 15

# The MMD's first fb edge after a release comes this many DCO periods after
# the ring starts (its 16th edge, the ring's first rising edge coming half a
# period after the start), and the ring starts and fb leaves the MMD this much
# later than the releasing reference edge. The logic takes both as the
# parameters FIRST_EDGE and RESTART_DELAY of nc_ctrl.
MMD_FIRST_EDGE = 15.5
RESTART_DELAY_PS = 68.0


def restart_delay_code(ref_period_ps: float = 4000.0) -> int:
    """RESTART_DELAY of nc_ctrl: the restart delay in 1/4096 of a reference cycle."""
    return round(RESTART_DELAY_PS / ref_period_ps * 4096)


@dataclass(frozen=True)
class LoopParameters:
    """Figures of the linearised DCO and detector as seen from the loop logic.

    fine_step_ps and prop_step_ps are the phase that one fine LSB or one prop
    unit moves the divided clock in one reference cycle. fine_match is the
    (real) fine code at which the DCO runs at exactly N times the reference
    with the band at band_ref, and each band code above band_ref is worth
    band_step_lsb fine LSB more (a slower DCO).
    """

    ref_period_ps: float = 4000.0
    fine_step_ps: float = 0.48
    prop_step_ps: float = 0.06
    prop_rest: int = 8
    fine_match: float = 256.0
    detector_sigma_ps: float = 1.0
    fb_high_fraction: float = 0.5
    seed: int = 1
    band_ref: int = 128
    band_step_lsb: float = 0.0


class PhaseRecurrence:
    """Timing error of the divided clock at the detector, edge by edge.

    phase_ps is the time of fb edge k minus the time of reference edge k. It is
    kept unwrapped, so a fast DCO that slips cycles drives it below -T and
    k * T + phase_ps stays the time of fb edge k.

    Each cycle the bench first calls decide() (the detector at edge k), then
    advance() with the codes that the logic holds from edge k to edge k + 1:

        step_k      = fine_step * (fine_k - fine_match + band_step_lsb * (band_k - band_ref))
                      + prop_step * (prop_k - prop_rest) + shift_step
        phase_k+1   = phase_k + step_k
        early_k     = fb high at reference edge k, seen through timing noise n_k
                    = ((-(phase_k + n_k)) mod T) in (0, fb_high * T]

    A larger code is a slower DCO, so a positive step makes fb later.
    shift_step is the step of an outside relative frequency change x of the
    DCO (supply or temperature), T / (1 + x) - T, negative when the DCO speeds up.
    """

    def __init__(self, params: LoopParameters, phase_ps: float = 0.0):
        if not np.isfinite(phase_ps):
            raise ValueError("initial phase must be finite")
        if params.ref_period_ps <= 0 or params.detector_sigma_ps < 0:
            raise ValueError("reference period must be positive and sigma non-negative")
        if not 0 < params.fb_high_fraction < 1:
            raise ValueError("fb high fraction must lie between 0 and 1")
        self.params = params
        self.phase_ps = float(phase_ps)
        self.shift_step_ps = 0.0
        self.cycle = 0
        self.last_noise_ps = 0.0
        self.last_step_ps = 0.0
        self.rng = np.random.default_rng(params.seed)

    def shift_frequency(self, relative: float) -> None:
        """Make the DCO faster by the fraction relative (negative slows it)."""
        if not np.isfinite(relative) or relative <= -1:
            raise ValueError("relative frequency shift must be finite and above -1")
        period = self.params.ref_period_ps
        self.shift_step_ps = period / (1.0 + relative) - period

    def step_ps(self, fine: float, prop: int, band: int | None = None) -> float:
        """Phase step of one reference cycle for the given codes."""
        if not np.isfinite(fine) or not 0 <= fine <= FINE_MAX:
            raise ValueError(f"fine code {fine} outside 0..{FINE_MAX}")
        if int(prop) != prop or not 0 <= prop <= PROP_UNITS:
            raise ValueError(f"prop code {prop} outside 0..{PROP_UNITS}")
        p = self.params
        if band is None:
            band = p.band_ref
        if int(band) != band or not 0 <= band <= BAND_MAX:
            raise ValueError(f"band code {band} outside 0..{BAND_MAX}")
        return (p.fine_step_ps * (fine - p.fine_match + p.band_step_lsb * (band - p.band_ref))
                + p.prop_step_ps * (prop - p.prop_rest)
                + self.shift_step_ps)

    def decide(self) -> int:
        """Detector decision at the present edge: 1 when fb led the reference."""
        p = self.params
        noise = p.detector_sigma_ps * self.rng.standard_normal() if p.detector_sigma_ps > 0 else 0.0
        self.last_noise_ps = noise
        lead = np.mod(-(self.phase_ps + noise), p.ref_period_ps)
        return int(0 < lead <= p.fb_high_fraction * p.ref_period_ps)

    def advance(self, fine: float, prop: int, band: int | None = None) -> float:
        """Move to the next edge with the codes held over this cycle."""
        self.last_step_ps = self.step_ps(fine, prop, band)
        self.phase_ps += self.last_step_ps
        self.cycle += 1
        return self.phase_ps

    def restart(self, phase_ps: float) -> float:
        """Move to the next edge across a stop of the ring and the MMD: the
        first fb edge after the release comes phase_ps after its reference edge,
        whatever the phase was before the stop."""
        if not np.isfinite(phase_ps):
            raise ValueError("restart phase must be finite")
        self.last_step_ps = 0.0
        self.phase_ps = float(phase_ps)
        self.cycle += 1
        return self.phase_ps

    def fb_edge_ps(self, cycle: int) -> float:
        """Time of fb edge number cycle from reference edge 0, for an edge at
        or ahead of the present one, extrapolated with the last step."""
        if cycle < self.cycle:
            raise ValueError(f"fb edge {cycle} lies behind the recurrence at {self.cycle}")
        ahead = cycle - self.cycle
        return cycle * self.params.ref_period_ps + self.phase_ps + ahead * self.last_step_ps


@dataclass(frozen=True)
class DcoLaw:
    """DCO period against its codes, for the band search and ratio steps.

    The band code slows the DCO by a relative step that falls linearly from
    first_step at band 0 to last_step at band 255, and each set bit k adds
    bit_error[k] local steps on top (a capacitor off its binary weight). The
    fine code and prop kick scale the period by fine_lsb and prop_unit a code,
    and fine_curve bends the fine law as the loop model's fitted law does
    (fine_lsb * d + fine_curve * d**2, d the code less fine_rest).
    """

    fastest_ps: float = 103.8
    first_step: float = 0.0069
    last_step: float = 0.0027
    bit_error: tuple = (0.0, 0.0, 0.0, 0.0, 0.0, 0.2, -0.1, 0.05)
    fine_lsb: float = 1.2e-4
    prop_unit: float = 1.5e-5
    fine_rest: int = 256
    prop_rest: int = 8
    fine_curve: float = 0.0

    def local_step(self, band: float) -> float:
        return self.first_step + (self.last_step - self.first_step) * band / BAND_MAX

    def band_log(self, band: int) -> float:
        """Natural log of the period at this band over the period at band 0."""
        if int(band) != band or not 0 <= band <= BAND_MAX:
            raise ValueError(f"band code {band} outside 0..{BAND_MAX}")
        smooth = self.first_step * band + (self.last_step - self.first_step) * band * band / (2 * BAND_MAX)
        errors = sum(self.bit_error[k] * self.local_step(band) for k in range(8) if band >> k & 1)
        return smooth + errors

    def period_ps(self, band: int, fine: float, prop: int) -> float:
        if not np.isfinite(fine) or not 0 <= fine <= FINE_MAX:
            raise ValueError(f"fine code {fine} outside 0..{FINE_MAX}")
        if int(prop) != prop or not 0 <= prop <= PROP_UNITS:
            raise ValueError(f"prop code {prop} outside 0..{PROP_UNITS}")
        step = fine - self.fine_rest
        return (self.fastest_ps * np.exp(self.band_log(band))
                * (1.0 + self.fine_lsb * step + self.fine_curve * step * step
                   + self.prop_unit * (prop - self.prop_rest)))

    def fine_offset(self, linear: float) -> float:
        """Fine code offset from fine_rest whose period change is linear LSB of fine_rest."""
        if self.fine_curve == 0.0:
            return linear
        root = self.fine_lsb * self.fine_lsb + 4 * self.fine_curve * self.fine_lsb * linear
        if root < 0:
            return -self.fine_lsb / (2 * self.fine_curve)
        return (np.sqrt(root) - self.fine_lsb) / (2 * self.fine_curve)

    def fine_for(self, period_ps: float, band: int) -> float:
        """(Real) fine code that gives the period at this band with prop at rest; nan when none does."""
        relative = period_ps / (self.fastest_ps * np.exp(self.band_log(band))) - 1.0
        if self.fine_curve == 0:
            return self.fine_rest + relative / self.fine_lsb
        root = self.fine_lsb * self.fine_lsb + 4 * self.fine_curve * relative
        if root < 0:
            return float("nan")
        return self.fine_rest + (np.sqrt(root) - self.fine_lsb) / (2 * self.fine_curve)

    def band_step_lsb(self, band: int) -> float:
        """Fine LSB worth one band code from band to band + 1."""
        return (np.exp(self.band_log(band + 1) - self.band_log(band)) - 1.0) / self.fine_lsb

    def codes_for(self, period_ps: float, window: tuple[float, float] = (0.0, FINE_MAX)) -> tuple[int, float]:
        """Band and (real) fine code that give the period, fine inside the window if any band allows."""
        best = None
        for band in range(BAND_MAX + 1):
            fine = self.fine_for(period_ps, band)
            if window[0] <= fine <= window[1]:
                return band, fine
            if 0 <= fine <= FINE_MAX and best is None:
                best = (band, fine)
        if best is None:
            raise ValueError(f"no band reaches {period_ps} ps")
        return best


class DividerLoop:
    """The DCO, the MMD and the detector, one reference cycle at a time.

    The ring and the MMD start together when the logic releases them on a
    reference edge: the DCO starts restart_delay_ps later and the first fb
    edge comes first_edge DCO periods after that. Each later fb edge comes a
    modulus of DCO periods after the one before. The MMD latches the modulus
    while it is open: from the release to DCO edge 8 for the first cycle, and
    up to modulus - 7 DCO periods after each fb edge for the cycle after the
    next fb edge. fb falls modulus - 9 DCO periods after it rises, and stopping
    the ring holds it low. The detector samples fb at each reference edge
    through Gaussian timing noise; early is 1 when fb is high there.
    """

    def __init__(self, law: DcoLaw, ref_period_ps: float = 4000.0, first_edge: float = MMD_FIRST_EDGE,
                 restart_delay_ps: float = RESTART_DELAY_PS, detector_sigma_ps: float = 1.0, seed: int = 1):
        if ref_period_ps <= 0 or detector_sigma_ps < 0 or first_edge < 1:
            raise ValueError("reference period and first edge must be positive, sigma non-negative")
        self.law = law
        self.ref_period_ps = ref_period_ps
        self.first_edge = first_edge
        self.restart_delay_ps = restart_delay_ps
        self.sigma = detector_sigma_ps
        self.rng = np.random.default_rng(seed)
        self.shift = 0.0
        self.cycle = 0
        self.running = False
        self.rises: list[float] = []
        self.falls: list[float] = []
        self.period_ps = float("nan")

    def shift_frequency(self, relative: float) -> None:
        """Make the DCO faster by the fraction relative (supply or temperature)."""
        if not np.isfinite(relative) or relative <= -1:
            raise ValueError("relative frequency shift must be finite and above -1")
        self.shift = relative

    def _stop(self, now: float) -> None:
        self.running = False
        if self.rises and (not self.falls or self.falls[-1] < self.rises[-1]):
            self.falls.append(now)

    def advance(self, band: int, fine: float, prop: int, ratio: int, running: bool) -> list[tuple[float, int]]:
        """Run the interval from reference edge cycle to the next with the codes
        and MMD inputs the logic holds over it. Returns the fb changes (time from
        this reference edge, level) in the interval."""
        if not 0 <= ratio <= 15:
            raise ValueError(f"ratio code {ratio} outside 0..15")
        start = self.cycle * self.ref_period_ps
        end = start + self.ref_period_ps
        changes: list[tuple[float, int]] = []
        period = self.law.period_ps(band, fine, prop) / (1.0 + self.shift)
        self.period_ps = period if running else float("nan")
        modulus_now = 16 + ratio

        if not running:
            if self.running:
                self._stop(start)
                changes.append((0.0, 0))
            self.cycle += 1
            return changes

        if not self.running:
            self.running = True
            self.phase = 0.0
            self.phase_time = start + self.restart_delay_ps
            self.next_rise = self.first_edge
            self.latch_at = 8.0
            self.latch_for_first = True
            self.modulus = None
            self.pending = None
            self.fall_at = None

        def time_of(phase: float) -> float:
            return self.phase_time + (phase - self.phase) * period

        # events in DCO phase order within this interval
        while True:
            candidates = [(self.next_rise, "rise"), (self.latch_at, "latch")]
            if self.fall_at is not None:
                candidates.append((self.fall_at, "fall"))
            phase, kind = min(candidates)
            when = time_of(phase)
            if when > end:
                break
            if kind == "latch":
                if self.latch_for_first:
                    self.modulus = modulus_now
                    self.latch_for_first = False
                else:
                    self.pending = modulus_now
                self.latch_at = float("inf")
            elif kind == "rise":
                if self.pending is not None:
                    self.modulus = self.pending
                    self.pending = None
                modulus = self.modulus if self.modulus is not None else 31
                self.rises.append(when)
                changes.append((when - start, 1))
                self.fall_at = phase + modulus - 9
                self.latch_at = phase + modulus - 7
                self.next_rise = phase + modulus
            else:
                self.falls.append(when)
                changes.append((when - start, 0))
                self.fall_at = None
        self.phase += (end - self.phase_time) / period
        self.phase_time = end
        self.cycle += 1
        return changes

    def decide(self) -> int:
        """Detector decision at the present reference edge (the end of the last interval)."""
        edge = self.cycle * self.ref_period_ps
        noise = self.sigma * self.rng.standard_normal() if self.sigma > 0 else 0.0
        sample = edge - noise
        rises = [t for t in self.rises[-3:] if t <= sample]
        if not rises:
            return 0
        last = rises[-1]
        falls = [t for t in self.falls[-3:] if t > last]
        return int(not falls or falls[0] > sample)

    def phase_error_ps(self, cycle: int) -> float:
        """fb edge nearest reference edge cycle, less the edge, once the model has
        run half a period past it (nan when no fb edge lies within half a period)."""
        edge = cycle * self.ref_period_ps
        if edge + self.ref_period_ps / 2 > self.cycle * self.ref_period_ps:
            raise ValueError(f"reference edge {cycle} is not yet half a period behind the model")
        near = [t - edge for t in self.rises[-4:] if abs(t - edge) <= self.ref_period_ps / 2]
        return min(near, key=abs) if near else float("nan")
