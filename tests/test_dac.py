import math
import re

import numpy as np
import pytest

from nookclock import dac, deck
from nookclock.deck import Codes, DesignFailure
from nookclock.measure import MeasureError
from nookclock.spice import SimulationError


def ideal_dac(bit0=1e-6, unit=32, top=600e-6):
    """Helper current of a DAC whose bits weigh 1, 2, 4, 8, 16 and whose units weigh unit."""
    codes = np.arange(dac.CODES)
    return top - bit0 * ((codes & 31) + unit * (codes >> 5))


def sweep_of(current, count):
    """A sweep in quarter steps whose whole points carry current."""
    sweep = np.arange(0, (count - 1) / dac.STEP + 1) * dac.STEP
    values = np.interp(sweep, np.arange(count), current)
    return sweep, values


def vectors(fall, rise, count):
    sweep, fall_values = sweep_of(fall, count)
    _, rise_values = sweep_of(rise, count)
    return {"v-sweep": sweep, "i(vfall)": -fall_values, "i(vrise)": rise_values}


def evaluate(expression, code, units, vdd=1.0):
    """Value of a line expression, read as ngspice reads it."""
    text = expression.replace("v(vdd)", repr(vdd)).replace("v(code)", repr(float(code)))
    text = text.replace("v(units)", repr(float(units)))
    text = re.sub(r"\bu\(", "step(", text)
    return eval(text, {"floor": math.floor, "min": min, "max": max, "step": lambda x: 1.0 if x > 0 else 0.0})


# code lines

def test_lines_follow_the_logic_code_meaning():
    lines = dac.line_expressions()
    for fine in range(dac.CODES):
        expected = Codes(0, fine, fine % 16).levels()
        for name, expression in lines.items():
            if name.startswith("prop"):
                continue
            assert evaluate(expression, fine, 8) == expected[name], (fine, name)
    for units in range(16):
        expected = Codes(0, 0, units).levels()
        for k in range(15):
            assert evaluate(lines[f"prop{k}"], 0, units) == expected[f"prop{k}"], (units, k)


def test_lines_move_between_codes_not_at_them():
    line = dac.line_expressions()["fine_t0"]
    assert evaluate(line, 31.0, 8) == 0.0
    assert evaluate(line, 31.25, 8) == 0.0
    assert evaluate(line, 31.5, 8) == pytest.approx(0.5)
    assert evaluate(line, 31.75, 8) == 1.0


# steps

def test_ideal_dac_steps_evenly():
    ratios = dac.step_ratios(ideal_dac())
    assert ratios.min() == pytest.approx(1.0, rel=1e-9)
    assert ratios.max() == pytest.approx(1.0, rel=1e-9)


def test_light_unit_steps_back_at_every_carry():
    ratios = dac.step_ratios(ideal_dac(unit=30))
    mean = (15 * 30 + 31) / 511
    carries = np.arange(31, 480, 32)
    assert ratios[carries] == pytest.approx(np.full(carries.size, -1 / mean), rel=1e-9)
    assert np.sum(ratios < 0) == 15


def test_backwards_dac_gives_negative_steps():
    current = ideal_dac()
    ratios = dac.step_ratios(current[::-1])
    assert ratios.max() == pytest.approx(-1.0, rel=1e-9)


def test_flat_dac_fails():
    with pytest.raises(MeasureError):
        dac.step_ratios(np.ones(dac.CODES))


def test_worst_step_picks_the_worse_helper_in_either_order():
    good = ideal_dac()
    bad = ideal_dac().copy()
    bad[101:] += 1.5e-6
    for order in (("fall", "rise"), ("rise", "fall")):
        currents = {order[0]: good, order[1]: bad}
        ratio, code, edge = dac.worst_step(currents)
        assert edge == order[1]
        assert code == 100
        assert ratio == pytest.approx(-0.5 / ((bad[0] - bad[-1]) / 511 / 1e-6), rel=1e-9)


def test_worst_step_picks_the_worse_code_in_either_order():
    for early, late in ((-2e-6, -1e-6), (-1e-6, -2e-6)):
        current = ideal_dac().copy()
        current[51:] -= early + 1e-6
        current[301:] -= late + 1e-6
        ratio, code, _ = dac.worst_step({"fall": current})
        assert code == (50 if early < late else 300)


# weights

def test_weights_of_an_ideal_dac():
    weights = dac.bit_weights(ideal_dac(bit0=2e-7))
    assert np.array(weights) / weights[0] == pytest.approx([1, 2, 4, 8, 16, 32], rel=1e-9)
    assert weights[0] == pytest.approx(2e-7, rel=1e-9, abs=0)


