import math

import numpy as np
import pytest
from scipy import signal

from nookclock import tracking
from nookclock.measure import MeasureError

STEP = 4e-9


# jitter transfer and the loop fit

def loop_runs(gain, ratio, runs=8, count=40_000, walk=0.7, stimulus=1.0, seed=3, scale=1.0):
    """The linearised loop driven by a white reference stimulus, with a DCO random walk of its own.

    fb phase = L (reference - fb phase) + walk, L = gain z^-2 (1 + ratio / (1 - z^-1)) / (1 - z^-1)."""
    rng = np.random.default_rng(seed)
    below = [1.0, -2.0, 1.0 + gain * (1 + ratio), -gain]
    pairs = []
    for _ in range(runs):
        x = stimulus * rng.standard_normal(count)
        noise = walk * rng.standard_normal(count)
        y = signal.lfilter([0.0, 0.0, gain * (1 + ratio), -gain], below, x) + signal.lfilter([1.0, -1.0], below, noise)
        pairs.append((x[500:], scale * y[500:]))
    return pairs


def test_loop_corner_of_a_slow_loop_is_its_first_order_corner():
    # a small proportional gain alone is a first-order loop with its corner at gain / (2 pi T)
    assert tracking.loop_corner(0.01, 0.0, STEP) == pytest.approx(0.01 / (2 * math.pi * STEP), rel=0.03)


@pytest.mark.parametrize("gain, ratio", [(0.05, 0.08), (0.12, 0.05)])
def test_bandwidth_of_a_known_loop_under_its_own_noise(gain, ratio):
    found = tracking.bandwidth(loop_runs(gain, ratio), STEP)
    assert found.bandwidth == pytest.approx(tracking.loop_corner(gain, ratio, STEP), rel=0.08)
    assert found.gain == pytest.approx(gain, rel=0.1)
    assert found.misfit < 1.5


def test_bandwidth_fit_sees_the_loop_through_the_welch_window():
    # with little noise the Hann window's smoothing of the integral path's peak is the largest error left
    found = tracking.bandwidth(loop_runs(0.05, 0.08, runs=2, walk=0.05), STEP)
    assert found.bandwidth == pytest.approx(tracking.loop_corner(0.05, 0.08, STEP), rel=0.02)
    assert found.ratio == pytest.approx(0.08, rel=0.05)


def test_bandwidth_follows_a_doubled_gain():
    low = tracking.bandwidth(loop_runs(0.05, 0.08), STEP).bandwidth
    high = tracking.bandwidth(loop_runs(0.10, 0.08), STEP).bandwidth
    expected = tracking.loop_corner(0.10, 0.08, STEP) / tracking.loop_corner(0.05, 0.08, STEP)
    assert expected > 1.5
    assert high / low == pytest.approx(expected, rel=0.1)


def test_a_response_of_the_wrong_sign_is_no_bandwidth():
    with pytest.raises(MeasureError):
        tracking.bandwidth(loop_runs(0.05, 0.08, scale=-1.0), STEP)


def test_a_response_that_does_not_follow_the_stimulus_is_no_bandwidth():
    runs = [(x, np.random.default_rng(9).permutation(y)) for x, y in loop_runs(0.05, 0.08, runs=2)]
    with pytest.raises(MeasureError):
        tracking.bandwidth(runs, STEP)


def test_jitter_transfer_fails_on_garbled_input():
    x, y = loop_runs(0.05, 0.08, runs=1)[0]
    with pytest.raises(MeasureError):
        tracking.jitter_transfer([], STEP)
    with pytest.raises(MeasureError):
        tracking.jitter_transfer([(x[:500], y[:500])], STEP)
    with pytest.raises(MeasureError):
        tracking.jitter_transfer([(x, y[:-1])], STEP)
    bad = y.copy()
    bad[1000] = np.nan
    with pytest.raises(MeasureError):
        tracking.jitter_transfer([(x, bad)], STEP)
    with pytest.raises(MeasureError):
        tracking.jitter_transfer([(np.zeros_like(x), y)], STEP)


def test_first_crossing_of_a_first_order_response():
    rng = np.random.default_rng(4)
    x = rng.standard_normal(60_000)
    pole = math.exp(-2 * math.pi * 3e6 * STEP)
    y = signal.lfilter([1 - pole], [1, -pole], x)
    assert tracking.first_crossing(tracking.jitter_transfer([(x, y)], STEP)) == pytest.approx(3e6, rel=0.12)
    assert tracking.first_crossing(tracking.jitter_transfer([(x, x)], STEP)) is None


# lock detector windows

def windows(early, integ=None, band=None, lock_window=64):
    early = np.asarray(early, dtype=float)
    integ = np.full(early.size, 256.5) if integ is None else integ
    band = np.full(early.size, 40) if band is None else band
    return tracking.window_statistics(early, integ, band, lock_window)


