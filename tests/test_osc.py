import numpy as np
import pytest

from nookclock import osc
from nookclock.measure import MeasureError
from nookclock.osc import Codes, DesignFailure
from nookclock.spice import SimulationError


def bank_periods(step=0.004, fine_range=0.06, top=6.5e9, prop_unit=15e-6, dents=None):
    """Periods of an ideal bank: each band code and each fine LSB slow f by a fixed ratio."""
    dents = dents or {}
    periods = {}
    for band, fine, units in {(b, f, 8) for b in range(256) for f in (0, 511)} | set(osc.PROP_CODES):
        frequency = top * (1 - step) ** band * (1 - fine_range) ** (fine / 511)
        frequency *= (1 - prop_unit) ** (units - 8)
        frequency *= dents.get(band, 1.0)
        periods[(band, fine, units)] = 1 / frequency
    return periods


# code lines

def test_code_lines():
    levels = Codes(band=0b10000001, fine=327, units=11).levels()
    assert [levels[f"band{k}"] for k in range(7, -1, -1)] == [1, 0, 0, 0, 0, 0, 0, 1]
    assert sum(levels[f"fine_t{k}"] for k in range(15)) == 10
    assert [levels[f"fine_b{k}"] for k in range(4, -1, -1)] == [0, 0, 1, 1, 1]
    assert sum(levels[f"prop{k}"] for k in range(15)) == 11
    assert Codes(0, 0, ring_run=0).levels()["ring_run"] == 0


@pytest.mark.parametrize("codes", [Codes(256, 0), Codes(0, 512), Codes(0, 0, 16), Codes(-1, 0)])
def test_codes_out_of_range_fail(codes):
    with pytest.raises(ValueError):
        codes.levels()


# schedule

def test_schedule_sizes_windows_by_the_expected_period():
    changes, spans, stop = osc.schedule("tt")
    _, slow_spans, _ = osc.schedule("ss")
    assert len(spans) == len(osc.windows("tt")) + 1
    for (time, codes), (begin, end, key), window in zip(changes[2:], spans[1:], osc.windows("tt")):
        period = osc.expected_period("tt", codes.band, codes.fine)
        assert begin - time == pytest.approx(window[3] * period, rel=1e-9, abs=0)
        assert end - begin == pytest.approx(window[4] * period, rel=1e-9, abs=0)
        assert (codes.band, codes.fine, codes.units) == key
    assert stop == pytest.approx(spans[-1][1], rel=1e-9, abs=0)
    assert changes[0][1].ring_run == 0 and changes[1][1].ring_run == 1 and changes[1][0] == osc.START
    assert changes[0][1] == osc.Codes(*osc.DRIFT_CODES, ring_run=0)
    assert slow_spans[-1][1] - slow_spans[-1][0] > spans[-1][1] - spans[-1][0]


def test_carry_windows_follow_band_127_where_the_corner_has_them():
    tt = [window[:3] for window in osc.windows("tt")]
    ff = [window[:3] for window in osc.windows("ff")]
    assert tt[tt.index((127, 0, 8)) + 1:tt.index((127, 0, 8)) + 5] == [(64, 0, 8), (63, 0, 8), (32, 0, 8), (31, 0, 8)]
    assert (31, 0, 8) not in ff and len(ff) == len(osc.WINDOWS)
    assert set(osc.CARRY_PAIRS) <= set(osc.step_pairs("ss")) and not set(osc.CARRY_PAIRS) & set(osc.step_pairs("ff"))


def test_carry_windows_follow_the_ring_not_the_corner():
    hot = [window[:3] for window in osc.windows("ff", 1.306)]
    assert (31, 0, 8) in hot and set(osc.CARRY_PAIRS) <= set(osc.step_pairs("ff", 1.306))
    assert (31, 0, 8) not in [window[:3] for window in osc.windows("tt", 0.8)]
    assert not set(osc.CARRY_PAIRS) & set(osc.step_pairs("tt", 0.8))


