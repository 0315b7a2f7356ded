"""The loop model against the transistor run: the prop response in tracking and a phase step in an intermediate gear."""

from dataclasses import dataclass

import numpy as np

from nookclock.measure import MeasureError

FRAC = 12
FINE_MAX = 511
PROP_REST = 8
INTEG_MAX = (1 << (9 + FRAC)) - 1


@dataclass(frozen=True)
class CycleLaw:
    """fb period of one reference cycle against the fine code and prop units, from the
    DCO law and anchored on the period measured at the hand-over codes."""

    ratio: int
    anchor_fine: float
    anchor_period: float
    fine: float
    fine2: float
    prop: float

    def fb_period(self, fine, units=PROP_REST):
        step = fine - self.anchor_fine
        return self.ratio * (self.anchor_period + self.fine * step + self.fine2 * step * step
                             + self.prop * (units - PROP_REST))


@dataclass
class MidFilter:
    """The filter in an intermediate gear, in its own integer units: each decision moves the
    integrator by 2**-shift LSB and kicks the fine code by the gear's kick for one cycle, and a
    first-order sigma-delta turns the integrator's fraction into fine-code toggles. No window
    ends within the cycles it runs."""

    integ: int
    sd_acc: int
    kick: int
    shift: int

    def step(self, early):
        gain = (1 << FRAC) >> self.shift
        self.integ = int(np.clip(self.integ + (gain if early else -gain), 0, INTEG_MAX))
        total = self.sd_acc + (self.integ & ((1 << FRAC) - 1))
        carry = total >> FRAC
        self.sd_acc = total & ((1 << FRAC) - 1)
        fine_kick = self.kick >> 3
        prop_kick = self.kick & 7
        fine = (self.integ >> FRAC) + carry + (fine_kick if early else -fine_kick)
        units = PROP_REST + (prop_kick if early else -prop_kick)
        return int(np.clip(fine, 0, FINE_MAX)), units


def _finite(name, values, least):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < least:
        raise MeasureError(f"{name}: need {least} values or more, have {array.size if array.ndim == 1 else array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: values that are not finite")
    return array


def called_units(decisions, kick):
    """Prop units that the tracking gear sets for the cycle after each decision."""
    return np.array([PROP_REST + (kick if decision else -kick) for decision in decisions], dtype=float)


def prop_part(spans, decisions, fines, law, kick):
    """Prop response in tracking against the model's prop unit.

    spans[k] is the fb period of the cycle that runs on the codes set from decisions[k],
    fines[k] its fine code. What the model's law gives at that fine code with prop at
    rest is taken off each period, and the rest is fitted (through zero) against the prop
    units that the decisions call for, so a loop that kicks the wrong way answers with a
    negative gain. The anchor of the law stands in for an intercept, which lets a run
    whose decisions never changed still be scored. Returns the gain (s of fb period a
    unit) and its error against the model's unit in % of that unit.
    """
    spans = _finite("prop part, fb periods", spans, 4)
    fines = _finite("prop part, fine codes", fines, spans.size)
    if len(decisions) != spans.size or fines.size != spans.size:
        raise MeasureError(f"prop part: {spans.size} fb periods, {len(decisions)} decisions, {fines.size} fine codes")
    unit = law.ratio * law.prop
    if not np.isfinite(unit) or unit == 0 or kick <= 0:
        raise MeasureError(f"prop part: a model prop unit of {unit} and a kick of {kick}")
    called = called_units(decisions, kick) - PROP_REST
    rest = np.array([law.fb_period(fine) for fine in fines])
    gain = float(np.dot(called, spans - rest) / np.dot(called, called))
    return gain, abs(gain - unit) / abs(unit) * 100.0


@dataclass
class StepRun:
    decisions: list
    fines: list
    units: list
    displacement: np.ndarray


def run_model(law, filter_state, codes, phase, edges, flip, ref_period):
    """The model in an intermediate gear over edges reference edges, from the codes and
    phase at the first.

    codes (fine, units) run the first cycle, phase is fb minus the reference at the first
    edge, and flip the phase below which the detector reads early. Returns the decisions,
    the codes of each cycle and the fb displacement at every edge against a continuation
    at the reference period.
    """
    state = MidFilter(**vars(filter_state))
    fine, units = codes
    decisions, fines, unit_list = [], [], []
    displacement = [0.0]
    error = phase
    for _ in range(edges - 1):
        early = error < flip
        decisions.append(int(early))
        fines.append(fine)
        unit_list.append(units)
        moved = law.fb_period(fine, units) - ref_period
        displacement.append(displacement[-1] + moved)
        error += moved
        fine, units = state.step(early)
    return StepRun(decisions, fines, unit_list, np.array(displacement))


def response_error(transistor, model, own):
    """Largest gap between two displacement records, in % of the largest of own."""
    transistor = _finite("step part, transistor displacement", transistor, 2)
    model = _finite("step part, model displacement", model, 2)
    own = _finite("step part, the loop's own response", own, 2)
    if not transistor.size == model.size == own.size:
        raise MeasureError(f"step part: {transistor.size}, {model.size} and {own.size} edges do not pair")
    scale = float(np.max(np.abs(own)))
    if scale == 0:
        raise MeasureError("step part: the model's loop made no response to the step")
    return float(np.max(np.abs(transistor - model))) / scale * 100.0


def step_part(law, filter_state, codes, phase, fb, step, flip, ref_period):
    """A phase step in an intermediate gear against the model.

    fb holds the transistor run's fb edges from the first edge of the gear, where the
    reference moved late by step. The model runs from the same codes and phase with and
    without the step; the loop's response is the model's fb displacement with the step
    against the one without it. Returns the error in % of that response, the model's
    run with the step, the response and the transistor's displacement.
    """
    fb = _finite("step part, fb edges", fb, 3)
    with_step = run_model(law, filter_state, codes, phase, fb.size, flip, ref_period)
    without = run_model(law, filter_state, codes, phase + step, fb.size, flip, ref_period)
    own = with_step.displacement - without.displacement
    transistor = fb - fb[0] - ref_period * np.arange(fb.size)
    return response_error(transistor, with_step.displacement, own), with_step, own, transistor
