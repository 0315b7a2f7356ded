import numpy as np
import pytest

from nookclock import duty, measure
from nookclock.duty import Copy, DesignFailure, Section
from nookclock.measure import MeasureError

VDD = 0.7
PS = 1e-12
SECTION = Section(start=0.5e-9, end=3.0e-9, period=250 * PS)


def tile_clock(high_share, period=500 * PS, low=0.0, high=VDD, delay=40 * PS, edge=7 * PS, stop=3.2e-9):
    """A trapezoid clock with its rising edges delay after each tile period of SECTION."""
    points_t, points_v = [0.0], [low]
    rise = SECTION.start - period + delay
    while rise < stop:
        fall = rise + high_share * period
        points_t += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        points_v += [low, high, high, low]
        rise += period
    time = np.arange(0.0, stop, 0.5 * PS)
    return time, np.interp(time, points_t, points_v)


# duty of one section

def test_known_duty_is_read_at_mid_supply():
    time, value = tile_clock(0.47)
    assert duty.section_duty(time, value, VDD, SECTION) == pytest.approx(47.0, abs=0.01)
    time, value = tile_clock(0.53)
    assert duty.section_duty(time, value, VDD, SECTION) == pytest.approx(53.0, abs=0.01)


def test_inverted_clock_reads_the_complement():
    time, value = tile_clock(0.45)
    inverted = VDD - value
    assert np.mean(duty.section_duty(time, inverted, VDD, SECTION)) == pytest.approx(55.0, abs=0.01)


def test_settling_periods_are_left_out():
    time, value = tile_clock(0.5)
    early = time < SECTION.start + 500 * PS
    value = np.where(early & (value > VDD / 2) & (time > SECTION.start), VDD, value)
    measured = duty.section_duty(time, value, VDD, SECTION, settle=1)
    assert measured.size >= 3
    assert np.allclose(measured, 50.0, atol=0.01)


@pytest.mark.parametrize("period", [250 * PS, 750 * PS])
def test_a_ratio_other_than_two_fails(period):
    time, value = tile_clock(0.5, period=period)
    with pytest.raises(DesignFailure, match="twice the DCO period|rising tile clock edges"):
        duty.section_duty(time, value, VDD, SECTION)


def test_a_stuck_output_fails():
    time = np.arange(0.0, 3.2e-9, 1 * PS)
    with pytest.raises(DesignFailure, match="rising tile clock edges"):
        duty.section_duty(time, np.full(time.size, VDD), VDD, SECTION)


@pytest.mark.parametrize("low, high", [(0.1, VDD), (0.0, 0.6)])
def test_an_output_short_of_a_rail_fails(low, high):
    time, value = tile_clock(0.5, low=low, high=high)
    with pytest.raises(DesignFailure, match="short of the rails"):
        duty.section_duty(time, value, VDD, SECTION)


def test_garbled_samples_fail():
    time, value = tile_clock(0.5)
    value[100] = np.nan
    with pytest.raises(MeasureError):
        duty.section_duty(time, value, VDD, SECTION)
    with pytest.raises(MeasureError):
        duty.section_duty(time[:-1], tile_clock(0.5)[1], VDD, SECTION)


# settling and figures

def test_settled_duty_is_the_mean():
    assert duty.settled_duty([50.1, 50.12, 50.11]) == pytest.approx(50.11)


def test_unsettled_or_empty_duty_fails():
    with pytest.raises(MeasureError, match="moves"):
        duty.settled_duty([50.0, 50.2, 50.1])
    with pytest.raises(MeasureError):
        duty.settled_duty([])
    with pytest.raises(MeasureError):
        duty.settled_duty([50.0, np.nan])


