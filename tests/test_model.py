import math
from dataclasses import replace

import numpy as np
import pytest

from nookclock import model
from nookclock.model import Codes, DcoLaw, DetectorFit, Model, ModelError, NoiseFit, Parameters, REF_PERIOD


def law():
    return DcoLaw((0, 128, 255), (100e-12, 200e-12, 400e-12), fine_lsb=1e-4, prop_unit=2e-5, fine_curve=1e-8)


def quiet(**changes):
    params = Parameters.nominal("tt").quiet()
    return Parameters(changes.get("dco", params.dco), changes.get("mmd", params.mmd),
                      changes.get("detector", DetectorFit(0.0, 0.0, 0.0)), params.noise)


# DCO law

def test_period_by_hand():
    # band 64 lies halfway between 100 and 200 ps; fine 306 is 50 codes up, prop 10 two units up
    expected = 150e-12 * (1 + 1e-4 * 50 + 1e-8 * 2500 + 2e-5 * 2)
    assert law().period(64, 306, 10) == pytest.approx(expected, rel=1e-12, abs=0)


def test_fine_for_inverts_the_law():
    fine = law().fine_for(law().period(128, 300.5), 128)
    assert fine == pytest.approx(300.5, abs=1e-9)


def test_listed_dac_step_moves_only_the_codes_above_it():
    plain = law()
    stepped = DcoLaw(plain.bands, plain.periods, plain.fine_lsb, plain.prop_unit, plain.fine_curve,
                     fine_steps=((300, 3.0), (200, 0.25)))
    lsb = plain.band_period(128) * 1e-4

    def moved(fine):
        return (stepped.period(128, fine) - plain.period(128, fine)) / lsb

    def step(law_, fine):
        return (law_.period(128, fine) - law_.period(128, fine - 1)) / lsb

    # fine_ref 256 stays put, so codes under the 0.25 step at 200 sit 0.75 LSB slower
    assert moved(199) == pytest.approx(0.75, abs=1e-6)
    assert moved(256) == pytest.approx(0.0, abs=1e-9)
    assert moved(300) == pytest.approx(2.0, abs=1e-6)
    assert step(stepped, 300) - step(plain, 300) == pytest.approx(2.0, abs=1e-6)
    assert step(stepped, 200) - step(plain, 200) == pytest.approx(-0.75, abs=1e-6)
    assert step(stepped, 250) - step(plain, 250) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("steps", [((0, 2.0),), ((512, 2.0),), ((3.5, 2.0),), ((10, math.nan),), ((10,),)])
def test_garbled_dac_step_fails(steps):
    with pytest.raises(ModelError):
        DcoLaw((0, 255), (100e-12, 400e-12), fine_lsb=1e-4, prop_unit=2e-5, fine_steps=steps)


def test_band_table_must_rise():
    with pytest.raises(ModelError):
        DcoLaw((0, 128, 255), (100e-12, 90e-12, 400e-12), fine_lsb=1e-4, prop_unit=2e-5)


def dco_rows(lsb=1.2e-4, prop=1.5e-5):
    truth = DcoLaw((0, 100, 255), (110e-12, 190e-12, 420e-12), fine_lsb=lsb, prop_unit=prop, fine_curve=5e-8)
    rows = [(100, fine, 8, truth.period(100, fine)) for fine in (0, 256, 511)]
    rows += [(100, 256, units, truth.period(100, 256, units)) for units in (15, 1, 15)]
    rows += [(band, 256, 8, truth.period(band, 256)) for band in (0, 255)]
    return truth, rows


def test_fit_recovers_the_law():
    truth, rows = dco_rows()
    fitted = model.fit_dco(rows, times=np.arange(len(rows), dtype=float))
    assert fitted.fine_lsb == pytest.approx(truth.fine_lsb, rel=1e-6)
    assert fitted.prop_unit == pytest.approx(truth.prop_unit, rel=1e-6)
    assert fitted.period(37, 120, 3) == pytest.approx(truth.period(37, 120, 3), rel=1e-9, abs=0)


def test_fit_takes_out_a_drift_of_the_prop_rows():
    truth, rows = dco_rows()
    times = np.arange(len(rows), dtype=float)
    drifted = [(b, f, u, p * (1 + 3e-5 * t)) if u != 8 else (b, f, u, p) for (b, f, u, p), t in zip(rows, times)]
    fitted = model.fit_dco(drifted, times=times)
    assert fitted.prop_unit == pytest.approx(truth.prop_unit, rel=0.02)


