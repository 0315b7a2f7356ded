"""Known answers of the trace figures used by the loop benches."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "rtl"))
from trace_figures import (block_sums, first_cycle, gear_kicks, gear_sequence, longest_run,  # noqa: E402
                           settled_from, slipped_step_downs, tracking_bandwidth_hz, window_margins)


def test_one_sided_decisions_sum_to_the_window():
    early = np.ones(300, dtype=int)
    assert window_margins(early, np.full(300, 100.0)) == (256, 0)


def test_late_decisions_count_as_negative():
    early = np.zeros(100, dtype=int)
    early[:10] = 1
    assert window_margins(early, np.full(100, 100.0))[0] == 80


def test_alternating_decisions_stay_at_one():
    early = np.tile([1, 0], 200)
    assert window_margins(early, np.full(400, 7.5)) == (1, 0)


def test_slew_within_a_window_either_direction():
    ramp = 100.0 + 0.1 * np.arange(256)
    assert window_margins(np.tile([1, 0], 128), ramp)[1] == 25
    assert window_margins(np.tile([1, 0], 128), ramp[::-1])[1] == 25


def test_slew_restarts_at_each_window():
    # 0.05 LSB a cycle is 12.8 LSB a window, never 25 from one start
    ramp = 100.0 + 0.05 * np.arange(512)
    assert window_margins(np.tile([1, 0], 256), ramp)[1] == 13


@pytest.mark.parametrize("early, integ", [([], []), ([1, 0], [1.0]), ([1, 2], [1.0, 1.0]),
                                          ([1, 0], [1.0, float("nan")])])
def test_garbled_traces_fail(early, integ):
    with pytest.raises(ValueError):
        window_margins(early, integ)


def test_gear_sequence_and_first_cycle():
    gears = [0, 0, 0, 1, 1, 2, 2, 1, 2]
    assert gear_sequence(gears) == [(0, 0), (3, 1), (5, 2), (7, 1), (8, 2)]
    assert first_cycle([0, 0, 1, 1]) == 2
    assert first_cycle([0, 0]) is None
    with pytest.raises(ValueError):
        gear_sequence([])


def test_block_sums_take_whole_windows():
    early = np.array([1] * 64 + [1, 0] * 32 + [0] * 10)
    assert block_sums(early, 64) == 64
    assert block_sums(early[64:128], 64) == 0
    assert block_sums(np.array([0] * 50 + [1] * 14), 64) == 36
    with pytest.raises(ValueError):
        block_sums(early[:10], 64)
    with pytest.raises(ValueError):
        block_sums(np.array([2] * 64), 64)


def kick_trace(kicks_lsb, prop_kicks, gears, classes, seed=0):
    """Codes of a filter holding kicks about a slowly moving integrator."""
    rng = np.random.default_rng(seed)
    early, fine, prop, integ = [], [], [], []
    value = 200.3
    previous = 1
    for kick, rest in zip(kicks_lsb, prop_kicks):
        decision = int(rng.integers(0, 2))
        value += 0.37
        sign = 1 if previous else -1
        carry = int(rng.integers(0, 2))
        early.append(decision)
        integ.append(value)
        fine.append(int(np.floor(value)) + carry + sign * kick)
        prop.append(8 + sign * rest)
        previous = decision
    return early, fine, prop, integ, gears, classes


def test_gear_kicks_of_a_known_ladder():
    kicks = [32] * 20 + [8] * 20 + [2] * 20 + [0] * 20 + [0] * 20
    rests = [0] * 60 + [4] * 20 + [3] * 20
    gears = [0] * 20 + [1] * 20 + [2] * 20 + [3] * 20 + [4] * 20
    classes = [0] * 20 + [1] * 60 + [2] * 20
    assert gear_kicks(*kick_trace(kicks, rests, gears, classes), tracking_class=2) == [
        (0, 256), (1, 64), (2, 16), (3, 4), (4, 3)]


def test_gear_kicks_tell_a_large_kick_from_a_small_one():
    # a factor of 2 in the kick must show
    small = gear_kicks(*kick_trace([4] * 30, [0] * 30, [1] * 30, [1] * 30), tracking_class=2)
    large = gear_kicks(*kick_trace([8] * 30, [0] * 30, [1] * 30, [1] * 30), tracking_class=2)
    assert small == [(1, 32)] and large == [(1, 64)]


def test_gear_kicks_refuse_garbled_traces():
    early, fine, prop, integ, gears, classes = kick_trace([4] * 10, [0] * 10, [1] * 10, [1] * 10)
    with pytest.raises(ValueError):
        gear_kicks(early[:-1], fine, prop, integ, gears, classes, tracking_class=2)
    integ[3] = float("nan")
    with pytest.raises(ValueError):
        gear_kicks(early, fine, prop, integ, gears, classes, tracking_class=2)


def test_slipped_step_downs():
    gears = [0] * 20 + [1] * 20 + [2] * 20
    slips = [0] * 60
    assert slipped_step_downs(gears, slips) == []
    slips[30] = 2
    assert slipped_step_downs(gears, slips) == [40]
    # a slip 17 cycles before a step is outside its window, 16 cycles before is inside
    slips[3] = 1
    assert slipped_step_downs(gears, slips) == [40]
    slips[4] = 1
    assert slipped_step_downs(gears, slips) == [20, 40]
    with pytest.raises(ValueError):
        slipped_step_downs(gears, slips[:-1])


def test_settled_from_known_answer():
    phase = np.zeros(300)
    integ = np.full(300, 100.0)
    phase[120] = 12.0
    integ[150] = 97.0
    assert settled_from(phase, integ, 100, 300) == 51
    assert settled_from(phase, integ, 160, 300) == 0
    # a phase of -10.5 ps is outside as well, and a missing fb edge (nan) too
    phase[200] = -10.5
    assert settled_from(phase, integ, 100, 300) == 101
    phase[210] = np.nan
    assert settled_from(phase, integ, 100, 300) == 111


def test_settled_from_never_settled_and_garbled():
    phase = np.zeros(200)
    integ = np.full(200, 50.0)
    phase[-1] = 20.0
    assert settled_from(phase, integ, 0, 200) is None
    with pytest.raises(ValueError):
        settled_from(phase[:-1], integ, 0, 199)
    with pytest.raises(ValueError):
        settled_from(phase, integ, 150, 200)


def first_order_follower(noise, pole: float, sign: float = -1.0):
    phase = np.zeros_like(noise)
    for k in range(1, noise.size):
        phase[k] = pole * phase[k - 1] + (1 - pole) * sign * noise[k - 1]
    return phase


def test_tracking_bandwidth_known_answer():
    noise = np.random.default_rng(3).standard_normal(40000)
    # |H| of a one-pole follower falls 3 dB where cos(w) = 1 - (1 - a)^2 / (2 a)
    for pole in (0.9, 0.95):
        expected = np.arccos(1 - (1 - pole) ** 2 / (2 * pole)) * 250e6 / (2 * np.pi)
        found = tracking_bandwidth_hz(noise, first_order_follower(noise, pole))
        assert found == pytest.approx(expected, rel=0.1)


def test_tracking_bandwidth_refuses_a_wrong_sign_and_garbled_input():
    noise = np.random.default_rng(4).standard_normal(8192)
    with pytest.raises(ValueError):
        tracking_bandwidth_hz(noise, first_order_follower(noise, 0.9, sign=1.0))
    with pytest.raises(ValueError):
        tracking_bandwidth_hz(noise[:1000], first_order_follower(noise, 0.9)[:1000])
    garbled = first_order_follower(noise, 0.9)
    garbled[100] = np.nan
    with pytest.raises(ValueError):
        tracking_bandwidth_hz(noise, garbled)
    with pytest.raises(ValueError):
        tracking_bandwidth_hz(np.zeros(8192), garbled)


@pytest.mark.parametrize("first, second", [(1, 0), (0, 1)])
def test_longest_run_of_either_sign(first, second):
    early = np.array([first] * 3 + [second] * 7 + [first] * 5 + [second])
    assert longest_run(early) == 7
    assert longest_run(early[::-1]) == 7
    assert longest_run(np.tile([1, 0], 10)) == 1
    assert longest_run(np.full(9, first)) == 9


@pytest.mark.parametrize("early", [[], [0, 2, 1], [0.5, 1.0]], ids=["empty", "two", "fraction"])
def test_longest_run_rejects_a_garbled_trace(early):
    with pytest.raises(ValueError):
        longest_run(np.array(early))
