import numpy as np
import pytest

from nookclock import model, model_cocotb


@pytest.fixture(scope="module")
def response(tmp_path_factory):
    params = model.Parameters.nominal("tt")
    band, fine = params.dco.band_for(model.REF_PERIOD / 24)
    whole = int(fine)
    return model_cocotb.phase_step_response(params, band, whole, fine - whole, phase=0.0,
                                            steps=((8, 6e-12), (10, -6e-12)), cycles=14,
                                            folder=tmp_path_factory.mktemp("step"))


def test_reference_steps_move_the_phase_error(response):
    error = response["phase_error"]
    assert np.all(np.abs(error[:8]) < 2e-12)
    # fb minus reference: a reference 6 ps late reads fb 6 ps early, and the other way round
    assert error[8] == pytest.approx(error[7] - 6e-12, abs=1e-12)
    assert error[10] == pytest.approx(error[9] + 12e-12, abs=1e-12)


def test_decisions_follow_the_steps_and_draw_kicks_of_their_sign(response):
    early, prop = response["early"], response["prop"]
    assert list(early[8:10]) == [1, 1]
    assert list(early[10:]) == [0, 0, 0, 0]
    assert 0 < np.sum(np.diff(early[:8]) != 0)
    # a decision at edge k sets the kick from edge k + 1: early (fb ahead) slows the DCO
    for k in range(1, 14):
        assert prop[k] == (3 if early[k - 1] else -3)


def test_fb_period_follows_the_kicks(response):
    # least squares of the fb period on prop units and fine code, against 24 DCO periods of one prop unit
    period, prop, fine = response["fb_period"], response["prop"], response["fine"]
    design = np.column_stack([np.ones(prop.size), prop, fine - fine.mean()])
    gain = np.linalg.lstsq(design, period, rcond=None)[0][1]
    assert gain == pytest.approx(model.Parameters.nominal("tt").dco.prop_unit * model.REF_PERIOD, rel=0.1)


def test_step_response_needs_a_folder():
    with pytest.raises(model.ModelError):
        model_cocotb.phase_step_response(model.Parameters.nominal("tt"), 100, 256)
