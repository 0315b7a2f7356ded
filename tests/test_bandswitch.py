import numpy as np
import pytest

from nookclock import bandswitch, model
from nookclock.deck import Codes, DesignFailure
from nookclock.measure import MeasureError


def law_table(slope=1.3e-12, curve=0.0, lsb=1.3e-4, base=100e-12):
    """Rows of the law run for a DCO whose period at fine 256 is base + slope * band + curve * band**2."""
    def period(band):
        return base + slope * band + curve * band * band
    rows = [(40, 384, 8, period(40) * (1 + 128 * lsb))]
    rows += [(band, 256, 8, period(band)) for band in bandswitch.LAW_BANDS]
    return rows, period


def train(periods, start=1e-9):
    return start + np.concatenate(([0.0], np.cumsum(periods)))


# band law and codes

def test_band_law_follows_every_measured_band():
    rows, period = law_table(curve=2e-15)
    law = bandswitch.band_law(rows)
    for band in (8, 24, 136, 248):
        assert law.band_period(band) == pytest.approx(period(band), rel=1e-12)
    # between two measured bands 16 codes apart a bow of this size leaves well under 0.1%
    assert law.band_period(64) == pytest.approx(period(64), rel=1e-3)
    assert law.band_period(0) == pytest.approx(period(8) - 8 * (period(24) - period(8)) / 16, rel=1e-12)
    assert law.fine_lsb == pytest.approx(1.3e-4, rel=1e-9)


def test_band_law_takes_the_bands_that_gave_a_period():
    rows, period = law_table()
    law = bandswitch.band_law([row for row in rows if row[0] <= 120])
    assert law.band_period(255) == pytest.approx(period(255), rel=1e-9)


def test_band_law_of_a_wrong_way_dco_fails():
    rows, _ = law_table(slope=-0.2e-12, base=300e-12)
    with pytest.raises(DesignFailure):
        bandswitch.band_law(rows)
    rows, _ = law_table(lsb=-1e-4)
    with pytest.raises(DesignFailure):
        bandswitch.band_law(rows)


def test_band_law_needs_the_fine_step_and_two_bands():
    rows, _ = law_table()
    with pytest.raises(MeasureError):
        bandswitch.band_law(rows[1:])
    with pytest.raises(MeasureError):
        bandswitch.band_law(rows[:2])
    rows[3] = (rows[3][0], 256, 8, float("nan"))
    with pytest.raises(MeasureError):
        bandswitch.band_law(rows)


def test_law_rows_keep_the_windows_with_enough_edges():
    windows = bandswitch.law_windows()[:3]
    assert [codes.band for _, _, codes in windows] == [40, 8, 24]
    periods = [110e-12, 105e-12, 500e-12]
    edges, time = [], bandswitch.DCO_START
    for (length, _, _), period in zip(windows, periods):
        edges += list(np.arange(time + period, time + length, period))
        time += length
    rows = bandswitch.law_rows(np.array(edges), windows)
    assert [(band, fine) for band, fine, _, _ in rows] == [(40, 384), (8, 256)]
    assert [period for _, _, _, period in rows] == pytest.approx(periods[:2], rel=1e-9)


def test_ratio_codes_put_each_ratio_on_its_period():
    law = bandswitch.band_law(law_table()[0])
    codes = bandswitch.ratio_codes(law)
    assert sorted(codes) == list(range(16, 25))
    for ratio, code in codes.items():
        assert law.period(code.band, code.fine) == pytest.approx(4e-9 / ratio, rel=2 * law.fine_lsb)
        assert 128 <= code.fine <= 384
    assert codes[24].band < codes[16].band


def test_carry_bit():
    assert bandswitch.carry_bit(63, 64) == 6
    assert bandswitch.carry_bit(70, 63) == 6
    assert bandswitch.carry_bit(132, 122) == 7
    assert bandswitch.carry_bit(168, 155) == 5
    assert bandswitch.carry_bit(199, 183) == 6
    assert bandswitch.carry_bit(47, 44) == 1


