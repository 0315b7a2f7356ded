import numpy as np
import pytest

from nookclock import loopbench, power
from nookclock.loopbench import DesignFailure
from nookclock.measure import MeasureError
from nookclock.spice import SimulationError

VDD = 0.7


def square_current(high, duty, period=1e-9, cycles=4, points=400):
    """Current of high amperes for the first duty share of every period, zero after, with one-sample edges."""
    index = np.arange(cycles * points + 1)
    time = index * period / points
    current = np.where(index % points < round(duty * points), high, 0.0)
    return time, current


def vectors_of(currents, time, supply_sign=-1.0):
    vectors = {"time": time}
    for block, current in currents.items():
        vectors[f"i(vsense_{block})"] = current
    vectors["i(vdd)"] = supply_sign * sum(currents.values())
    return vectors


# average power

def test_constant_current_gives_vdd_times_current():
    time = np.linspace(0, 4e-9, 9)
    assert power.average_power(time, np.full(9, 1e-3), VDD, 0, 4e-9) == pytest.approx(0.7e-3)


def test_square_current_gives_its_duty():
    time, current = square_current(2e-3, 0.25)
    assert power.average_power(time, current, VDD, 0, 2e-9) == pytest.approx(0.35e-3, rel=5e-3)
    assert power.average_power(time, current, VDD, 0.5e-9, 3.5e-9) == pytest.approx(0.35e-3, rel=5e-3)


def test_window_between_samples_is_interpolated():
    time = np.array([0.0, 1e-9, 2e-9])
    current = np.array([0.0, 2e-3, 0.0])
    # the triangle's mean over its rising half is half its peak
    assert power.average_power(time, current, VDD, 0, 1e-9) == pytest.approx(0.7e-3)
    # over 0.5 to 1.5 ns the mean is three quarters of the peak
    assert power.average_power(time, current, VDD, 0.5e-9, 1.5e-9) == pytest.approx(1.05e-3)


@pytest.mark.parametrize("begin, end", [(-1e-9, 1e-9), (0, 5e-9), (2e-9, 1e-9), (1e-9, 1e-9)])
def test_window_outside_the_samples_or_reversed_fails(begin, end):
    time = np.linspace(0, 4e-9, 9)
    with pytest.raises(MeasureError):
        power.average_power(time, np.ones(9), VDD, begin, end)


def test_garbled_traces_fail():
    time = np.linspace(0, 4e-9, 9)
    with pytest.raises(MeasureError):
        power.average_power(time, np.ones(8), VDD, 0, 1e-9)
    with pytest.raises(MeasureError):
        power.average_power(time[::-1], np.ones(9), VDD, 0, 1e-9)
    current = np.ones(9)
    current[3] = np.nan
    with pytest.raises(MeasureError):
        power.average_power(time, current, VDD, 0, 1e-9)
    with pytest.raises(MeasureError):
        power.average_power(time, np.ones(9), 0.0, 0, 1e-9)


# blocks and supply

def test_unequal_blocks_keep_their_names_in_both_orders():
    time, dco = square_current(3e-3, 0.5)
    mmd = np.full_like(time, 0.1e-3)
    for blocks in (("dco", "mmd"), ("mmd", "dco")):
        currents = {"dco": dco, "mmd": mmd}
        vectors = vectors_of({block: currents[block] for block in blocks}, time)
        powers, total = power.block_powers(vectors, VDD, 0, 4e-9, blocks)
        assert powers["dco"] == pytest.approx(1.05e-3, rel=5e-3)
        assert powers["mmd"] == pytest.approx(0.07e-3)
        assert total == pytest.approx(1.12e-3, rel=5e-3)
        assert power.check_balance(powers, total) == pytest.approx(total)


def test_supply_with_the_wrong_sign_fails_the_balance():
    time = np.linspace(0, 4e-9, 9)
    vectors = vectors_of({"dco": np.full(9, 1e-3), "mmd": np.full(9, 0.1e-3)}, time, supply_sign=1.0)
    powers, total = power.block_powers(vectors, VDD, 0, 4e-9, ("dco", "mmd"))
    with pytest.raises(DesignFailure):
        power.check_balance(powers, total)


def test_current_that_passes_no_sense_source_fails_the_balance():
    time = np.linspace(0, 4e-9, 9)
    vectors = vectors_of({"dco": np.full(9, 1e-3), "mmd": np.full(9, 0.1e-3)}, time)
    vectors["i(vdd)"] = vectors["i(vdd)"] - 0.01e-3
    powers, total = power.block_powers(vectors, VDD, 0, 4e-9, ("dco", "mmd"))
    with pytest.raises(DesignFailure):
        power.check_balance(powers, total)


def test_block_giving_power_back_fails():
    with pytest.raises(DesignFailure):
        power.check_balance({"dco": 1e-3, "mmd": -0.1e-3}, 0.9e-3)