def test_weights_catch_a_doubled_bit():
    codes = np.arange(dac.CODES)
    current = 600e-6 - 1e-6 * ((codes & 29) + 4 * (codes >> 1 & 1) + 32 * (codes >> 5))
    weights = np.array(dac.bit_weights(current))
    assert weights[1] / weights[0] == pytest.approx(4.0, rel=1e-9)


def test_prop_unit_against_the_local_bit0():
    units = 100e-6 - 0.125e-6 * np.arange(16)
    assert dac.prop_unit(units) / dac.local_bit0(ideal_dac(), 256) == pytest.approx(0.125, rel=1e-9)


# whole figures

def test_figures_of_an_ideal_load():
    fine = vectors(ideal_dac(), ideal_dac(bit0=0.9e-6), dac.CODES)
    prop = vectors(50e-6 - 0.25e-6 * np.arange(16), 50e-6 - 0.25e-6 * np.arange(16), 16)
    result, _ = dac.figures(fine, prop)
    assert result["worst_step_ratio"] == pytest.approx(1.0, rel=1e-6)
    assert result["wrong_way_steps"] == 0
    assert result["unit"] == pytest.approx(32.0, rel=1e-6)
    assert result["bit4"] == pytest.approx(16.0, rel=1e-6)
    assert result["prop_unit"] == pytest.approx(0.5 / 1.9, rel=1e-6)
    assert result["helper_ua"] == pytest.approx(1200.0, rel=1e-6)


def test_figures_fail_on_a_helper_that_pulls_the_wrong_way():
    fine = vectors(-ideal_dac(), ideal_dac(), dac.CODES)
    prop = vectors(np.ones(16), np.ones(16), 16)
    with pytest.raises(MeasureError):
        dac.figures(fine, prop)


@pytest.mark.parametrize("damage", ["short", "nan", "shifted", "missing"])
def test_garbled_sweep_fails(damage):
    fine = vectors(ideal_dac(), ideal_dac(), dac.CODES)
    prop = vectors(np.arange(16.0)[::-1], np.arange(16.0)[::-1], 16)
    if damage == "short":
        fine = {name: value[:-8] for name, value in fine.items()}
    elif damage == "nan":
        fine["i(vrise)"][400] = np.nan
    elif damage == "shifted":
        fine["v-sweep"] = fine["v-sweep"] + 0.5
    else:
        del prop["i(vfall)"]
    with pytest.raises((MeasureError, dac.SimulationError)):
        dac.figures(fine, prop)


def test_weights_ignore_a_smooth_bend():
    codes = np.arange(dac.CODES)
    current = ideal_dac() - 40e-6 * ((codes - 255.5) / 255.5) ** 2 + 10e-6 * ((codes - 255.5) / 255.5) ** 3
    weights = np.array(dac.bit_weights(current))
    assert weights / weights[0] == pytest.approx([1, 2, 4, 8, 16, 32], rel=1e-6)


def test_weights_catch_a_light_unit_under_a_bend():
    codes = np.arange(dac.CODES)
    current = ideal_dac(unit=31) - 40e-6 * ((codes - 255.5) / 255.5) ** 2
    weights = np.array(dac.bit_weights(current))
    assert weights[5] / weights[0] == pytest.approx(31.0, rel=1e-6)


def test_lines_follow_the_supply():
    lines = dac.line_expressions()
    assert evaluate(lines["fine_t3"], 200, 8, vdd=0.35) == pytest.approx(0.35)
    assert evaluate(lines["prop7"], 0, 8, vdd=0.2) == pytest.approx(0.2)
    assert evaluate(lines["prop8"], 0, 8, vdd=0.7) == 0.0


WINDOWS = deck.windows_around({"vbp": 0.3096, "vbn": 0.3628, "xiref.sn": 0.022})


def reference_sweep(count=5, **nodes):
    windows = WINDOWS
    vectors = {node: np.full(count, (low + high) / 2) for node, (low, high) in windows.items()}
    for node, (index, value) in nodes.items():
        vectors[node.replace("_", ".")][index] = value
    return vectors


def test_reference_held_over_a_sweep_passes():
    dac.reference_held(reference_sweep(), WINDOWS)


@pytest.mark.parametrize("index", [0, 3])
def test_reference_that_leaves_its_state_mid_sweep_fails(index):
    with pytest.raises(DesignFailure):
        dac.reference_held(reference_sweep(vbp=(index, 0.218)), WINDOWS)
    with pytest.raises(DesignFailure):
        dac.reference_held(reference_sweep(xiref_sn=(index, 0.45)), WINDOWS)


def test_sweep_without_reference_nodes_fails():
    vectors = reference_sweep()
    del vectors["vbn"]
    with pytest.raises(SimulationError):
        dac.reference_held(vectors, WINDOWS)
    with pytest.raises(SimulationError):
        dac.reference_held(reference_sweep(), {})