def test_carry_pair_without_its_codes_fails():
    periods = {key: value for key, value in bank_periods().items() if key[0] not in (31, 32)}
    osc.band_figures(periods)
    with pytest.raises(MeasureError):
        osc.band_figures(periods, osc.step_pairs("tt"))


def test_expected_period_rises_with_band_and_fine():
    assert osc.expected_period("tt", 0, 0) == pytest.approx(104e-12, rel=1e-9, abs=0)
    assert osc.expected_period("tt", 255, 511) == pytest.approx(427e-12 * 1.057, rel=1e-9, abs=0)
    assert osc.expected_period("ff", 128, 0) < osc.expected_period("tt", 128, 0) < osc.expected_period("ss", 128, 0)


def test_schedule_scales_every_window():
    changes, spans, stop = osc.schedule("tt")
    slow_changes, slow_spans, slow_stop = osc.schedule("tt", 1.31)
    start = osc.START + osc.DRIFT_LENGTH
    assert slow_stop - start == pytest.approx(1.31 * (stop - start), rel=1e-9, abs=0)
    for (begin, end, key), (slow_begin, slow_end, slow_key) in zip(spans[1:], slow_spans[1:]):
        assert slow_key == key and slow_end - slow_begin == pytest.approx(1.31 * (end - begin), rel=1e-9, abs=0)
    assert osc.expected_period("ff", 255, 256, 1.31) == pytest.approx(1.31 * osc.expected_period("ff", 255, 256))


def ring_edges(period, start=0.2e-9, stop=4e-9):
    return np.arange(osc.START + start, osc.START + stop, period)


def test_period_scale_against_the_expected_period():
    expected = osc.expected_period("ff", *osc.DRIFT_CODES[:2])
    assert osc.period_scale(ring_edges(348.4e-12), "ff") == pytest.approx(348.4e-12 / expected, rel=1e-6)
    assert osc.period_scale(ring_edges(0.8 * expected), "ff") == pytest.approx(0.8, rel=1e-6)
    assert osc.period_scale(ring_edges(348.4e-12), "ss") < osc.period_scale(ring_edges(348.4e-12), "ff")


def test_period_scale_of_a_stopped_ring_fails():
    with pytest.raises(MeasureError):
        osc.period_scale(ring_edges(1.2e-9), "ss")
    with pytest.raises(MeasureError):
        osc.period_scale(np.array([]), "ss")


def test_schedule_of_an_unknown_corner_fails():
    with pytest.raises(SimulationError):
        osc.schedule("nokit")


def test_line_sources_switch_only_on_a_change():
    text = osc.line_sources([(0.0, Codes(1, 0)), (1e-9, Codes(2, 0)), (2e-9, Codes(2, 0))], 0.7)
    band0 = next(line for line in text.splitlines() if line.startswith("Vl_band0 "))
    band1 = next(line for line in text.splitlines() if line.startswith("Vl_band1 "))
    assert band0 == "Vl_band0 s_band0 vss PWL(0 0.7 1.000000000e-09 0.7 1.020000000e-09 0)"
    assert band1 == "Vl_band1 s_band1 vss PWL(0 0 1.000000000e-09 0 1.020000000e-09 0.7)"


# windows and drift

def test_window_period_of_a_steady_clock():
    edges = np.arange(200) * 210e-12 + 3e-12
    period, settle = osc.window_period(edges, 1e-9, 3e-9)
    assert period == pytest.approx(210e-12, rel=1e-9, abs=0)
    assert abs(settle) < 1e-3


def test_window_settling_has_the_sign_of_the_drift():
    periods = 200e-12 * (1 + 1e-3 * np.arange(100) / 100)
    edges = np.cumsum(periods)
    _, settle = osc.window_period(edges, 0, edges[-1])
    # the two halves are 50 periods apart, 10 ppm each
    assert settle == pytest.approx(500, abs=10)


def test_short_window_fails():
    edges = np.arange(10) * 300e-12
    with pytest.raises(MeasureError):
        osc.window_period(edges, 0.1e-9, 0.7e-9)