def test_crossing_steps_are_those_across_a_carry_above_bit_4():
    codes = {16: Codes(105, 256), 17: Codes(95, 256), 18: Codes(86, 256), 19: Codes(70, 256), 20: Codes(63, 256)}
    assert bandswitch.crossing_steps(codes) == [(16, 17), (19, 20)]


def test_one_step_a_carry_bit_the_one_that_turns_most_on():
    codes = {16: Codes(238, 256), 17: Codes(218, 256), 18: Codes(199, 256), 19: Codes(183, 256), 20: Codes(168, 256),
             21: Codes(155, 256), 22: Codes(143, 256), 23: Codes(132, 256), 24: Codes(122, 256)}
    # bit 5: 218 -> 238 turns on 36 and 155 -> 168 turns on 32; bit 6: 199/183; bit 7: 132/122
    assert bandswitch.crossing_steps(codes) == [(16, 17), (18, 19), (23, 24)]
    codes[21] = Codes(151, 256)
    assert bandswitch.crossing_steps(codes) == [(18, 19), (20, 21), (23, 24)]


def test_without_a_crossing_the_step_that_turns_most_on_stands():
    # 47 -> 48 turns on 16, where 44 -> 47 turns on 3
    codes = {16: Codes(48, 256), 17: Codes(47, 256), 18: Codes(44, 256)}
    assert bandswitch.crossing_steps(codes) == [(16, 17)]
    codes = {16: Codes(47, 256), 17: Codes(44, 256), 18: Codes(35, 256)}
    assert bandswitch.crossing_steps(codes) == [(17, 18)]
    assert bandswitch.crossing_steps({k: codes[k] for k in (18, 17, 16)}) == [(17, 18)]


def test_kick_per_unit_takes_the_worst_shortfall_for_each_unit_turned_on():
    def record(before, after, shortest, old=360e-12, new=370e-12):
        switch = bandswitch.Switch((21, 22), Codes(before, 256), Codes(after, 256), 0.0, 1.0)
        return (switch, 0.0, old, new, np.array([shortest, new, new]), 0.5)
    records = [record(70, 63, 350e-12), record(63, 70, 355e-12), record(64, 0, 300e-12)]
    kick, where = bandswitch.kick_per_unit(records)
    # 63 -> 70 turns on 64 units and 70 -> 63 turns on 57: 10 ps / 57 beats 5 ps / 64, and 64 -> 0 turns on none
    assert kick == pytest.approx(10e-12 / 57, rel=1e-9)
    assert where is records[0]
    kick, where = bandswitch.kick_per_unit(records[::-1])
    assert kick == pytest.approx(10e-12 / 57, rel=1e-9) and where is records[0]
    assert bandswitch.kick_per_unit([record(70, 63, 365e-12)]) == (0.0, None)
    assert bandswitch.kick_per_unit([record(63, 70, 362e-12, old=370e-12, new=360e-12)]) == (0.0, None)


# schedule

def test_schedule_alternates_the_codes_with_a_fifth_of_a_cycle_walk():
    law = bandswitch.band_law(law_table()[0])
    codes = bandswitch.ratio_codes(law)
    steps = [(17, 18), (21, 22)]
    windows, switches, stop = bandswitch.schedule(law, codes, steps)
    assert len(switches) == 2 * bandswitch.SWITCHES
    assert len(windows) == 2 * (bandswitch.SWITCHES + 1)
    assert stop == pytest.approx(bandswitch.DCO_START + sum(window[0] for window in windows), rel=1e-12)
    first = switches[:bandswitch.SWITCHES]
    assert [switch.after for switch in first[:2]] == [codes[18], codes[17]]
    for switch in switches:
        hold = switch.until - switch.time + bandswitch.LINE_EDGE / 2
        periods = hold / law.period(switch.after.band, switch.after.fine)
        assert periods == pytest.approx(bandswitch.HOLD_PERIODS + bandswitch.HOLD_FRACTION, rel=1e-9)
    # the same direction comes back a fifth of a cycle later in the ring's phase
    walk = [(b.time - a.time) for a, b in zip(first[0::2], first[2::2])]
    for gap in walk:
        periods = 2 * (bandswitch.HOLD_PERIODS + bandswitch.HOLD_FRACTION)
        assert (periods % 1) == pytest.approx(0.2, abs=1e-9)
        assert gap > 0
    assert switches[bandswitch.SWITCHES].before == codes[21]


