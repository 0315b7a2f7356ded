import numpy as np
import pytest

from nookclock import loopcompare
from nookclock.loopcompare import CycleLaw, MidFilter
from nookclock.measure import MeasureError

T = 4e-9
LAW = CycleLaw(ratio=24, anchor_fine=300.0, anchor_period=T / 24, fine=19e-15, fine2=0.0, prop=2.5e-15)
DECISIONS = [0, 1, 1, 0, 1, 0, 0, 1]
FINES = [300, 301, 300, 300, 301, 301, 300, 301]


def _spans(scale, decisions=DECISIONS, kick=3):
    called = loopcompare.called_units(decisions, kick)
    return [LAW.fb_period(fine) + scale * LAW.ratio * LAW.prop * (units - 8)
            for fine, units in zip(FINES, called)]


# prop part

def test_prop_part_scores_a_response_equal_to_the_model_as_zero():
    gain, error = loopcompare.prop_part(_spans(1.0), DECISIONS, FINES, LAW, 3)
    assert gain == pytest.approx(24 * 2.5e-15, rel=1e-9)
    assert error == pytest.approx(0.0, abs=1e-6)


def test_prop_part_scores_twice_the_response_and_the_wrong_sign():
    assert loopcompare.prop_part(_spans(2.0), DECISIONS, FINES, LAW, 3)[1] == pytest.approx(100.0, rel=1e-6)
    assert loopcompare.prop_part(_spans(0.5), DECISIONS, FINES, LAW, 3)[1] == pytest.approx(50.0, rel=1e-6)
    gain, error = loopcompare.prop_part(_spans(-1.0), DECISIONS, FINES, LAW, 3)
    assert gain == pytest.approx(-24 * 2.5e-15, rel=1e-9)
    assert error == pytest.approx(200.0, rel=1e-6)


def test_prop_part_scores_a_loop_whose_decisions_never_changed():
    decisions = [1] * 8
    assert loopcompare.prop_part(_spans(-1.0, decisions), decisions, FINES, LAW, 3)[1] == pytest.approx(200.0, rel=1e-6)


def test_prop_part_takes_the_fine_code_off_with_the_model_law():
    spans = _spans(1.0)
    shifted = [span + LAW.ratio * LAW.fine for span in spans]
    assert loopcompare.prop_part(shifted, DECISIONS, [f + 1 for f in FINES], LAW, 3)[1] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("change", [
    {"spans": _spans(1.0)[:-1]},
    {"decisions": DECISIONS[:-1]},
    {"fines": FINES[:-1]},
    {"spans": _spans(1.0)[:3], "decisions": DECISIONS[:3], "fines": FINES[:3]},
    {"spans": _spans(1.0)[:-1] + [float("nan")]},
    {"kick": 0},
    {"law": CycleLaw(24, 300.0, T / 24, 19e-15, 0.0, 0.0)},
])
def test_prop_part_fails_on_a_missing_or_garbled_input(change):
    arguments = {"spans": _spans(1.0), "decisions": DECISIONS, "fines": FINES, "law": LAW, "kick": 3, **change}
    with pytest.raises(MeasureError):
        loopcompare.prop_part(**arguments)


# intermediate gear

def test_mid_filter_kicks_and_integrates_as_the_gear_does():
    state = MidFilter(integ=(300 << 12) + 3000, sd_acc=2000, kick=64, shift=2)
    assert state.step(1) == (308 + 1, 8)
    assert state.integ == (300 << 12) + 4024 and state.sd_acc == (2000 + 4024) - 4096
    assert state.step(0) == (300 - 8 + 1, 8)
    odd = MidFilter(integ=300 << 12, sd_acc=0, kick=20, shift=4)
    assert odd.step(1) == (302, 12)
    assert odd.step(0) == (298, 4)


def _displacement(scale, sign=1):
    """A transistor run that follows the model with its response scaled, or turned."""
    state = MidFilter(integ=300 << 12, sd_acc=0, kick=64, shift=2)
    phase = -6e-12
    with_step = loopcompare.run_model(LAW, state, (300, 8), phase, 7, 0.0, T)
    without = loopcompare.run_model(LAW, state, (300, 8), phase + 6e-12, 7, 0.0, T)
    own = with_step.displacement - without.displacement
    transistor = without.displacement + scale * sign * own
    return state, np.cumsum(np.r_[0.0, np.full(6, T)]) + transistor, own


def test_step_part_scores_a_run_equal_to_the_model_as_zero():
    state, fb, own = _displacement(1.0)
    error, model, response, transistor = loopcompare.step_part(LAW, state, (300, 8), -6e-12, fb, 6e-12, 0.0, T)
    assert error == pytest.approx(0.0, abs=1e-6)
    assert model.decisions[:2] == [1, 1]
    # one cycle on 308 against 291: two kicks of 8 and the integrator's quarter LSB either way
    assert response[1] == 0.0
    assert response[2] == pytest.approx(24 * 19e-15 * 17, rel=1e-6)
    assert np.max(np.abs(response)) > 3e-12


def test_step_part_scores_twice_the_response_and_the_wrong_sign():
    state, fb, _ = _displacement(2.0)
    assert loopcompare.step_part(LAW, state, (300, 8), -6e-12, fb, 6e-12, 0.0, T)[0] == pytest.approx(100.0, rel=1e-6)
    state, fb, _ = _displacement(1.0, sign=-1)
    assert loopcompare.step_part(LAW, state, (300, 8), -6e-12, fb, 6e-12, 0.0, T)[0] == pytest.approx(200.0, rel=1e-6)


def test_step_part_fails_on_a_missing_or_garbled_input():
    state, fb, _ = _displacement(1.0)
    with pytest.raises(MeasureError):
        loopcompare.step_part(LAW, state, (300, 8), -6e-12, fb[:2], 6e-12, 0.0, T)
    with pytest.raises(MeasureError):
        loopcompare.step_part(LAW, state, (300, 8), -6e-12, np.r_[fb[:-1], np.nan], 6e-12, 0.0, T)
    with pytest.raises(MeasureError):
        loopcompare.step_part(LAW, MidFilter(300 << 12, 0, 0, 2), (300, 8), -6e-12, fb, 0.0, 0.0, T)


def test_response_error_takes_the_largest_gap_in_both_orders():
    own = np.array([0.0, 1.0, 2.0, 1.0])
    assert loopcompare.response_error([0.0, 1.0, 2.5, 1.0], own, own) == pytest.approx(25.0)
    assert loopcompare.response_error([0.0, 1.0, 2.0, 0.5], own, own) == pytest.approx(25.0)
    with pytest.raises(MeasureError):
        loopcompare.response_error([0.0, 1.0, 2.0], own, own)