def test_missing_sense_vector_fails():
    time = np.linspace(0, 4e-9, 9)
    vectors = vectors_of({"dco": np.full(9, 1e-3)}, time)
    with pytest.raises(MeasureError):
        power.block_powers(vectors, VDD, 0, 4e-9, ("dco", "mmd"))
    del vectors["i(vdd)"]
    with pytest.raises(MeasureError):
        power.block_powers(vectors, VDD, 0, 4e-9, ("dco",))


# budgets

def test_largest_share_of_a_budget_comes_first_in_both_orders():
    budgets = {"ring": (("dco",), 2.0), "reference": (("iref",), 0.1)}
    for order in (("dco", "iref"), ("iref", "dco")):
        values = {"dco": 1.5e-3, "iref": 0.09e-3}
        shares = power.budget_shares({block: values[block] for block in order}, budgets)
        assert [row[0] for row in shares] == ["reference", "ring"]
        assert shares[0][2] == pytest.approx(0.9) and shares[1][2] == pytest.approx(0.75)
    values = {"dco": 2.2e-3, "iref": 0.09e-3}
    assert power.budget_shares(values, dict(reversed(list(budgets.items()))))[0][0] == "ring"


def test_budget_groups_add_their_blocks():
    values = {block: 0.1e-3 for block in power.BLOCKS}
    shares = {row[0]: row for row in power.budget_shares(values)}
    assert shares["div2 and clock buffer"][1] == pytest.approx(0.2e-3)
    assert shares["detector and reference buffer"][2] == pytest.approx(0.5)
    assert sum(budget for _, budget in power.BUDGETS.values()) == pytest.approx(4.5)


def test_block_outside_every_budget_group_fails():
    values = {block: 0.1e-3 for block in power.BLOCKS}
    with pytest.raises(MeasureError):
        power.budget_shares(dict(values, logic=0.1e-3))
    del values["mmd"]
    with pytest.raises(MeasureError):
        power.budget_shares(values)


# clocks

def test_period_of_a_running_clock():
    edges = np.arange(40) * 166.0e-12 + 3e-12
    assert power.window_period(edges, 0, 4e-9, "dco") == pytest.approx(166.0e-12, rel=1e-9, abs=0)


def test_stopped_clock_fails():
    with pytest.raises(DesignFailure):
        power.window_period(np.array([0.1e-9, 0.3e-9]), 0, 4e-9, "dco")
    with pytest.raises(DesignFailure):
        power.window_period(np.arange(40) * 166e-12, 8e-9, 12e-9, "dco")


@pytest.mark.parametrize("ratio", [1.011, 1 / 1.011])
def test_frequency_off_by_more_than_one_percent_fails_either_way(ratio):
    target = 166.667e-12
    assert power.check_period(target * 1.009, target, "dco") == pytest.approx(1 / 1.009 - 1)
    assert power.check_period(target / 1.009, target, "dco") == pytest.approx(0.009)
    with pytest.raises(DesignFailure):
        power.check_period(target * ratio, target, "dco")


def test_fb_high_count_of_the_first_whole_pulse():
    dco = np.arange(60) * 100e-12 + 50e-12
    # fb rises after DCO edge 10 and falls after edge 25: edges 11 to 25 lie inside
    toggles = [1.06e-9, 2.56e-9, 3.46e-9]
    assert power.fb_high_cycles(toggles, False, dco) == 15
    # starting high, the first crossing is a fall and the pulse after it counts
    assert power.fb_high_cycles([0.56e-9] + toggles, True, dco) == 15
    with pytest.raises(DesignFailure):
        power.fb_high_cycles([1.06e-9], False, dco)
    with pytest.raises(DesignFailure):
        power.fb_high_cycles([], True, dco)


# lock codes

def test_lock_band_interpolates_in_both_orders():
    rows = [(32, 256, 8, 141.0e-12), (72, 256, 8, 191.6e-12)]
    assert power.lock_band(rows, 166.667e-12) == 52
    assert power.lock_band(rows[::-1], 166.667e-12) == 52
    assert power.lock_band(rows, 141.0e-12) == 32
    assert power.lock_band(rows, 167.2e-12) == 53
    assert power.lock_band(rows, 60e-12) == 0
    assert power.lock_band(rows, 600e-12) == 255


def test_lock_band_of_a_band_order_that_runs_backwards_fails():
    with pytest.raises(DesignFailure):
        power.lock_band([(32, 256, 8, 191.6e-12), (72, 256, 8, 141.0e-12)], 166.667e-12)


@pytest.mark.parametrize("rows", [
    [(32, 256, 8, 141.0e-12)],
    [(32, 256, 8, 141.0e-12), (72, 256, 8, np.nan)],
    [(32, 256, 8, 141.0e-12), (72, 300, 8, 191.6e-12)],
    [(32, 256, 8, 141.0e-12), (72, 256, 15, 191.6e-12)],
    [(32, 256, 141.0e-12), (72, 256, 191.6e-12)],
])
def test_garbled_search_rows_fail(rows):
    with pytest.raises(MeasureError):
        power.lock_band(rows, 166.667e-12)