@pytest.mark.parametrize("garble", ["nan", "text", "short", "no_prop", "two_fine"])
def test_garbled_fit_input_fails(garble):
    _, rows = dco_rows()
    if garble == "nan":
        rows[2] = (100, 511, 8, float("nan"))
    elif garble == "text":
        rows[2] = (100, 511, 8, "166ps")
    elif garble == "short":
        rows = rows[:3]
    elif garble == "no_prop":
        rows = [row for row in rows if row[2] == 8]
    elif garble == "two_fine":
        rows = [row for row in rows if row[1] != 0]
    with pytest.raises(ModelError):
        model.fit_dco(rows)


def test_parameters_round_trip_and_garbled_file(tmp_path):
    params = Parameters.nominal("ss")
    params.save(tmp_path / "p.json")
    assert Parameters.load(tmp_path / "p.json") == params
    stepped = replace(params, dco=replace(params.dco, fine_steps=((300, 2.5),)))
    stepped.save(tmp_path / "s.json")
    assert Parameters.load(tmp_path / "s.json") == stepped
    (tmp_path / "bad.json").write_text('{"dco": {"bands": [0, 255]}}')
    with pytest.raises(ModelError):
        Parameters.load(tmp_path / "bad.json")
    with pytest.raises(ModelError):
        Parameters.load(tmp_path / "missing.json")


# MMD and divide-by-2

def first_rise(params, period):
    return (params.mmd.restart_edges - 1 + params.start_fraction) * period + params.mmd.fb_delay


def free_run(params, codes, stop, seed=1):
    m = Model(params, seed)
    m.release(0.0, codes)
    m.run_to(stop)
    return m


def test_mmd_count_and_restart():
    params = quiet()
    codes = Codes(100, 256, ratio=5)
    m = free_run(params, codes, 60e-9)
    dco = m.all_dco_edges()
    rises = np.array(m.fb_rises)
    counts = np.diff(np.searchsorted(dco, rises - params.mmd.fb_delay + 1e-15))
    assert set(counts) == {21}
    period = params.dco.period(100, 256)
    assert rises[0] == pytest.approx(first_rise(params, period), abs=1e-15)
    assert len(m.fb_falls) >= len(rises) - 1
    high = m.fb_falls[0] - m.fb_rises[0]
    assert high == pytest.approx(params.mmd.high_edges[5] * period, rel=1e-9)


def test_mmd_takes_a_new_ratio_for_the_next_count():
    params = quiet()
    m = Model(params, 1)
    m.release(0.0, Codes(100, 256, ratio=0))
    rise = first_rise(params, params.dco.period(100, 256))
    m.apply(Codes(100, 256, ratio=8), rise + 1e-12)
    m.run_to(60e-9)
    dco = m.all_dco_edges()
    rises = np.array(m.fb_rises)
    counts = np.diff(np.searchsorted(dco, rises - params.mmd.fb_delay + 1e-15))
    assert counts[0] == 16 and set(counts[1:]) == {24}


def test_measured_counts_drive_the_divider():
    counts = {code: 16 + code for code in model.RATIO_CODES}
    counts[1], counts[8] = 24, 17
    mmd = model.MmdFit(counts, 16, 38e-12, {code: 7 for code in model.RATIO_CODES})
    m = free_run(quiet(mmd=mmd), Codes(100, 256, ratio=8), 40e-9)
    dco = m.all_dco_edges()
    assert set(np.diff(np.searchsorted(dco, np.array(m.fb_rises) - 38e-12 + 1e-15))) == {17}


def test_divide_by_two_output():
    m = free_run(quiet(), Codes(100, 256), 5e-9)
    out = m.output_edges()
    assert np.diff(out) == pytest.approx(2 * quiet().dco.period(100, 256), rel=1e-9)


def test_code_change_keeps_the_phase():
    params = quiet()
    m = Model(params, 1)
    m.release(0.0, Codes(100, 256))
    slow = params.dco.period(100, 256)
    m.run_to(2.25 * slow)
    m.apply(Codes(100, 356), 2.25 * slow)
    m.run_to(5 * slow)
    fast = params.dco.period(100, 356)
    edges = m.all_dco_edges()
    # edges at 0.5 and 1.5 periods, then the rest of the third period at the new rate
    assert edges[2] == pytest.approx(2.25 * slow + 0.25 * fast, rel=1e-12)


def test_white_jitter_matches_the_noise_figure():
    params = Parameters.nominal("tt")
    sigma = 150e-15
    frequency = 1 / params.dco.period(100, 256)
    noise = NoiseFit(frequency, white=2 * sigma**2 * frequency**3, flicker=0.0)
    params = Parameters(params.dco, params.mmd, DetectorFit(0, 0, 0), noise)
    m = free_run(params, Codes(100, 256), 4e-6, seed=5)
    periods = np.diff(m.all_dco_edges())
    assert np.std(periods) == pytest.approx(sigma, rel=0.05)


