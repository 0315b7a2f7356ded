import numpy as np
import pytest

from nookclock import measure
from nookclock.measure import MeasureError


def sine(frequency, phase, stop, step):
    time = np.arange(0.0, stop, step)
    return time, np.sin(2 * np.pi * frequency * time + phase)


# crossings

def test_rising_crossings_of_a_sine():
    time, value = sine(1e9, 0.3, 10e-9, 1e-12)
    edges = measure.crossings(time, value, 0.0, "rise")
    expected = (np.arange(1, 11) - 0.3 / (2 * np.pi)) * 1e-9
    assert edges.size == 10
    assert np.max(np.abs(edges - expected)) < 1e-15


def test_falling_crossings_are_half_a_period_later():
    time, value = sine(1e9, 0.3, 10e-9, 1e-12)
    rise = measure.crossings(time, value, 0.0, "rise")
    fall = measure.crossings(time, value, 0.0, "fall")
    assert np.allclose(fall[1:] - rise[:-1], 0.5e-9, atol=1e-15)
    assert fall[0] < rise[0]


def test_interpolation_between_coarse_samples():
    time = np.array([0.0, 10e-12, 20e-12])
    value = np.array([0.0, 0.7, 0.7])
    assert measure.crossings(time, value, 0.35, "rise") == pytest.approx([5e-12], abs=1e-18)
    assert measure.crossings(time, value, 0.07, "rise") == pytest.approx([1e-12], abs=1e-18)
    assert measure.crossings(time, value, 0.35, "fall").size == 0


def test_both_directions_in_order():
    time = np.array([0, 1, 2, 3, 4], dtype=float)
    value = np.array([0, 1, 0, 1, 0], dtype=float)
    assert list(measure.crossings(time, value, 0.5, "both")) == [0.5, 1.5, 2.5, 3.5]


@pytest.mark.parametrize("time, value", [
    ([0.0], [0.0]),
    ([0.0, 1.0], [0.0]),
    ([0.0, 1.0, 0.5], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0]),
])
def test_garbled_waveform_fails(time, value):
    with pytest.raises(MeasureError):
        measure.crossings(time, value, 0.5)


def test_unknown_direction_fails():
    with pytest.raises(MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "up")


# periods

def test_mean_period_of_a_known_clock():
    edges = 1e-9 + np.arange(40) * 166.667e-12 + 0.2e-12 * (-1) ** np.arange(40)
    assert measure.mean_period(edges) == pytest.approx(166.667e-12, rel=1e-4, abs=0)
    assert measure.periods(edges)[:2] == pytest.approx([166.267e-12, 167.067e-12], rel=1e-6, abs=0)


@pytest.mark.parametrize("edges", [[], [1.0], [1.0, 1.0], [2.0, 1.0], [1.0, np.inf]])
def test_bad_edge_list_fails(edges):
    with pytest.raises(MeasureError):
        measure.periods(edges)


# edge counts

def test_dco_edges_per_fb_cycle():
    dco = np.arange(100) * 1.0
    fb = np.array([0.5, 24.5, 48.5, 71.5])
    assert list(measure.edges_between(dco, fb)) == [24, 24, 23]


def test_edge_on_a_mark_counts_in_the_later_interval():
    assert list(measure.edges_between([1.0, 2.0, 3.0], [1.0, 2.0, 4.0])) == [1, 2]


# phase error

def test_phase_error_sign_fb_minus_reference():
    ref = np.array([4e-9, 8e-9, 12e-9])
    fb = ref + np.array([-3e-12, 5e-12, 0.0])
    errors = measure.phase_errors(fb, ref, window=1e-9)
    assert errors == pytest.approx([-3e-12, 5e-12, 0.0], abs=1e-18)


def test_phase_error_takes_the_nearest_fb_edge_either_side():
    ref = np.array([10.0, 20.0])
    early = measure.phase_errors([9.0, 12.0, 19.0, 22.0], ref, window=5.0)
    late = measure.phase_errors([8.0, 11.0, 18.0, 21.0], ref, window=5.0)
    assert list(early) == [-1.0, -1.0]
    assert list(late) == [1.0, 1.0]


def test_missing_fb_edge_fails():
    ref = np.array([4e-9, 8e-9, 12e-9])
    fb = np.array([4e-9, 12e-9])
    with pytest.raises(MeasureError):
        measure.phase_errors(fb, ref, window=1e-9)


def test_phase_error_window_must_be_positive():
    with pytest.raises(MeasureError):
        measure.phase_errors([1.0], [1.0], window=0.0)


# peak to peak

def test_peak_to_peak_either_order():
    assert measure.peak_to_peak([-2.0, 5.0, 1.0]) == 7.0
    assert measure.peak_to_peak([5.0, 1.0, -2.0]) == 7.0
    assert measure.peak_to_peak([3.0, 3.5]) == 0.5


@pytest.mark.parametrize("values", [[], [1.0], [1.0, np.nan]])
def test_peak_to_peak_needs_two_finite_values(values):
    with pytest.raises(MeasureError):
        measure.peak_to_peak(values)


# prop kicks

def test_prop_kick_signs():
    rest = 0x00FF
    slower = 0x07FF
    faster = 0x001F
    assert list(measure.prop_kicks([rest, slower, faster])) == [0, 3, -3]
    assert measure.thermometer_units(0x7FFF) == 15
    assert measure.thermometer_units(0) == 0


@pytest.mark.parametrize("code", [0x00FE, 0x0101, 0x8000, -1])
def test_prop_code_that_is_no_thermometer_fails(code):
    with pytest.raises(MeasureError):
        measure.thermometer_units(code)


def test_window_mean_of_a_ramp_with_ends_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 10.0, 20.0, 30.0])
    assert measure.window_mean(time, value, 0.5, 2.5) == pytest.approx(15.0, rel=1e-12, abs=0)
    assert measure.window_mean(time, value, 2.0, 3.0) == pytest.approx(25.0, rel=1e-12, abs=0)


@pytest.mark.parametrize("time, value, begin, end", [
    ([0.0, 1.0], [1.0], 0.0, 1.0),
    ([0.0, 1.0], [1.0, np.nan], 0.0, 1.0),
    ([1.0, 0.0], [1.0, 2.0], 0.0, 1.0),
    ([0.0, 1.0], [1.0, 2.0], 0.5, 0.5),
    ([0.0, 1.0], [1.0, 2.0], 0.5, 1.5),
])
def test_window_mean_refuses_garbled_input(time, value, begin, end):
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, value, begin, end)
