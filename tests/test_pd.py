import numpy as np
import pytest

from nookclock import flip, pd
from nookclock.measure import MeasureError
from nookclock.flip import Copy, DesignFailure
from nookclock.spice import SimulationError

PS = 1e-12


# flip bracket

def test_bracket_is_last_early_and_first_late():
    samples = [(-3 * PS, True), (-1 * PS, True), (1.5 * PS, False), (4 * PS, False)]
    assert flip.flip_bracket(samples) == (-1 * PS, 1.5 * PS)
    assert flip.flip_bracket(samples[::-1]) == (-1 * PS, 1.5 * PS)


def test_bracket_skips_undecided_samples():
    samples = [(-1 * PS, True), (0.2 * PS, None), (0.5 * PS, False)]
    assert flip.flip_bracket(samples) == (-1 * PS, 0.5 * PS)


def test_bracket_open_on_a_side_without_samples():
    assert flip.flip_bracket([(-2 * PS, True), (-1 * PS, True)]) == (-1 * PS, np.inf)
    assert flip.flip_bracket([(1 * PS, False), (2 * PS, False)]) == (-np.inf, 1 * PS)


def test_reversed_sense_fails():
    samples = [(-2 * PS, False), (-1 * PS, False), (1 * PS, True), (2 * PS, True)]
    with pytest.raises(DesignFailure, match="wrong sense"):
        flip.flip_bracket(samples)


def test_decisions_that_do_not_split_fail():
    samples = [(-2 * PS, True), (-1 * PS, False), (1 * PS, True), (2 * PS, False)]
    with pytest.raises(DesignFailure, match="do not split"):
        flip.flip_bracket(samples)


def test_crossing_within_tolerance_passes():
    samples = [(0.105 * PS, True), (0.1 * PS, False)]
    assert flip.flip_bracket(samples, tolerance=0.01 * PS) == (0.105 * PS, 0.1 * PS)


@pytest.mark.parametrize("samples", [[], [(0.0, None)], [(np.nan, True), (1 * PS, False)]])
def test_bracket_of_garbled_samples_fails(samples):
    with pytest.raises(MeasureError):
        flip.flip_bracket(samples)


# planning

def test_targets_fill_a_closed_bracket():
    targets = flip.next_targets(-1 * PS, 2 * PS, 2, 5 * PS)
    assert np.allclose(targets, [0.0, 1 * PS], atol=1e-18)


def test_targets_step_out_of_an_open_bracket():
    assert np.allclose(flip.next_targets(1 * PS, np.inf, 2, 4 * PS), [3 * PS, 5 * PS], atol=1e-18)
    assert np.allclose(flip.next_targets(-np.inf, 1 * PS, 2, 4 * PS), [-3 * PS, -1 * PS], atol=1e-18)
    with pytest.raises(MeasureError):
        flip.next_targets(-np.inf, np.inf, 2, 4 * PS)


# figures

def test_worst_keeps_the_sign_in_either_order():
    assert pd.worst([0.5, -1.2, 1.1]) == -1.2
    assert pd.worst([1.1, -1.2, 0.5]) == -1.2
    assert pd.worst([-0.4, 0.9]) == 0.9
    assert pd.worst([0.9, -0.4]) == 0.9


@pytest.mark.parametrize("values", [[], [np.nan, 1.0], [[1.0, 2.0]]])
def test_worst_of_garbled_values_fails(values):
    with pytest.raises(MeasureError):
        pd.worst(values)


def test_offset_figures_known_answer():
    nominal = (0.1 * PS, 0.2 * PS)
    seeds = [(0.5 * PS, 0.6 * PS), (-0.9 * PS, -0.8 * PS), (0.0, 0.1 * PS)]
    for order in (seeds, seeds[::-1]):
        systematic, mismatch, offset = pd.offset_figures(nominal, order)
        assert systematic / PS == pytest.approx(0.15)
        assert mismatch / PS == pytest.approx(-1.0)
        assert offset / PS == pytest.approx(0.9)