def test_flicker_sequence_slope():
    rng = np.random.default_rng(3)
    flicker = model.FlickerSequence(1e-12, REF_PERIOD, rng)
    values = np.array([flicker.next() for _ in range(2**16)])
    from scipy import signal
    frequency, density = signal.welch(values, fs=1 / REF_PERIOD, nperseg=4096)
    pick = (frequency > 1e5) & (frequency < 3e7)
    slope = np.polyfit(np.log10(frequency[pick]), np.log10(density[pick]), 1)[0]
    level = np.median(density[pick] * frequency[pick])
    assert slope == pytest.approx(-1.0, abs=0.15)
    assert level == pytest.approx(1e-12, rel=0.3)


# detector

def detector_case(lead, offset=0.0, sigma=0.0, window=0.0, seed=1):
    """Decision when fb rises lead seconds before the reference edge."""
    params = quiet(detector=DetectorFit(offset, window, sigma))
    m = Model(params, seed)
    m.release(0.0, Codes(100, 256))
    rise = first_rise(params, params.dco.period(100, 256))
    m.run_to(rise + lead)
    assert m.fb_rises[0] == pytest.approx(rise, abs=1e-18)
    return m.decide(rise + lead)


def test_detector_sign():
    assert detector_case(+2e-12) == 1
    assert detector_case(-2e-12) == 0


def test_detector_offset_sign():
    # a flip point 3 ps late makes fb 2 ps behind the reference still read early
    assert detector_case(-2e-12, offset=+3e-12) == 1
    assert detector_case(+2e-12, offset=-3e-12) == 0


def test_detector_noise_and_metastability():
    decisions = [detector_case(0.5e-12, sigma=1e-12, seed=seed) for seed in range(400)]
    # P(n > -0.5 sigma) = 0.69
    assert np.mean(decisions) == pytest.approx(0.69, abs=0.06)
    random = [detector_case(0.2e-12, window=1e-12, seed=seed) for seed in range(200)]
    assert 0.3 < np.mean(random) < 0.7


# slip counter

def test_slip_counter_counts_a_fast_dco():
    counter = model.SlipCounter()
    fb = 0.0
    pulses = []
    for _ in range(450):
        fb += 1.01
        pulses.append(counter.update(int(fb)))
    assert pulses.count(1) == 3 and pulses.count(-1) == 0

    counter = model.SlipCounter()
    fb = 0.0
    pulses = []
    for _ in range(450):
        fb += 0.99
        pulses.append(counter.update(int(fb)))
    assert pulses.count(-1) == 3 and pulses.count(1) == 0


# loop

def test_tracking_loop_integrates_out_a_frequency_offset():
    params = quiet()
    band, match = params.dco.band_for(REF_PERIOD / 24)
    loop = model.TrackingLoop(params, band, int(round(match)) + 4, ratio=8, seed=2)
    result = loop.run(3000)
    assert np.mean(result["integ"][-500:]) == pytest.approx(match, abs=0.3)
    assert np.ptp(result["phase"][-200:]) < 3e-12
    assert np.all(np.abs(result["phase"][-200:]) < 2e-12)


def test_tracking_loop_without_integral_path_keeps_the_offset():
    params = quiet()
    band, match = params.dco.band_for(REF_PERIOD / 24)
    loop = model.TrackingLoop(params, band, int(round(match)) + 4, ratio=8, shift=30, seed=2)
    result = loop.run(600)
    # 4 LSB of 0.48 ps a cycle outruns a 3-unit kick, so fb drifts late by about a period's share
    assert result["phase"][300] > 100e-12 or math.isnan(result["phase"][300])


@pytest.mark.parametrize("edges_in, second", [(5, 24), (12, 16)])
def test_mmd_latches_the_ratio_seven_edges_before_the_count_ends(edges_in, second):
    params = quiet()
    period = params.dco.period(100, 256)
    m = Model(params, 1)
    m.release(0.0, Codes(100, 256, ratio=0))
    m.apply(Codes(100, 256, ratio=8), first_rise(params, period) - params.mmd.fb_delay + (edges_in - 0.5) * period)
    m.run_to(60e-9)
    counts = np.diff(np.searchsorted(m.all_dco_edges(), np.array(m.fb_rises) - params.mmd.fb_delay + 1e-15))
    assert counts[0] == 16 and counts[1] == second and counts[2] == 24


def test_bit_weight_counts_fill_the_codes_that_were_not_measured():
    counts = {code: 16 + code for code in model.RATIO_CODES}
    highs = {code: count - 9 for code, count in counts.items()}
    full, full_high = model.bit_weight_counts(counts, highs)
    assert full == {code: 16 + code for code in model.MMD_CODES}
    assert full_high[15] == 22

    swapped = {0: 16, 1: 24, 2: 18, 3: 26, 4: 20, 6: 22, 8: 17}
    full, _ = model.bit_weight_counts(swapped, {code: count - 9 for code, count in swapped.items()})
    assert full[5] == 28 and full[7] == 30 and full[9] == 25

    counts[6] = 21
    with pytest.raises(ModelError):
        model.bit_weight_counts(counts, {code: count - 9 for code, count in counts.items()})