def test_worst_error_over_seeds_and_frequencies_in_both_orders():
    nominal = {2.0: 50.05, 3.0: 50.07}
    seeds = {1: {2.0: 49.8, 3.0: 49.6}, 2: {2.0: 50.3, 3.0: 50.5}, 3: {2.0: 50.0, 3.0: 50.1}}
    for order in (list(seeds.items()), list(seeds.items())[::-1]):
        error, systematic, seed, ghz, mismatch = duty.duty_figures(nominal, dict(order))
        assert error == pytest.approx(0.5)
        assert (seed, ghz) == (2, 3.0)
        assert mismatch == pytest.approx(0.43)
        assert systematic == pytest.approx({2.0: 0.05, 3.0: 0.07})


def test_worst_error_below_fifty_keeps_its_size():
    nominal = {2.0: 49.9, 3.0: 49.8}
    error, systematic, seed, ghz, mismatch = duty.duty_figures(nominal, {4: {2.0: 49.2, 3.0: 50.6},
                                                                        5: {2.0: 50.1, 3.0: 49.5}})
    assert error == pytest.approx(0.8)
    assert (seed, ghz) == (4, 2.0)
    assert mismatch == pytest.approx(-0.7)
    assert systematic[3.0] == pytest.approx(-0.2)


def test_figures_with_a_missing_part_fail():
    with pytest.raises(MeasureError):
        duty.duty_figures({2.0: 50.0, 3.0: 50.0}, {})
    with pytest.raises(MeasureError):
        duty.duty_figures({2.0: 50.0, 3.0: 50.0}, {1: {2.0: 50.1}})
    with pytest.raises(MeasureError):
        duty.duty_figures({2.0: 50.0, 3.0: np.nan}, {1: {2.0: 50.1, 3.0: 50.2}})


# source and deck

def test_source_has_half_duty_and_rises_on_the_section_edges():
    sections = duty.clock_sections((4.0e9, 6.0e9), 10, 0.45e-9)
    assert sections[1].start == pytest.approx(sections[0].end, rel=1e-9, abs=0)
    assert sections[1].period == pytest.approx(1 / 6.0e9, rel=1e-9, abs=0)
    points = [line.split()[1:] for line in duty.clock_pwl(sections, VDD, 0.3, 10)]
    time, value = np.array(points, dtype=float).T
    fine = np.arange(0.0, sections[-1].end, 0.1 * PS)
    wave = np.interp(fine, time, value)
    rises = measure.crossings(fine, wave, VDD / 2, "rise")[1:]
    falls = measure.crossings(fine, wave, VDD / 2, "fall")
    assert rises[0] == pytest.approx(sections[0].start, abs=0.2 * PS)
    assert rises[10] == pytest.approx(sections[1].start, abs=0.2 * PS)
    high = falls[1:11] - rises[:10]
    assert np.allclose(high, 125 * PS, atol=0.2 * PS)
    assert value[1] == pytest.approx(VDD) and falls[0] < rises[0]


def test_source_with_overlapping_edges_fails():
    with pytest.raises(MeasureError):
        duty.clock_pwl(duty.clock_sections((4.0e9,), 4, 0.45e-9), VDD, 1.2, 4)


NETLIST = """* the output path in miniature
.subckt nc_tapbuf vdd vss in out
Np1 mid in vdd vdd pmos_lvt l=20n nfin=6
Nn1 mid in vss vss nmos_lvt l=20n nfin=4
.ends
.subckt nc_div2 vdd vss clk q qb
N1 q clk vdd vdd pmos_lvt l=20n nfin=3
.ends
.subckt nc_clkbuf vdd vss in out
N8 out in vss vss nmos_lvt l=20n nfin=245
.ends
"""