# measurements

def test_shortest_share_finds_a_short_cycle_against_the_shorter_period():
    periods = [360e-12] * 6 + [340e-12] + [365e-12] * 5
    edges = train(periods)
    switch = edges[6] - 100e-12
    share, old, new, cycles = bandswitch.shortest_share(edges, switch, edges[-1])
    assert old == pytest.approx(360e-12, rel=1e-9)
    assert new == pytest.approx(365e-12, rel=1e-9)
    assert share == pytest.approx(340 / 360 * 100, rel=1e-9)
    assert cycles.size == 7


def test_shortest_share_takes_the_shorter_period_in_both_orders():
    down = train([365e-12] * 6 + [340e-12] + [360e-12] * 5)
    share, old, new, _ = bandswitch.shortest_share(down, down[6] - 100e-12, down[-1])
    assert (old, new) == (pytest.approx(365e-12, rel=1e-9), pytest.approx(360e-12, rel=1e-9))
    assert share == pytest.approx(340 / 360 * 100, rel=1e-9)


def test_a_cycle_as_long_as_twice_reads_at_twice():
    edges = train([180e-12] * 6 + [360e-12] + [180e-12] * 5)
    share, _, _, _ = bandswitch.shortest_share(edges, edges[6] - 10e-12, edges[-1])
    assert share == pytest.approx(100, rel=1e-9)
    edges = train([360e-12] * 6 + [180e-12] + [360e-12] * 5)
    share, _, _, _ = bandswitch.shortest_share(edges, edges[6] - 10e-12, edges[-1])
    assert share == pytest.approx(50, rel=1e-9)


def test_the_cycle_after_the_next_switch_is_not_counted():
    edges = train([360e-12] * 12 + [300e-12])
    share, _, _, cycles = bandswitch.shortest_share(edges, edges[4] - 50e-12, edges[-2])
    assert share == pytest.approx(100, rel=1e-9)
    assert cycles.size == 9


@pytest.mark.parametrize("span", [(5, 7), (0, 12)])
def test_too_few_cycles_fail(span):
    edges = train([360e-12] * 12)
    with pytest.raises(MeasureError):
        bandswitch.shortest_share(edges, edges[span[0]] + 1e-12, edges[span[1]])


def test_ring_phase():
    dco = train([180e-12] * 8)
    assert bandswitch.ring_phase(dco, dco[5] + 45e-12) == pytest.approx(0.25, rel=1e-9)
    assert bandswitch.ring_phase(dco, dco[5] + 135e-12) == pytest.approx(0.75, rel=1e-9)
    with pytest.raises(MeasureError):
        bandswitch.ring_phase(dco, dco[1] + 1e-12)


def test_phase_gaps():
    assert bandswitch.phase_gaps([0.1, 0.35, 0.6, 0.85]) == pytest.approx([0.25] * 4)
    assert bandswitch.phase_gaps([0.85, 0.1, 0.6, 0.35]) == pytest.approx([0.25] * 4)
    assert bandswitch.phase_gaps([0.9, 0.95, 0.0, 0.02]) == pytest.approx([0.02, 0.88, 0.05, 0.05])
    assert min(bandswitch.phase_gaps([0.98, 0.01])) == pytest.approx(0.03)
    with pytest.raises(MeasureError):
        bandswitch.phase_gaps([0.3])