@pytest.mark.parametrize("after_edge", [1e-12, 20e-12])
def test_stop_before_a_due_fb_rise_leaves_fb_low(after_edge):
    params = quiet()
    codes = Codes(100, 256, ratio=5)
    rise = free_run(params, codes, 40e-9).fb_rises[-1]
    assert after_edge < params.mmd.fb_delay

    m = free_run(params, codes, rise - params.mmd.fb_delay + after_edge)
    m.stop(m.now)
    assert len(m.fb_falls) == len(m.fb_rises)
    assert not m.fb_high(rise + 1e-12)
    assert not m.fb_high(100e-9)


# band kick

def test_units_on_counts_the_band_bits_turned_on():
    assert model.units_on(63, 64) == 64
    assert model.units_on(64, 63) == 63
    assert model.units_on(70, 63) == 57
    assert model.units_on(64, 0) == 0


def kicked_edges(kick, before=63, after=70, at=2.0e-9):
    params = replace(model.Parameters.nominal("tt").quiet(), band_kick=kick)
    dco = model.Model(params, seed=3)
    dco.release(0.0, model.Codes(before, 256))
    dco.apply(model.Codes(after, 256), at)
    dco.run_to(4e-9)
    return dco.all_dco_edges(), dco.output_edges()


def test_a_band_change_advances_the_next_edge_by_the_kick_for_each_unit_turned_on():
    plain, _ = kicked_edges(0.0)
    kicked, _ = kicked_edges(0.2e-12)
    after = plain > 2.0e-9
    assert np.allclose(plain[~after], kicked[~after], rtol=0, atol=1e-18)
    assert np.allclose(plain[after] - kicked[after], 64 * 0.2e-12, rtol=1e-9, atol=1e-18)
    back, _ = kicked_edges(0.2e-12, 70, 63)
    still, _ = kicked_edges(0.0, 70, 63)
    assert np.allclose(still[still > 2.0e-9] - back[back > 2.0e-9], 57 * 0.2e-12, rtol=1e-9, atol=1e-18)


def test_the_output_cycle_at_the_band_change_carries_the_kick():
    _, plain = kicked_edges(0.0)
    _, kicked = kicked_edges(0.2e-12)
    spanning = int(np.searchsorted(plain, 2.0e-9))
    assert int(np.searchsorted(kicked, 2.0e-9)) == spanning
    cut = (plain[spanning] - plain[spanning - 1]) - (kicked[spanning] - kicked[spanning - 1])
    assert cut == pytest.approx(64 * 0.2e-12, rel=1e-6)
    assert np.allclose(np.diff(plain)[spanning:], np.diff(kicked)[spanning:], rtol=0, atol=1e-18)


def test_a_change_that_turns_nothing_on_and_a_code_change_without_band_have_no_kick():
    plain, _ = kicked_edges(0.0, 64, 0)
    kicked, _ = kicked_edges(0.5e-12, 64, 0)
    assert np.allclose(plain, kicked, rtol=0, atol=1e-18)
    params = replace(model.Parameters.nominal("tt").quiet(), band_kick=0.5e-12)
    dco = model.Model(params, seed=3)
    dco.release(0.0, model.Codes(63, 256))
    dco.apply(model.Codes(63, 300), 2.0e-9)
    other = model.Model(model.Parameters.nominal("tt").quiet(), seed=3)
    other.release(0.0, model.Codes(63, 256))
    other.apply(model.Codes(63, 300), 2.0e-9)
    dco.run_to(4e-9)
    other.run_to(4e-9)
    assert np.allclose(dco.all_dco_edges(), other.all_dco_edges(), rtol=0, atol=1e-18)


def test_a_kick_beyond_the_rest_of_the_cycle_keeps_the_edge_after_the_change():
    edges, _ = kicked_edges(1e-9)
    assert np.all(np.diff(edges) > 0)
    assert edges[edges > 2.0e-9][0] > 2.0e-9


@pytest.mark.parametrize("kick", [-1e-15, float("nan"), "x"])
def test_a_wrong_band_kick_fails(kick):
    with pytest.raises(model.ModelError):
        replace(model.Parameters.nominal("tt"), band_kick=kick)


def test_the_band_kick_is_saved_and_read(tmp_path):
    params = replace(model.Parameters.nominal("tt"), band_kick=0.15e-12)
    params.save(tmp_path / "p.json")
    assert model.Parameters.load(tmp_path / "p.json").band_kick == 0.15e-12
    data = params.to_dict()
    del data["band_kick"]
    assert model.Parameters.from_dict(data).band_kick == 0.0
