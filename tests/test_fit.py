import numpy as np
import pytest

from nookclock import fit
from nookclock.fit import FitError

LAW = fit.DcoLaw(band_ref=100, fine_ref=250, period_ref=166.0e-12, fine=20e-15, fine2=1e-17,
                 prop=2.5e-15, band=2.0e-12)


def law_points():
    rows = []
    for fine_code in (218, 250, 282):
        rows.append((100, fine_code, 8, LAW.period(100, fine_code)))
    for units in (1, 15):
        rows.append((100, 250, units, LAW.period(100, 250, units)))
    rows.append((101, 250, 8, LAW.period(101, 250)))
    return rows


def test_dco_fit_recovers_a_known_law():
    law, residual = fit.fit_dco(law_points(), band_ref=100, fine_ref=250)
    assert law.period_ref == pytest.approx(166.0e-12, rel=1e-9, abs=0)
    assert law.fine == pytest.approx(20e-15, rel=1e-6, abs=0)
    assert law.fine2 == pytest.approx(1e-17, rel=1e-4, abs=0)
    assert law.prop == pytest.approx(2.5e-15, rel=1e-6, abs=0)
    assert law.band == pytest.approx(2.0e-12, rel=1e-6, abs=0)
    assert np.max(np.abs(residual)) < 1e-20


def test_dco_fit_takes_a_linear_drift_out_of_the_law():
    rows = law_points() + [(100, 250, 8, LAW.period(100, 250))]
    times = np.arange(len(rows)) * 1.4e-9
    drift = 20e-15 / 1e-9
    drifted = [(b, f, u, period + drift * t) for (b, f, u, period), t in zip(rows, times)]
    law, residual = fit.fit_dco(drifted, band_ref=100, fine_ref=250, times=times)
    assert law.prop == pytest.approx(2.5e-15, rel=1e-6, abs=0)
    assert law.fine == pytest.approx(20e-15, rel=1e-6, abs=0)
    assert np.max(np.abs(residual)) < 1e-20
    # without the drift term the prop unit is off by more than half
    law, _ = fit.fit_dco(drifted, band_ref=100, fine_ref=250)
    assert abs(law.prop - 2.5e-15) > 1.25e-15
    # without a repeated set of codes the drift cannot be told from the law
    with pytest.raises(FitError):
        fit.fit_dco(drifted[:-1], band_ref=100, fine_ref=250, times=times[:-1])
    with pytest.raises(FitError):
        fit.fit_dco(drifted, band_ref=100, fine_ref=250, times=times[:-1])


def test_fine_code_for_a_period_either_side():
    for code in (200.0, 250.0, 301.5):
        assert LAW.fine_for(LAW.period(100, code), 100) == pytest.approx(code, abs=1e-6)
    linear = fit.DcoLaw(100, 250, 166.0e-12, 20e-15, 0.0, 2.5e-15, 2e-12)
    assert linear.fine_for(166.0e-12 + 20 * 20e-15, 100) == pytest.approx(270.0)
    assert linear.fine_for(166.0e-12 - 20 * 20e-15, 100) == pytest.approx(230.0)


def test_larger_code_is_slower_in_the_law():
    assert LAW.period(100, 251) > LAW.period(100, 250)
    assert LAW.period(100, 250, 9) > LAW.period(100, 250, 8)
    assert LAW.period(101, 250) > LAW.period(100, 250)


def test_dco_fit_needs_every_code():
    rows = law_points()
    with pytest.raises(FitError):
        fit.fit_dco(rows[:2] + rows[3:], 100, 250)
    with pytest.raises(FitError):
        fit.fit_dco([row for row in rows if row[2] == 8], 100, 250)
    with pytest.raises(FitError):
        fit.fit_dco([row for row in rows if row[0] == 100], 100, 250)


@pytest.mark.parametrize("bad", [np.nan, -1e-12])
def test_dco_fit_rejects_garbled_periods(bad):
    rows = law_points()
    rows[0] = rows[0][:3] + (bad,)
    with pytest.raises(FitError):
        fit.fit_dco(rows, 100, 250)


def test_band_pick_lands_the_fine_code_near_its_middle():
    bands = [0, 64, 128, 192, 255]
    periods = [150e-12, 160e-12, 170e-12, 180e-12, 190e-12]
    band, fine_code = fit.pick_band(bands, periods, 166.25e-12, fine_slope=20e-15, fine_ref=256)
    assert band == 104
    assert fine_code == pytest.approx(256.0)
    same, _ = fit.pick_band(bands[::-1], periods[::-1], 166.25e-12, 20e-15, 256)
    assert same == band


def test_band_pick_fails_out_of_range():
    with pytest.raises(FitError):
        fit.pick_band([0, 255], [150e-12, 190e-12], 250e-12, 20e-15, 256)
    with pytest.raises(FitError):
        fit.pick_band([0, 255], [190e-12, 150e-12], 170e-12, 20e-15, 256)


def test_edge_time_of_a_ramp():
    time = np.array([0.0, 10e-12, 40e-12, 100e-12, 110e-12, 140e-12])
    value = np.array([0.0, 0.0, 0.7, 0.7, 0.7, 0.7])
    rise = fit.edge_time(time, value, 0.14, 0.56)
    assert rise == pytest.approx([18e-12], rel=1e-9, abs=0)
    assert fit.ramp_for(18e-12) == pytest.approx(30e-12, rel=1e-9, abs=0)
    with pytest.raises(FitError):
        fit.edge_time(time, value, 0.14, 0.56, "fall")
