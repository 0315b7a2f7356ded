import numpy as np
import pytest

from nookclock import deck
from nookclock.deck import DesignFailure
from nookclock.measure import MeasureError
from nookclock.spice import SimulationError


# bias check after a start-up

def running(corner="ff", **nodes):
    point = {node: (low + high) / 2 for node, (low, high) in deck.BIAS_WINDOWS[corner].items()}
    point.update(nodes)
    return point


def test_reference_in_its_running_state_passes():
    for corner in ("tt", "ss", "ff"):
        deck.reference_state(running(corner), corner)


@pytest.mark.parametrize("node, value", [("vbp", 0.218), ("vbp", 0.735), ("vbn", 0.0), ("xiref.sn", 0.4),
                                         ("vbp", float("nan"))])
def test_reference_in_a_wrong_state_fails(node, value):
    with pytest.raises(DesignFailure):
        deck.reference_state(running(**{node: value}), "ff")


def test_reference_without_its_nodes_fails():
    point = running()
    del point["xiref.sn"]
    with pytest.raises(SimulationError):
        deck.reference_state(point, "ff")
    with pytest.raises(SimulationError):
        deck.reference_state(running(), "nokit")


def test_settled_change_of_a_decaying_bias():
    time = np.linspace(0, 150e-9, 3001)
    level = 0.330 - 2e-3 * np.exp(-time / 20e-9)
    expected = 2e-3 * (np.exp(-140 / 20) - np.exp(-150 / 20))
    assert deck.settled_change(time, level, 150e-9) == pytest.approx(expected, rel=1e-3)
    assert deck.settled_change(time, 0.660 - level, 150e-9) == pytest.approx(-expected, rel=1e-3)


def test_settled_change_of_a_short_run_fails():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasureError):
        deck.settled_change(time, np.zeros(101), 150e-9)
    with pytest.raises(MeasureError):
        deck.settled_change(time[95:], np.zeros(6), 100e-9)
