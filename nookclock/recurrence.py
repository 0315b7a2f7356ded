"""Phase recurrence of the loop at the detector, one step per reference cycle."""

from dataclasses import dataclass

import numpy as np

FINE_MAX = 511
BAND_MAX = 255
PROP_UNITS = 15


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