def test_copy_devices_name_each_copy(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(NETLIST)
    copies, count = duty.make_copies(netlist)
    assert count == 4
    assert len(copies) == len(duty.SEEDS) + 1
    assert copies[0].mismatch == {}
    assert list(copies[3].mismatch) == ["n.xtap3.np1", "n.xtap3.nn1", "n.xdiv23.n1", "n.xclkbuf3.n8"]
    # the same seed draws the same shifts whichever copy it lands in
    again = duty.threshold_shifts(duty.copy_devices(duty.subcircuits(NETLIST), 9), copies[3].seed)
    assert list(again.values()) == list(copies[3].mismatch.values())


def test_deck_sets_and_reads_back_the_shifts():
    class Bench:
        header, netlist, vdd = "header.sp", "netlist.spice", VDD

    copies = [Copy(0, None), Copy(1, 1, {"n.xtap1.np1": 0.0125, "n.xdiv21.n1": -0.003})]
    text = duty.build_deck(Bench, copies, duty.clock_sections(), "duty1")
    assert "alter @n.xtap1.np1[delvtrand]=1.250000000e-02" in text
    assert "alter @n.xdiv21.n1[delvtrand]=-3.000000000e-03" in text
    assert "print @n.xtap1.np1[delvtrand]" in text
    assert "Ctile1 tile1 vss {100f*cfac}" in text
    assert "save tile0 tile1" in text
    assert " uic" in text
    assert "@" not in text.replace("alter @", "").replace("print @", "")


def test_bench_without_netlists_fails_and_prints_no_figure(tmp_path, capsys):
    code = duty.main(["--corner", "tt", "--out", str(tmp_path / "run"), "--netlists", str(tmp_path / "nokit")])
    printed = capsys.readouterr().out
    assert code != 0
    assert "duty_error_pct" not in printed
    assert "cpu_s = " in printed


# stopped clock

def test_rail_distance_finds_the_node_furthest_from_a_rail_in_both_orders():
    levels = {"a": 0.002, "b": VDD - 0.03, "c": 0.011}
    assert duty.rail_distance(levels, VDD) == (pytest.approx(0.03), "b")
    reordered = dict(reversed(list(levels.items())))
    assert duty.rail_distance(reordered, VDD) == (pytest.approx(0.03), "b")
    assert duty.rail_distance({"low": -0.004, "mid": VDD / 2}, VDD) == (pytest.approx(VDD / 2), "mid")


def test_rail_distance_without_a_finite_level_fails():
    with pytest.raises(MeasureError):
        duty.rail_distance({}, VDD)
    with pytest.raises(MeasureError):
        duty.rail_distance({"a": 0.0, "b": np.nan}, VDD)


def test_level_outside_the_run_fails():
    time = np.array([0.0, 1e-9, 2e-9])
    assert duty.level_at(time, [0.0, 0.2, 0.4], 1.5e-9) == pytest.approx(0.3)
    with pytest.raises(MeasureError):
        duty.level_at(time, [0.0, 0.2, 0.4], 3e-9)


def test_hold_schedule_stops_the_copies_one_cycle_apart():
    edges, (low, high), section = duty.hold_schedule(6.3e9, 12, 2e-6, 0.45e-9)
    period = 1 / 6.3e9
    (rises0, falls0), (rises1, falls1) = edges
    assert len(rises1) == len(rises0) + 1
    assert low.end - low.start == pytest.approx(2e-6) and high.end - high.start == pytest.approx(2e-6)
    for rises, falls in edges:
        before = [rise for rise in rises if rise < low.start]
        assert max(falls[:len(before)]) < low.start
        assert len(falls) == len(rises) - 1 and rises[-1] < high.start
        assert not any(low.start < at < low.end for at in rises + falls)
    assert section.period == pytest.approx(period)


def test_hold_clock_stands_low_then_high():
    edges, (low, high), _ = duty.hold_schedule(6.3e9, 12, 2e-6, 0.45e-9)
    for rises, falls in edges:
        words = duty.hold_pwl(rises, falls, VDD, 1 / 6.3e9).split()
        time, value = np.array(words[0::2], dtype=float), np.array(words[1::2], dtype=float)
        assert np.interp((low.start + low.end) / 2, time, value) == pytest.approx(0.0)
        assert np.interp((high.start + high.end) / 2, time, value) == pytest.approx(VDD)
        fine = np.arange(0.0, low.start, 0.1 * PS)
        # the first rise comes with the supply
        assert measure.crossings(fine, np.interp(fine, time, value), VDD / 2, "rise").size - 1 == \
            sum(rise < low.start for rise in rises)


def test_cell_nodes_leave_out_the_supplies():
    bodies = duty.subcircuits(NETLIST + ".subckt nc_pair vdd vss a\nN1 b a vdd vdd pmos_lvt nfin=1\n"
                                        "N2 b a vss vss nmos_lvt nfin=1\nC1 b vss 1f\n.ends\n")
    assert duty.cell_nodes(bodies, "nc_pair") == ["b", "a"]
    assert duty.divider_node("q", 1) == "q1" and duty.divider_node("b", 1) == "xdiv21.b"
    with pytest.raises(duty.SimulationError):
        duty.cell_nodes(bodies, "nc_none")


def held_vectors(drift=0.0, lose=False, same=False):
    """Two stopped-clock copies: each node at a rail, node m of copy 0 drifted by drift at the holds' ends."""
    edges, holds, section = duty.hold_schedule()
    time = np.arange(0.0, holds[-1].end + 1e-9, 5 * PS)
    time = np.union1d(time, [hold.end - duty.HOLD_READ for hold in holds])
    vectors = {"time": time}
    for k in range(2):
        q0 = 0 if (same or k == 0) else 1
        q = np.full(time.size, q0 * VDD)
        if lose and k == 1:
            q[time > holds[0].start + 5e-9] = (1 - q0) * VDD
        vectors[f"q{k}"] = q
        vectors[f"qb{k}"] = VDD - q
        vectors[f"xdiv2{k}.m"] = q.copy()
        tile = np.zeros(time.size)
        for j, rise in enumerate(np.arange(section.start + section.period, section.end + 4 * section.period,
                                           2 * section.period)):
            tile[(time >= rise) & (time < rise + section.period)] = VDD
        vectors[f"tile{k}"] = tile
    for hold in holds:
        vectors["xdiv20.m"][np.isclose(time, hold.end - duty.HOLD_READ)] += drift
    return vectors


def test_hold_figures_read_each_level():
    figures = duty.hold_figures(held_vectors(drift=0.02), ["m", "q", "qb"], VDD)
    assert set(figures) == {"low", "high"}
    assert figures["low"] == (pytest.approx(0.02), "xdiv20.m")


def test_hold_figures_fail_on_a_lost_state_or_one_state():
    with pytest.raises(DesignFailure, match="lost its state"):
        duty.hold_figures(held_vectors(lose=True), ["m", "q", "qb"], VDD)
    with pytest.raises(DesignFailure, match="one state"):
        duty.hold_figures(held_vectors(same=True), ["m", "q", "qb"], VDD)
    with pytest.raises(duty.SimulationError):
        duty.hold_figures(held_vectors(), ["m", "n"], VDD)


def test_hold_deck_holds_two_copies_with_their_own_sources():
    class Bench:
        header, netlist, vdd = "header.sp", "netlist.spice", VDD

    text = duty.build_hold_deck(Bench, ["m", "q"], "hold")
    assert "Vclk0 clk_src0 vss PWL(" in text and "Vclk1 clk_src1 vss PWL(" in text
    assert "Rclk1 clk_src1 ring1 {1k*rfac}" in text
    assert "save xdiv20.m q0 tile0 xdiv21.m q1 tile1" in text
    assert "@" not in text


def test_a_node_off_the_rails_fails_in_either_hold():
    duty.check_holds({"low": (0.01, "xdiv20.m"), "high": (0.02, "xdiv21.s")}, VDD)
    for figures in ({"low": (0.1, "xdiv20.m"), "high": (0.0, "xdiv21.s")},
                    {"low": (0.0, "xdiv20.m"), "high": (0.1, "xdiv21.s")}):
        with pytest.raises(DesignFailure, match="from the nearer rail"):
            duty.check_holds(figures, VDD)
    with pytest.raises(DesignFailure):
        duty.check_holds({"low": (np.nan, "xdiv20.m")}, VDD)
    with pytest.raises(MeasureError):
        duty.check_holds({}, VDD)