def test_distinct_phases_counts_groups_round_the_cycle():
    assert bandswitch.distinct_phases([0.0, 0.2, 0.4, 0.6, 0.8]) == 5
    # a return of a quarter lands the fifth change on the first
    assert bandswitch.distinct_phases([0.1, 0.35, 0.6, 0.85, 0.1]) == 4
    assert bandswitch.distinct_phases([0.1, 0.1, 0.6, 0.85, 0.35]) == 4
    # a return near a third of a cycle: three groups, as a walk of a quarter met on a law 0.5% off
    assert bandswitch.distinct_phases([0.19, 0.53, 0.88, 0.20, 0.54]) == 3
    assert bandswitch.distinct_phases([0.54, 0.20, 0.88, 0.53, 0.19]) == 3
    # neighbours across the wrap share a group
    assert bandswitch.distinct_phases([0.99, 0.005, 0.5]) == 2
    assert bandswitch.distinct_phases([0.3, 0.3, 0.3, 0.3]) == 1
    with pytest.raises(MeasureError):
        bandswitch.distinct_phases([0.3])


def synthetic(share_at=None):
    """Tile and DCO edges of an ideal run of the schedule, one cycle shortened where asked."""
    law = bandswitch.band_law(law_table()[0])
    codes = bandswitch.ratio_codes(law)
    windows, switches, stop = bandswitch.schedule(law, codes, [(21, 22)])
    # the phase runs at the present window's rate, and an edge comes at every whole cycle
    dco, time, phase = [], bandswitch.DCO_START, 0.0
    for length, _, code in windows:
        period = law.period(code.band, code.fine)
        end = time + length
        while time + (1 - phase) * period <= end:
            time += (1 - phase) * period
            phase = 0.0
            dco.append(time)
        phase += (end - time) / period
        time = end
    dco = np.array(dco)
    tile = dco[::2].copy()
    if share_at is not None:
        index, shortfall = share_at
        after = np.searchsorted(tile, switches[index].time)
        tile[after:] -= shortfall
    return tile, dco, switches


def test_evaluate_reads_every_switch_of_an_ideal_run():
    tile, dco, switches = synthetic()
    records = bandswitch.evaluate(tile, dco, switches)
    assert len(records) == len(switches)
    for switch, share, old, new, cycles, phase in records:
        assert share == pytest.approx(100, abs=0.01) or share > 100
        assert 0 <= phase < 1


def test_evaluate_finds_the_planted_short_cycle():
    plain = bandswitch.evaluate(*synthetic())[3]
    tile, dco, switches = synthetic((3, 20e-12))
    records = bandswitch.evaluate(tile, dco, switches)
    worst = min(records, key=lambda record: record[1])
    assert worst[0] is switches[3]
    assert worst[1] == pytest.approx((plain[4][0] - 20e-12) / min(plain[2], plain[3]) * 100, rel=1e-6)
    assert worst[1] < 98


def test_evaluate_fails_when_a_direction_meets_one_phase():
    tile, dco, switches = synthetic()
    # every change of one direction moved onto the same ring phase
    law = bandswitch.band_law(law_table()[0])
    period = 4e-9 / 22
    clustered = [bandswitch.Switch(s.step, s.before, s.after, s.time, s.until) for s in switches]
    dco = bandswitch.DCO_START + period * np.arange(400)
    tile = dco[::2]
    for index, switch in enumerate(clustered):
        base = dco[np.searchsorted(dco, switch.time) - 1] + 0.3 * period
        clustered[index] = bandswitch.Switch(switch.step, switch.before, switch.after, base, switch.until)
    with pytest.raises(MeasureError):
        bandswitch.evaluate(tile, dco, clustered)
    assert law.fine_lsb > 0


# phase sweep

def test_circular_distance_wraps_round_the_cycle():
    assert bandswitch.circular_distance(0.98, 0.03) == pytest.approx(0.05)
    assert bandswitch.circular_distance(0.03, 0.98) == pytest.approx(0.05)
    assert bandswitch.circular_distance(0.2, 0.7) == pytest.approx(0.5)
    assert bandswitch.circular_distance(0.25, 0.35) == pytest.approx(0.1)


