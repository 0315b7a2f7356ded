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


@pytest.fixture(scope="module")
def cold_n24(tmp_path_factory):
    """A cold start at N = 24 on the nominal model: its search trials stop the ring with fb edges still due."""
    params = model.Parameters.nominal("tt")
    case = model_cocotb.Case("cold", 700, writes=[(0, model_cocotb.RATIO, 24), (0, model_cocotb.CTRL, 1)],
                             seed=3)
    return model_cocotb.run(params, [case], tmp_path_factory.mktemp("cold"))[0]


def test_fb_pin_follows_the_model_through_trial_stops(cold_n24):
    trace = cold_n24
    stops = np.count_nonzero(np.diff(trace.running) < 0)
    assert stops >= 8
    clear = trace.fb_near == 0
    assert np.array_equal(trace.fb_pin[clear], trace.fb_model[clear])


def test_status_bits_are_read_on_read_cycles(cold_n24):
    assert np.array_equal(cold_n24.cal_fail, cold_n24.cal_fail_reg)


def test_stop_drops_an_fb_edge_still_due():
    params = model.Parameters.nominal("tt").quiet()
    codes = model.Codes(100, 256, ratio=8)
    probe = model.Model(params)
    probe.release(0.0, codes)
    probe.run_to(40e-9)
    rise = probe.fb_rises[-1]

    # the edge that ends the count comes before the stop, its fb rise after it
    m = model.Model(params)
    m.release(0.0, codes)
    stop = rise - params.mmd.fb_delay / 2
    m.stop(stop)
    assert all(time <= stop for time in m.fb_rises)
    assert len(m.fb_rises) == len(m.fb_falls)
    levels = [level for _, level in m.fb_events]
    times = [time for time, _ in m.fb_events]
    assert levels == [1, 0] * (len(levels) // 2)
    assert times == sorted(times)
    assert not m.fb_high(stop + 1e-12)


@pytest.mark.parametrize("wr, address, expected", [(0, model_cocotb.STATUS, 0x55), (1, model_cocotb.STATUS, 0x9),
                                                    (1, model_cocotb.RATIO, 0x9), (0, model_cocotb.RATIO, 0x9)])
def test_status_word_keeps_the_last_read_on_other_cycles(wr, address, expected):
    assert model_cocotb.status_word(wr, address, 0x55, 0x9) == expected