def test_drift_of_a_clock_that_slows_after_10_ns():
    early = np.arange(0, 10e-9, 250e-12)
    late = early[-1] + np.cumsum(np.full(60, 250.05e-12))
    edges = np.concatenate([early, late])
    assert osc.drift_ppm(edges, 0.0) == pytest.approx(200.0, rel=1e-6)
    faster = np.concatenate([early, early[-1] + np.cumsum(np.full(60, 249.95e-12))])
    assert osc.drift_ppm(faster, 0.0) == pytest.approx(-200.0, rel=1e-6)


def test_drift_without_late_edges_fails():
    with pytest.raises(MeasureError):
        osc.drift_ppm(np.arange(0, 10e-9, 250e-12), 0.0)


# band figures

def test_band_figures_of_an_ideal_bank():
    figures, steps, overlaps, lsb, _, _ = osc.band_figures(bank_periods())
    assert figures["cover_high_ghz"] == pytest.approx(6.5, rel=1e-9)
    assert figures["cover_low_ghz"] == pytest.approx(6.5 * 0.996 ** 255 * 0.94, rel=1e-9)
    assert figures["step_max_pct"] == pytest.approx(0.4, rel=1e-9)
    # fine span 6% of f over a step of 0.4%: the bands share (6 - 0.4) / 0.4 of a step, less a second-order term
    assert figures["overlap_min_pct"] == pytest.approx((0.996 - 0.94) / 0.004 * 100, rel=1e-9)
    assert figures["fine_lsb_min_ppm"] == pytest.approx((1 / 0.94 - 1) / 511 * 1e6, rel=1e-9)
    assert figures["prop_unit_ppm"] == pytest.approx(15.0, rel=1e-3)
    assert set(steps) == set(osc.STEP_PAIRS) and set(overlaps) == set(osc.OVERLAP_PAIRS)


def test_a_wider_step_halves_the_overlap():
    narrow, *_ = osc.band_figures(bank_periods(step=0.01))
    wide, *_ = osc.band_figures(bank_periods(step=0.02))
    assert wide["overlap_min_pct"] < 0.55 * narrow["overlap_min_pct"]
    assert wide["step_max_pct"] == pytest.approx(2.0, rel=1e-9)


@pytest.mark.parametrize("slow, fast", [(1, 128), (128, 1)])
def test_worst_pair_is_picked_in_either_order(slow, fast):
    # one carry with a step twice as wide, another with a step half as wide
    dents = {band: 0.996 for band in range(slow, 256)}
    for band in range(fast, 256):
        dents[band] = dents.get(band, 1.0) / 0.998
    figures, steps, overlaps, _, worst_step, worst_overlap = osc.band_figures(bank_periods(dents=dents))
    assert worst_step == (slow - 1, slow) and worst_overlap == (slow - 1, slow)
    assert figures["step_max_pct"] == pytest.approx(steps[(slow - 1, slow)])
    assert figures["step_min_pct"] == pytest.approx(steps[(fast - 1, fast)])
    assert figures["overlap_min_pct"] == pytest.approx(overlaps[(slow - 1, slow)])
    assert figures["overlap_min_pct"] < overlaps[(fast - 1, fast)]


def test_a_band_that_runs_faster_than_the_one_below_fails():
    dents = {band: 1.01 for band in range(128, 256)}
    with pytest.raises(DesignFailure):
        osc.band_figures(bank_periods(dents=dents))


def test_prop_sign_follows_the_code():
    periods = bank_periods(prop_unit=-15e-6)
    figures, *_ = osc.band_figures(periods)
    assert figures["prop_unit_ppm"] == pytest.approx(-15.0, rel=1e-3)


def test_missing_code_fails():
    periods = bank_periods()
    del periods[(127, 511, 8)]
    with pytest.raises(MeasureError):
        osc.band_figures(periods)


@pytest.mark.parametrize("bad", [float("nan"), 0.0, -1e-10])
def test_garbled_period_fails(bad):
    periods = bank_periods()
    periods[(63, 0, 8)] = bad
    with pytest.raises(MeasureError):
        osc.band_figures(periods)