def test_offset_takes_the_far_end_of_a_bracket():
    _, _, offset = pd.offset_figures((0.0, 0.1 * PS), [(1.0 * PS, 1.4 * PS)])
    assert offset / PS == pytest.approx(1.4)


@pytest.mark.parametrize("seeds", [[], [(0.0, np.inf)], [(-np.inf, 0.0)]])
def test_offset_figures_need_closed_brackets(seeds):
    with pytest.raises(MeasureError):
        pd.offset_figures((0.0, 0.1 * PS), seeds)


# netlist and mismatch

NETLIST = """* a small hierarchy
.subckt inv vdd vss a y
Np y a vdd vdd pmos_lvt l=20n nfin=4
Nn y a vss vss nmos_lvt
+ l=20n nfin=2
.ends
.subckt pair vdd vss a y
X1 vdd vss a m inv
X2 vdd vss m y inv
.ends
"""


def test_transistors_have_flat_names_and_fins():
    devices = flip.transistors(flip.subcircuits(NETLIST), "pair", ("xtop",))
    assert devices == [("n.xtop.x1.np", 4), ("n.xtop.x1.nn", 2), ("n.xtop.x2.np", 4), ("n.xtop.x2.nn", 2)]


def test_missing_subcircuit_or_fins_fail():
    bodies = flip.subcircuits(NETLIST)
    with pytest.raises(SimulationError):
        flip.transistors(bodies, "nokit_cell")
    with pytest.raises(SimulationError):
        flip.transistors(flip.subcircuits(NETLIST.replace("nfin=4", "")), "pair")


def test_threshold_shifts_are_fixed_and_scale_with_fins():
    devices = [(f"n.x.n{k}", 4) for k in range(4000)] + [(f"n.x.m{k}", 1) for k in range(4000)]
    first = flip.threshold_shifts(devices, 7)
    assert first == flip.threshold_shifts(devices, 7)
    assert first != flip.threshold_shifts(devices, 8)
    four = np.std([first[f"n.x.n{k}"] for k in range(4000)])
    one = np.std([first[f"n.x.m{k}"] for k in range(4000)])
    assert four == pytest.approx(0.0125, rel=0.05)
    assert one == pytest.approx(0.025, rel=0.05)


def test_shifted_names_follow_the_copy():
    copy = Copy(5, 3, 0.1, mismatch={"n.xbbpd.x1.n4": 0.01, "n.xrefbuf.n2": -0.02})
    assert flip.shifted_names(copy) == {"n.xbbpd5.x1.n4": 0.01, "n.xrefbuf5.n2": -0.02}


def test_readback_must_match():
    copy = Copy(2, 1, 0.1, mismatch={"n.xbbpd.x1.n4": -1.536424947e-02})
    flip.check_readback("@n.xbbpd2.x1.n4[delvtrand] = -1.53642e-02\n", [copy])
    with pytest.raises(SimulationError):
        flip.check_readback("@n.xbbpd2.x1.n4[delvtrand] = 1.53642e-02\n", [copy])
    with pytest.raises(SimulationError):
        flip.check_readback("no such line\n", [copy])


# cycle measurement

VDD = 0.7
STEP = 0.1 * PS


def ramp(time, at, rise, width=10 * PS):
    """0 to VDD (or back) through at, linear over width."""
    level = np.clip((time - at) / width + 0.5, 0.0, 1.0)
    return VDD * (level if rise else 1 - level)