def test_window_sums_of_one_sided_and_alternating_decisions():
    found = windows(np.ones(512))
    assert list(found.lock) == [64] * 8
    assert list(found.loss) == [256, 256]
    found = windows(np.tile([1, 0], 256))
    assert list(found.lock) == [0] * 8
    assert list(found.loss) == [1, 1]
    assert list(windows(np.zeros(256)).lock) == [64] * 4


def test_loss_window_takes_the_largest_partial_sum_not_the_last():
    early = np.concatenate([np.ones(100), np.zeros(156)])
    found = windows(early)
    assert list(found.loss) == [100]
    assert list(found.lock) == [64, 8, 64, 64]
    found = windows(early[::-1])
    assert list(found.loss) == [156]


def test_slew_counts_whole_lsb_from_the_first_cycle_of_the_window():
    integ = 300.5 + np.arange(512) / 16
    found = windows(np.ones(512), integ=integ)
    assert list(found.slew) == [16, 16]
    found = windows(np.ones(512), integ=integ[::-1])
    assert list(found.slew) == [16, 16]
    assert list(windows(np.ones(256), integ=np.full(256, 300.9)).slew) == [0]
    there_and_back = 300.5 + np.concatenate([np.arange(128), np.arange(128)[::-1]]) / 16
    assert list(windows(np.ones(256), integ=there_and_back).slew) == [8]


def test_window_statistics_fail_on_garbled_input():
    with pytest.raises(MeasureError):
        windows(np.full(256, 0.5))
    with pytest.raises(MeasureError):
        windows(np.ones(100))
    with pytest.raises(MeasureError):
        windows(np.ones(256), integ=np.full(255, 300.0))
    integ = np.full(256, 300.0)
    integ[7] = np.nan
    with pytest.raises(MeasureError):
        windows(np.ones(256), integ=integ)
    band = np.full(256, 40)
    band[200:] = 41
    with pytest.raises(MeasureError):
        windows(np.ones(256), band=band)


# tails

def exponential_maxima(scale, count=8000, seed=5):
    return np.floor(np.random.default_rng(seed).exponential(scale, count))


def test_tail_level_of_a_known_exponential():
    # P(M > m) = exp(-(m + 1) / 5), so 1e-4 is first reached at m = 46
    tail = tracking.fit_tail(exponential_maxima(5.0))
    assert abs(tail.level(1e-4, high=False) - 46) <= 3
    level = tail.level(1e-4)
    assert tail.exceedance(level) <= 1e-4 < tail.exceedance(level - 1)
    assert level >= tail.level(1e-4, high=False)


def test_tail_level_doubles_with_the_scale_and_keeps_its_lattice():
    low = tracking.fit_tail(exponential_maxima(5.0)).level(1e-4, high=False)
    high = tracking.fit_tail(exponential_maxima(10.0)).level(1e-4, high=False)
    assert high / low == pytest.approx(92 / 46, rel=0.1)
    even = tracking.fit_tail(2 * exponential_maxima(5.0), step=2).level(1e-4, high=False)
    assert even % 2 == 0 and abs(even - 92) <= 6


def test_tail_fit_fails_on_garbled_input():
    with pytest.raises(MeasureError):
        tracking.fit_tail([])
    with pytest.raises(MeasureError):
        tracking.fit_tail(np.append(exponential_maxima(5.0), np.nan))
    with pytest.raises(MeasureError):
        tracking.fit_tail(np.append(exponential_maxima(5.0), -1.0))
    with pytest.raises(MeasureError):
        tracking.fit_tail(2 * exponential_maxima(5.0) + 1, step=2)
    with pytest.raises(MeasureError):
        tracking.fit_tail(exponential_maxima(5.0, count=15))
    tail = tracking.fit_tail(exponential_maxima(5.0))
    with pytest.raises(MeasureError):
        tail.level(0.5)
    with pytest.raises(MeasureError):
        tail.level(0.0)


# settings in the RTL

def test_reset_gear_and_thresholds_read_from_the_rtl(tmp_path):
    assert tracking.reset_gear() == (3, 4)
    found = tracking.lock_thresholds()
    assert set(found) == {"LOCK_WINDOW", "LOCK_DSUM", "DSUM_LIMIT", "SLEW_LIMIT"}
    assert found["LOCK_DSUM"] < found["LOCK_WINDOW"]
    garbled = tmp_path / "nc_regs.sv"
    garbled.write_text("localparam logic [2:0] TRACK_KICK_RESET = 3'd3;\n")
    with pytest.raises(MeasureError):
        tracking.reset_gear(garbled)
    with pytest.raises(MeasureError):
        tracking.lock_thresholds(garbled)


def test_lockdet_defaults_agree_with_nc_ctrl():
    text = (tracking.ROOT / "rtl" / "nc_lockdet.sv").read_text()
    for name, value in tracking.lock_thresholds().items():
        assert f"parameter int {name}" in text
        assert tracking.lock_thresholds(tracking.ROOT / "rtl" / "nc_lockdet.sv")[name] == value