# bench

def test_bench_without_netlists_fails(tmp_path, capsys):
    assert osc.main(["--corner", "tt", "--out", str(tmp_path / "run"), "--netlists", str(tmp_path)]) == 1
    assert "cpu_s = " in capsys.readouterr().out


def test_vbp_change_between_the_drift_windows():
    time = np.linspace(0, 21e-9, 2101)
    vectors = {"time": time, "vbp": 0.300 + 0.002 * (time > 10e-9)}
    assert osc.vbp_change(vectors, 0.0) == pytest.approx(2.0, abs=1e-9)
    vectors["vbp"] = 0.300 - 1e5 * time
    assert osc.vbp_change(vectors, 0.0) == pytest.approx(-1.4, abs=2e-3)


def test_vbp_change_of_a_short_run_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        osc.vbp_change({"time": time, "vbp": np.full(101, 0.3)}, 0.0)


def test_band_settling_reads_only_windows_after_a_band_change():
    keys = [(224, 256, 8), (224, 256, 15), (255, 0, 8), (254, 0, 8), (128, 0, 8), (255, 511, 8), (0, 511, 8)]
    changes = [5.0, -900.0, 800.0, -40.0, 120.0, 700.0, -60.0]
    assert osc.band_settling(keys, changes) == 120.0
    assert osc.band_settling(keys[::-1], changes[::-1]) == 800.0


def test_band_settling_without_a_band_change_fails():
    with pytest.raises(MeasureError):
        osc.band_settling([(0, 0, 8), (0, 511, 8)], [1.0, 2.0])
    with pytest.raises(MeasureError):
        osc.band_settling([(0, 0, 8), (1, 0, 8)], [1.0])


# start-up

def test_start_lines_follow_the_supply_and_enable_after_it():
    text = osc.start_sources(osc.Codes(255, 511, 8, ring_run=0))
    sources = {line.split()[0]: line.split(None, 3)[3] for line in text.splitlines() if line.startswith("Vl_")}
    ramp = f"PWL(0 0 {osc.RAMP:.9g} {{vdd}})"
    assert sources["Vl_band0"] == ramp and sources["Vl_fine_t14"] == ramp and sources["Vl_prop7"] == ramp
    assert sources["Vl_prop8"] == "0" and sources["Vl_ring_run"] == "0"
    assert sources["Vl_iref_en"].startswith(f"PWL(0 0 {osc.ENABLE:.9g} 0 ") and osc.ENABLE > osc.RAMP
    assert sources[f"Vl_{osc.HOLD}"] == ramp and len(sources) == len(osc.LINES) + 1


def test_wire_load_on_every_line_but_the_bands():
    loads = {line.split()[1] for line in osc.wire_loads().splitlines()}
    assert loads == set(osc.LINES) - set(osc.LOADED_LINES) | {osc.HOLD}
    assert "iref_en" in loads and "ring_run" in loads and "band0" not in loads


def test_hold_is_released_as_the_ring_starts():
    text = osc.line_sources([(0.0, Codes(255, 256, ring_run=0)), (osc.START, Codes(255, 256))], 0.7)
    hold = next(line for line in text.splitlines() if line.startswith(f"Vl_{osc.HOLD} "))
    ring = next(line for line in text.splitlines() if line.startswith("Vl_ring_run "))
    assert hold.endswith(f"PWL(0 0.7 {osc.START:.9e} 0.7 {osc.START + osc.LINE_EDGE:.9e} 0)")
    assert ring.endswith(f"PWL(0 0 {osc.START:.9e} 0 {osc.START + osc.LINE_EDGE:.9e} 0.7)")


def test_pins_leave_the_sources_alone():
    text = osc.pins({"vdd": 0.7, "vss": 0.0, "s_band0": 0.7, "i(vdd)": 1e-3, "xdco.n1#t": 0.0, "vbp": 0.31})
    assert text == ".ic v(vbp)=0.31\n"