def test_placements_cover_the_cycle_both_ways_and_end_at_the_second_codes():
    slow, fast = Codes(65, 231), Codes(58, 279)
    placed = bandswitch.placements(slow, fast, step=0.25)
    assert [(p.before.band, p.target) for p in placed] == [(65, 0.0), (58, 0.0), (65, 0.25), (58, 0.25), (65, 0.5),
                                                           (58, 0.5), (65, 0.75), (58, 0.75), (65, 0.125)]
    assert placed[-1].after == fast and all(p.after != p.before for p in placed)
    assert len(bandswitch.placements(slow, fast)) == 101
    with pytest.raises(MeasureError):
        bandswitch.placements(slow, fast, step=0.3)


def test_trigger_plan_delays_reach_the_target_after_the_overhead():
    slow, fast = Codes(65, 231), Codes(58, 279)
    periods = {65: 200e-12, 58: 180e-12}
    placed = [bandswitch.Placed(slow, fast, 0.5), bandswitch.Placed(fast, slow, 0.25)]
    arms, delays, stop = bandswitch.trigger_plan(1e-9, periods, placed, hold=1e-9, spacing=6, settled=4)
    assert arms == pytest.approx([2e-9, 2e-9 + 6 * 200e-12])
    assert delays[0] + bandswitch.TRIGGER_OVERHEAD == pytest.approx(0.5 * 200e-12)
    # the second change starts from the faster codes, so its delay is a share of their period
    assert delays[1] + bandswitch.TRIGGER_OVERHEAD == pytest.approx(0.25 * 180e-12)
    assert stop == pytest.approx(arms[-1] + 2 * 200e-12 + 2 * 7 * 200e-12)


def test_trigger_text_arms_one_change_a_row_and_fails_on_falling_arms():
    text, rows = bandswitch.trigger_text([2e-9, 3e-9], [50e-12, 70e-12], 0.7)
    assert "rise_delay=5.000000e-11" in text and "rise_delay=7.000000e-11" in text
    assert "[ph_d0 ph_d1] ph_tog" in text and "in_low=0.349" in text
    assert rows.splitlines() == ["0 0s 0s", "2.000000000e-09 1s 0s", "3.000000000e-09 1s 1s"]
    with pytest.raises(Exception):
        bandswitch.trigger_text([3e-9, 2e-9], [50e-12, 70e-12], 0.7)
    with pytest.raises(Exception):
        bandswitch.trigger_text([2e-9, 3e-9], [50e-12], 0.7)


def test_switched_lines_move_only_the_lines_that_change():
    from nookclock import deck
    slow, fast = Codes(65, 231), Codes(58, 279)
    lines = deck.line_sources([(0.0, slow)], 0.7)
    out = bandswitch.switched_lines(lines, slow, fast, 0.7)
    # band 65 = 1000001 and 58 = 0111010: bit 6 falls, bit 5 rises, bit 0 falls
    assert "Bt_band6 t_band6 s_band6 V=-0.7*V(sw)" in out
    assert "Bt_band5 t_band5 s_band5 V=0.7*V(sw)" in out
    assert "Bt_band7" not in out and "Rl_band7 s_band7 band7" in out
    assert "Rl_band6 t_band6 band6" in out
    with pytest.raises(Exception):
        bandswitch.switched_lines(lines.replace("Rl_band6 s_band6", "Rl_x s_band6"), slow, fast, 0.7)


def test_ramp_deck_starts_supply_and_lines_from_zero():
    text = ("Vdd vdd 0 {vdd}\nVl_band3 s_band3 vss PWL(0 0.7 1e-07 0.7 1.2e-07 0)\n"
            "Vl_ring_run s_ring_run vss PWL(0 0)\ntran 1p 2e-07 0 5p\n")
    out = bandswitch.ramp_deck(text)
    assert f"Vdd vdd 0 PWL(0 0 {bandswitch.RAMP_UP:.6e} {{vdd}})" in out
    assert f"PWL(0 0 {bandswitch.RAMP_UP:.6e} 0.7 1e-07 0.7 1.2e-07 0)" in out
    assert out.rstrip().endswith("tran 1p 2e-07 0 5p uic")
    with pytest.raises(Exception):
        bandswitch.ramp_deck(text.replace("1e-07 0.7", "1e-09 0.7"))
    with pytest.raises(Exception):
        bandswitch.ramp_deck(text.replace("Vdd vdd 0 {vdd}", "Vdd vdd 0 0.7"))