def waveforms(offsets, early, cycles, reversed_outputs=False):
    """Synthetic detector nodes: pd_clk falls 20 ps after each reference edge."""
    stop = flip.FIRST_EDGE + cycles * flip.REF_PERIOD
    time = np.arange(0.0, stop, STEP)
    clock = np.full(time.size, VDD)
    fb = np.zeros(time.size)
    outp = np.full(time.size, VDD)
    outn = np.full(time.size, VDD)
    retimed = np.zeros(time.size)
    half = flip.REF_PERIOD / 2
    for k, edge in enumerate(flip.reference_edges(cycles)):
        fall = edge + 20 * PS
        inside = (time > edge - 1e-9) & (time < edge + 3e-9)
        span = time[inside]
        clock[inside] = np.maximum(ramp(span, fall, False), ramp(span, fall + half, True))
        fb[inside] = np.minimum(ramp(span, fall + offsets[k], True), ramp(span, fall + offsets[k] + half, False))
        loser = outn if early[k] != reversed_outputs else outp
        loser[inside] = np.maximum(ramp(span, fall + 25 * PS, False), ramp(span, fall + half, True))
        after = time > edge + half + 0.1e-9
        retimed[after] = VDD if early[k] else 0.0
    return {"time": time, "pd_clk4": clock, "fb4": fb, "early4": retimed,
            "xbbpd4.outp": outp, "xbbpd4.outn": outn}


def test_cycle_samples_known_answer():
    offsets = [-3 * PS, 0.5 * PS, 2 * PS]
    early = [True, True, False]
    samples = flip.cycle_samples(waveforms(offsets, early, 3), Copy(4, 1, 0.1), VDD, 3)
    assert [s.offset for s in samples] == pytest.approx(offsets, abs=0.01 * PS)
    assert [s.early for s in samples] == early
    assert [s.decision for s in samples] == pytest.approx([25 * PS] * 3, abs=0.2 * PS)
    assert not any(s.late for s in samples)


def test_retimed_decision_against_the_strongarm_fails():
    vectors = waveforms([-3 * PS, 2 * PS], [True, False], 2, reversed_outputs=True)
    with pytest.raises(DesignFailure):
        flip.cycle_samples(vectors, Copy(4, 1, 0.1), VDD, 2)


def test_undecided_cycle_is_late():
    vectors = waveforms([-3 * PS, 2 * PS], [True, False], 2)
    vectors["xbbpd4.outp"][:] = VDD
    vectors["xbbpd4.outn"][:] = VDD
    samples = flip.cycle_samples(vectors, Copy(4, 1, 0.1), VDD, 2)
    assert all(s.late and s.decision is None for s in samples)


def test_missing_node_or_edge_fails():
    vectors = waveforms([-3 * PS, 2 * PS], [True, False], 2)
    partial = dict(vectors)
    del partial["fb4"]
    with pytest.raises(SimulationError):
        flip.cycle_samples(partial, Copy(4, 1, 0.1), VDD, 2)
    flat = dict(vectors, fb4=np.zeros(vectors["time"].size))
    with pytest.raises(MeasureError):
        flip.cycle_samples(flat, Copy(4, 1, 0.1), VDD, 2)


# deck times

def test_pwl_times_sit_on_the_grid():
    assert flip.grid_time(5.491566975258e-09) == flip.grid_time(5.491566976107e-09) == "5491570e-15"
    assert float(flip.grid_time(1.5e-9 + 0.04 * PS)) == pytest.approx(1.50004e-9, abs=1e-22)
    assert flip.grid_time(5.49156e-09) != flip.grid_time(5.49157e-09)


def test_sources_fall_once_before_the_first_edge():
    points = [line.split() for line in flip.edge_pwl([2.5e-9, 6.5e-9], 0.7, prefix="")]
    times = [float(time) for time, _ in points]
    levels = [float(level) for _, level in points]
    assert times == sorted(times)
    assert levels[:4] == [0.0, 0.7, 0.7, 0.0]
    assert times[3] == pytest.approx(0.5e-9 + flip.REF_EDGE / 2, abs=1e-14)
    assert times[5] == pytest.approx(2.5e-9 + flip.REF_EDGE / 2, abs=1e-14)
    assert levels[4:8] == [0.0, 0.7, 0.7, 0.0]
