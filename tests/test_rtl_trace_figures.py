"""Known answers of the trace figures used by the loop benches."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "rtl"))
from trace_figures import first_cycle, gear_sequence, window_margins  # noqa: E402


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