# deck

def test_every_block_of_the_top_gets_its_own_supply():
    text = power.split_top(power.TOP.read_text())
    lines = text.splitlines()
    ports = lines[0].split()[2:]
    assert ports[:len(power.BLOCKS)] == [f"vdd_{block}" for block in power.BLOCKS]
    instances = {line.split()[0].lower(): line.split() for line in lines if line[:1] in "Xx"}
    assert set(instances) == {f"x{block}" for block in power.BLOCKS}
    for block in power.BLOCKS:
        assert instances[f"x{block}"][1:3] == [f"vdd_{block}", "vss"]
    assert not any("vdd" in line.split()[1:] for line in lines[1:-1])
    nets = power.top_instance().split()[1:-1]
    assert nets == [port.replace("[", "").replace("]", "") for port in ports]
    assert power.top_instance().split()[-1] == "nookclock_power"
    assert power.sense_sources().splitlines()[3] == "Vsense_dco vdd vdd_dco 0"


TOP_TEXT = """.subckt nookclock vdd vss in out
Xdco vdd vss in
+ mid nc_dco
Xmmd vdd vss mid out nc_mmd
Cw mid vss 1f
.ends nookclock
"""


def test_a_small_top_is_split():
    text = power.split_top(TOP_TEXT, ("dco", "mmd"))
    assert text.splitlines() == [".subckt nookclock_power vdd_dco vdd_mmd vdd vss in out",
                                 "Xdco vdd_dco vss in mid nc_dco",
                                 "Xmmd vdd_mmd vss mid out nc_mmd",
                                 "Cw mid vss 1f",
                                 ".ends nookclock_power"]


@pytest.mark.parametrize("text", [
    TOP_TEXT.replace("Xmmd vdd vss", "Xmmd vss vdd"),
    TOP_TEXT.replace("Cw mid vss", "Cw mid vdd"),
    TOP_TEXT.replace("Xmmd", "Xlogic"),
    TOP_TEXT.replace("Xmmd vdd vss mid out nc_mmd", "Xdco2 vdd vss mid out nc_mmd").replace("Xdco2", "Xdco"),
    TOP_TEXT.replace("mid out nc_mmd", "mid vdd nc_mmd"),
    TOP_TEXT.replace(".ends nookclock\n", ""),
    TOP_TEXT.replace("nookclock vdd", "nookclock_top vdd"),
    "+ Xdco vdd vss in mid nc_dco\n" + TOP_TEXT,
])
def test_garbled_top_fails(text):
    with pytest.raises(SimulationError):
        power.split_top(text, ("dco", "mmd"))


def test_deck_template_is_filled_by_the_bench():
    values = {name: "x" for name in ("HEADER", "NETLIST", "ROOT", "OPTIONS", "INITIAL", "REF_PWL", "STEP", "STOP",
                                     "MAX_STEP", "RAW")}
    values.update({"TOP_SUBCKT": power.split_top(power.TOP.read_text()), "SENSES": power.sense_sources(),
                   "TOP": power.top_instance(), "LINES": "", "SAVE": power.saved_vectors()})
    from nookclock import spice
    text = spice.fill(power.DECK.read_text(), values)
    assert "Vsense_clkbuf vdd vdd_clkbuf 0" in text and "i(vsense_iref)" in text


def test_search_starts_the_ring_in_the_first_band_and_measures_after_each_settle():
    windows = [(1.2e-9, 0.7e-9, loopbench.Codes(32, 256, realign=1)), (0.9e-9, 0.4e-9, loopbench.Codes(72, 256, realign=1))]
    schedule, spans, stop = power.dco_schedule(windows)
    assert [codes.ring_run for _, codes in schedule] == [0, 1, 1]
    assert [codes.band for _, codes in schedule] == [32, 32, 72]
    assert [time for time, _ in schedule[1:]] == pytest.approx([power.START, power.START + 1.2e-9], rel=1e-9, abs=0)
    assert [(begin, end) for begin, end, _ in spans] == [
        pytest.approx((power.START + 0.7e-9, power.START + 1.2e-9), rel=1e-9, abs=0),
        pytest.approx((power.START + 1.6e-9, power.START + 2.1e-9), rel=1e-9, abs=0)]
    assert [codes.band for _, _, codes in spans] == [32, 72]
    assert stop == pytest.approx(power.START + 2.1e-9, rel=1e-9, abs=0)


def test_window_holds_whole_reference_cycles_after_the_start():
    edges = power.reference_edges()
    assert len(edges) == power.WINDOW_CYCLES + 1
    assert np.diff(edges) == pytest.approx(np.full(power.WINDOW_CYCLES, loopbench.REF_PERIOD), rel=1e-9, abs=0)
    assert edges[0] - power.START >= 1.0e-9


def test_bench_without_a_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert power.main(["--corner", "tt"]) == 1
    out = capsys.readouterr().out
    assert "power bench stopped" in out and "total_mw" not in out and "cpu_s = " in out