def sweep_case(shortest_at=None, factor=0.96, count=9):
    """Tile edges of a ring at 180 ps (tile 360 ps) and code edges 1.1 ns apart, each a quarter of a ring cycle
    further on; the tile cycle after change shortest_at is shortened to factor."""
    start = 1e-9
    times = list(train([360e-12] * 60, start))
    dco = np.arange(start, times[-1], 180e-12)
    edges = np.asarray([dco[12 + 6 * k] + (k // 2 % 4) * 0.25 * 180e-12 + 1e-12 for k in range(count)])
    if shortest_at is not None:
        index = int(np.searchsorted(times, edges[shortest_at]))
        times = times[:index + 1] + [t - (1 - factor) * 360e-12 for t in times[index + 1:]]
    return np.asarray(times), dco, edges


def sweep_changes(count=9):
    slow, fast = Codes(65, 231), Codes(58, 279)
    placed = []
    for k in range(count):
        before, after = (slow, fast) if k % 2 == 0 else (fast, slow)
        placed.append(bandswitch.Placed(before, after, (k // 2 % 4) * 0.25 + 1e-12 / 180e-12))
    return placed


def test_evaluate_sweep_finds_the_short_cycle_after_its_change():
    times, dco, edges = sweep_case(shortest_at=2)
    placed = sweep_changes()
    original = bandswitch.PHASE_GAP
    bandswitch.PHASE_GAP = 0.3
    try:
        records, first, final = bandswitch.evaluate_sweep(times, dco, edges, placed, settled=3)
    finally:
        bandswitch.PHASE_GAP = original
    shares = [record[2] for record in records]
    assert len(records) == 9 and first == pytest.approx(360e-12) and final == pytest.approx(360e-12)
    assert shares[2] == pytest.approx(96.0, abs=1e-6) and min(shares[:2] + shares[3:]) == pytest.approx(100.0)


def test_evaluate_sweep_fails_on_a_misplaced_edge_a_missing_one_or_a_gap():
    times, dco, edges = sweep_case()
    placed = sweep_changes()
    original = bandswitch.PHASE_GAP
    bandswitch.PHASE_GAP = 0.3
    try:
        wrong = list(placed)
        wrong[1] = bandswitch.Placed(placed[1].before, placed[1].after, (placed[1].target + 0.1) % 1)
        with pytest.raises(MeasureError):
            bandswitch.evaluate_sweep(times, dco, edges, wrong, settled=3)
        # a miss that every edge shares is the trigger's own delay, and passes
        moved = [bandswitch.Placed(p.before, p.after, (p.target - 0.03) % 1) for p in placed]
        assert len(bandswitch.evaluate_sweep(times, dco, edges, moved, settled=3)[0]) == 9
        with pytest.raises(MeasureError):
            bandswitch.evaluate_sweep(times, dco, edges[:8], placed, settled=3)
    finally:
        bandswitch.PHASE_GAP = original
    # four phases a quarter apart leave gaps of 0.25, over the bench's PHASE_GAP
    with pytest.raises(MeasureError):
        bandswitch.evaluate_sweep(times, dco, edges, placed, settled=3)


def test_switch_edges_count_both_ways():
    time = np.linspace(0, 10e-9, 10001)
    sw = ((time > 2e-9) & (time < 5e-9)).astype(float)
    assert bandswitch.switch_edges(time, sw, 2) == pytest.approx([2e-9, 5e-9], abs=2e-12)
    with pytest.raises(MeasureError):
        bandswitch.switch_edges(time, sw, 3)


def test_fastest_step_takes_the_highest_ratio():
    assert bandswitch.fastest_step([(17, 18), (22, 23)]) == (22, 23)
    assert bandswitch.fastest_step([(22, 23), (17, 18)]) == (22, 23)
