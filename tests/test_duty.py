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
