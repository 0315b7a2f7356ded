import importlib.util
from pathlib import Path

import numpy as np
import pytest

SOURCE = Path(__file__).resolve().parent.parent / "benches" / "iref" / "iref.py"
spec = importlib.util.spec_from_file_location("iref_bench", SOURCE)
iref = importlib.util.module_from_spec(spec)
spec.loader.exec_module(iref)
MeasureError = iref.MeasureError

NS = 1e-9


def exponential(tau, start=10 * NS, stop=200 * NS, final=5e-6, step=0.05 * NS):
    time = np.linspace(0.0, stop, int(round(stop / step)) + 1)
    value = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))
    return time, value


# window_mean

def test_window_mean_of_a_ramp():
    time = np.linspace(0, 100 * NS, 1001)
    value = time / NS
    assert iref.window_mean(time, value, 60 * NS, 10 * NS) == pytest.approx(55.0, abs=1e-9)
    assert iref.window_mean(time, value, 60 * NS, 20 * NS) == pytest.approx(50.0, abs=1e-9)


def test_window_mean_between_uneven_samples():
    time = np.array([0.0, 1.0, 4.0, 10.0]) * NS
    value = np.array([0.0, 1.0, 4.0, 10.0])
    assert iref.window_mean(time, value, 10 * NS, 8 * NS) == pytest.approx(6.0, abs=1e-12)


@pytest.mark.parametrize("time, value, end", [
    ([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 3.0),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 0.3),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 2.0], 2.0),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], 2.0),
    ([0.0, 1.0], [0.0], 1.0),
])
def test_window_mean_refuses_bad_input(time, value, end):
    with pytest.raises(MeasureError):
        iref.window_mean(np.array(time), np.array(value), end, 0.4)


# settling_time

def test_settling_of_an_exponential():
    tau = 5 * NS
    time, value = exponential(tau)
    settle = iref.settling_time(time, value, 10 * NS, 200 * NS, 5e-6, 0.02)
    assert settle == pytest.approx(tau * np.log(50), rel=2e-3)


def test_settling_scales_with_the_time_constant():
    short = iref.settling_time(*exponential(5 * NS), 10 * NS, 200 * NS, 5e-6)
    long = iref.settling_time(*exponential(10 * NS), 10 * NS, 200 * NS, 5e-6)
    assert long / short == pytest.approx(2.0, rel=5e-3)


def test_settling_counts_from_the_given_start():
    time, value = exponential(5 * NS, start=30 * NS)
    assert iref.settling_time(time, value, 30 * NS, 200 * NS, 5e-6) == pytest.approx(5 * NS * np.log(50), rel=2e-3)
    assert iref.settling_time(time, value, 10 * NS, 200 * NS, 5e-6) == pytest.approx(20 * NS + 5 * NS * np.log(50), rel=2e-3)


def test_a_late_excursion_sets_the_settling_time():
    time, value = exponential(2 * NS)
    bump = (time > 80 * NS) & (time < 90 * NS)
    value = np.where(bump, 5e-6 * 1.05, value)
    settle = iref.settling_time(time, value, 10 * NS, 200 * NS, 5e-6)
    assert 79.9 * NS < settle < 80.1 * NS


def test_settling_of_a_negative_signal_falling_to_its_final():
    time, value = exponential(5 * NS, final=-3e-6)
    assert iref.settling_time(time, value, 10 * NS, 200 * NS, -3e-6) == pytest.approx(5 * NS * np.log(50), rel=2e-3)


def test_a_signal_that_starts_inside_settles_at_once():
    time = np.linspace(0, 100 * NS, 101)
    value = np.full(time.shape, 1.0)
    assert iref.settling_time(time, value, 10 * NS, 100 * NS, 1.01) == 0.0


def test_a_signal_still_outside_at_the_end_fails():
    time, value = exponential(50 * NS, stop=100 * NS)
    with pytest.raises(MeasureError):
        iref.settling_time(time, value, 10 * NS, 100 * NS, 5e-6)


@pytest.mark.parametrize("final, start, end", [(0.0, 10 * NS, 100 * NS), (np.nan, 10 * NS, 100 * NS),
                                               (5e-6, 10 * NS, 300 * NS), (5e-6, 100 * NS, 50 * NS)])
def test_settling_refuses_what_it_cannot_measure(final, start, end):
    time, value = exponential(5 * NS)
    with pytest.raises(MeasureError):
        iref.settling_time(time, value, start, end, final)


def test_settling_refuses_samples_that_are_not_finite():
    time, value = exponential(5 * NS)
    value[100] = np.nan
    with pytest.raises(MeasureError):
        iref.settling_time(time, value, 10 * NS, 200 * NS, 5e-6)


# errors and the worst of them

def test_relative_error_sign_and_size():
    assert iref.relative_error(2.2, 2.0) == pytest.approx(0.1)
    assert iref.relative_error(1.0, 2.0) == pytest.approx(-0.5)
    with pytest.raises(MeasureError):
        iref.relative_error(1.0, 0.0)
    with pytest.raises(MeasureError):
        iref.relative_error(np.nan, 1.0)


def test_worst_keeps_the_sign_in_either_order():
    assert iref.worst({"dip_p": 0.01, "ramp_n": -0.03}) == ("ramp_n", -0.03)
    assert iref.worst({"ramp_n": -0.03, "dip_p": 0.01}) == ("ramp_n", -0.03)
    assert iref.worst({"op_p": 0.02, "op_n": -0.001}) == ("op_p", 0.02)
    assert iref.worst({"op_n": -0.001, "op_p": 0.02}) == ("op_p", 0.02)
    with pytest.raises(MeasureError):
        iref.worst({})


# stimulus

def test_schedule_dips_to_the_floor_and_ramps_over_a_microsecond():
    supply, enable = iref.schedules(0.7)
    points = np.array(supply[4:-1].split(), dtype=float).reshape(-1, 2)
    assert points[:, 1].min() == pytest.approx(0.0)
    assert sorted(set(points[:, 1]))[1] == pytest.approx(iref.DIP_SUPPLY)
    rising = [(a, b) for a, b in zip(points, points[1:]) if a[1] == 0 and b[1] == pytest.approx(0.7)]
    assert len(rising) == 1 and rising[0][1][0] - rising[0][0][0] == pytest.approx(1e-6)
    enable_points = np.array(enable[4:-1].split(), dtype=float).reshape(-1, 2)
    low_enable = enable_points[np.isclose(enable_points[:, 0], iref.LOW_ENABLE + iref.EDGE, rtol=1e-9, atol=0)]
    assert low_enable[0, 1] == pytest.approx(iref.LOW_SUPPLY)


def test_pwl_times_must_rise():
    with pytest.raises(iref.SimulationError):
        iref.pwl([(0, 0.7), (1e-9, 0.7), (1e-9, 0.0)])
