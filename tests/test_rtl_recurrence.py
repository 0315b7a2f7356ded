"""Known answers of the phase recurrence."""

import numpy as np
import pytest

from nookclock.recurrence import DcoLaw, DividerLoop, LoopParameters, PhaseRecurrence


def quiet(**changes) -> LoopParameters:
    return LoopParameters(detector_sigma_ps=0.0, **changes)


def test_slow_fine_code_ramps_phase_later():
    rec = PhaseRecurrence(quiet(fine_match=250.0), phase_ps=-10.0)
    phases = [rec.advance(260, 8) for _ in range(5)]
    assert np.allclose(np.diff([-10.0] + phases), 4.8)
    assert phases[-1] == pytest.approx(14.0)


def test_fast_fine_code_ramps_phase_earlier():
    rec = PhaseRecurrence(quiet(fine_match=250.0))
    for _ in range(10):
        rec.advance(247, 8)
    assert rec.phase_ps == pytest.approx(-14.4)


def test_prop_kick_sign_and_size():
    rec = PhaseRecurrence(quiet(fine_match=300.0))
    assert rec.step_ps(300, 11) == pytest.approx(0.18)
    assert rec.step_ps(300, 5) == pytest.approx(-0.18)
    assert rec.step_ps(300, 8) == 0.0


def test_fractional_fine_code_from_the_sigma_delta():
    rec = PhaseRecurrence(quiet(fine_match=100.25))
    assert rec.step_ps(100, 8) == pytest.approx(-0.12)


def test_decision_follows_the_phase_sign():
    rec = PhaseRecurrence(quiet(), phase_ps=-3.0)
    assert rec.decide() == 1
    rec = PhaseRecurrence(quiet(), phase_ps=3.0)
    assert rec.decide() == 0


def test_decision_wraps_beyond_half_a_period():
    # fb 2.1 ns early is 1.9 ns late for the next reference edge
    assert PhaseRecurrence(quiet(), phase_ps=-2100.0).decide() == 0
    assert PhaseRecurrence(quiet(), phase_ps=-1900.0).decide() == 1
    assert PhaseRecurrence(quiet(), phase_ps=-4003.0).decide() == 1


def test_fast_shift_of_five_percent():
    rec = PhaseRecurrence(quiet(fine_match=256.0))
    rec.shift_frequency(0.05)
    rec.advance(256, 8)
    assert rec.phase_ps == pytest.approx(4000.0 / 1.05 - 4000.0)
    assert rec.phase_ps == pytest.approx(-190.476, abs=1e-3)


def test_slipping_phase_gives_a_beat_of_early_and_late():
    rec = PhaseRecurrence(quiet(fine_match=256.0))
    rec.shift_frequency(0.05)
    decisions = []
    for _ in range(210):
        decisions.append(rec.decide())
        rec.advance(256, 8)
    # 4000 / 190.5 = 21 cycles a beat, about half of them early
    assert 0.4 < np.mean(decisions) < 0.6
    changes = np.count_nonzero(np.diff(decisions))
    assert 18 <= changes <= 21


def test_noise_is_seeded_and_has_the_stated_sigma():
    params = LoopParameters(detector_sigma_ps=1.5, seed=7)
    first, second = PhaseRecurrence(params), PhaseRecurrence(params)
    draws = []
    for _ in range(20000):
        assert first.decide() == second.decide()
        draws.append(first.last_noise_ps)
    assert np.std(draws) == pytest.approx(1.5, rel=0.03)


def test_noise_blurs_decisions_near_zero_phase():
    rec = PhaseRecurrence(LoopParameters(detector_sigma_ps=1.0, seed=3), phase_ps=-0.5)
    early = np.mean([rec.decide() for _ in range(20000)])
    # P(n < 0.5 ps) for sigma 1 ps
    assert early == pytest.approx(0.6915, abs=0.015)


def test_fb_edge_time_ahead_of_the_recurrence():
    rec = PhaseRecurrence(quiet(fine_match=256.0), phase_ps=5.0)
    rec.advance(266, 8)
    assert rec.fb_edge_ps(1) == pytest.approx(4000.0 + 9.8)
    assert rec.fb_edge_ps(3) == pytest.approx(12000.0 + 9.8 + 2 * 4.8)
    with pytest.raises(ValueError):
        rec.fb_edge_ps(0)


@pytest.mark.parametrize("fine, prop", [(512, 8), (-1, 8), (float("nan"), 8), (256, 16), (256, 2.5)])
def test_codes_out_of_range_fail(fine, prop):
    rec = PhaseRecurrence(quiet())
    with pytest.raises(ValueError):
        rec.advance(fine, prop)


def test_bad_parameters_fail():
    with pytest.raises(ValueError):
        PhaseRecurrence(quiet(), phase_ps=float("inf"))
    with pytest.raises(ValueError):
        PhaseRecurrence(LoopParameters(detector_sigma_ps=-1.0))
    with pytest.raises(ValueError):
        PhaseRecurrence(quiet(fb_high_fraction=1.2))
    with pytest.raises(ValueError):
        PhaseRecurrence(quiet()).shift_frequency(float("nan"))


def test_band_code_above_its_reference_is_slower():
    rec = PhaseRecurrence(quiet(fine_match=256.0, band_step_lsb=64.0, band_ref=100))
    assert rec.step_ps(256, 8, 101) == pytest.approx(64 * 0.48)
    assert rec.step_ps(256, 8, 99) == pytest.approx(-64 * 0.48)
    # a re-bank trades one band code for band_step_lsb fine codes
    assert rec.step_ps(192, 8, 101) == pytest.approx(0.0)
    assert rec.step_ps(256, 8) == 0.0
    with pytest.raises(ValueError):
        rec.step_ps(256, 8, 256)


def test_restart_sets_the_phase_of_the_next_edge():
    rec = PhaseRecurrence(quiet(fine_match=250.0), phase_ps=-3000.0)
    rec.advance(240, 8)
    assert rec.restart(40.0) == 40.0
    assert rec.cycle == 2 and rec.phase_ps == 40.0
    # no step is carried across the stop
    assert rec.fb_edge_ps(4) == pytest.approx(4 * 4000.0 + 40.0)
    with pytest.raises(ValueError):
        rec.restart(float("nan"))


# DCO law and the DCO, MMD and detector model of the sequencer tests

def test_dco_law_known_periods():
    law = DcoLaw(fastest_ps=100.0, first_step=0.01, last_step=0.01, bit_error=(0.0,) * 8, fine_lsb=1e-4)
    assert law.period_ps(0, 256, 8) == pytest.approx(100.0, rel=1e-12)
    assert law.period_ps(1, 256, 8) == pytest.approx(100.0 * np.exp(0.01), rel=1e-12)
    # a larger fine code and a kick up are slower
    assert law.period_ps(0, 266, 8) == pytest.approx(100.1, rel=1e-12)
    assert law.period_ps(0, 256, 10) == pytest.approx(100.0 * (1 + 2 * 1.5e-5), rel=1e-12)
    assert law.band_step_lsb(7) == pytest.approx((np.exp(0.01) - 1) / 1e-4, rel=1e-9)
    # band 4 would need 366, outside the window
    band, fine = law.codes_for(100.0 * np.exp(0.05) * 1.001, (200, 300))
    assert (band, fine) == (5, pytest.approx(266.0, abs=1e-6))


def test_dco_law_fine_curve():
    law = DcoLaw(fastest_ps=100.0, first_step=0.01, last_step=0.01, bit_error=(0.0,) * 8, fine_lsb=1e-4,
                 fine_curve=0.5 * 1e-4 * 1.5e-3)
    low = law.period_ps(0, 1, 8) - law.period_ps(0, 0, 8)
    high = law.period_ps(0, 511, 8) - law.period_ps(0, 510, 8)
    middle = law.period_ps(0, 257, 8) - law.period_ps(0, 256, 8)
    assert middle == pytest.approx(100.0 * 1e-4 * (1 + 0.75e-3), rel=1e-9)
    assert high / low == pytest.approx((1 + 1.5e-3 * 254.5) / (1 - 1.5e-3 * 255.5), rel=1e-9)
    for fine in (40.0, 256.0, 470.0):
        band, found = law.codes_for(law.period_ps(0, fine, 8), window=(0.0, 511.0))
        assert band == 0 and found == pytest.approx(fine, abs=1e-6)
    assert DcoLaw(fine_curve=0.0).fine_offset(-37.5) == -37.5
    for offset in (-200.0, 0.0, 150.0):
        linear = offset + law.fine_curve / law.fine_lsb * offset * offset
        assert law.fine_offset(linear) == pytest.approx(offset, abs=1e-9)


def test_dco_law_bit_error_moves_only_its_bit():
    plain = DcoLaw(bit_error=(0.0,) * 8)
    heavy = DcoLaw(bit_error=(0.0,) * 5 + (0.3, 0.0, 0.0))
    assert heavy.band_log(31) == plain.band_log(31)
    assert heavy.band_log(32) - plain.band_log(32) == pytest.approx(0.3 * plain.local_step(32), rel=1e-12)


def test_dco_law_refuses_codes_out_of_range():
    law = DcoLaw()
    for band, fine, prop in ((256, 256, 8), (0, 512, 8), (0, -1, 8), (0, 256, 16), (0, float("nan"), 8)):
        with pytest.raises(ValueError):
            law.period_ps(band, fine, prop)


def quiet_loop(first_edge: float, delay_ps: float = 0.0) -> DividerLoop:
    law = DcoLaw(fastest_ps=250.0, bit_error=(0.0,) * 8)
    return DividerLoop(law, first_edge=first_edge, restart_delay_ps=delay_ps, detector_sigma_ps=0.0)


def test_first_fb_edge_after_release():
    loop = quiet_loop(16.0, delay_ps=40.0)
    assert loop.advance(0, 256, 8, 0, running=True) == []
    # edge 16 of a 250 ps DCO with 40 ps of restart delay, high for 16 - 9 periods
    assert loop.advance(0, 256, 8, 0, running=True) == [(pytest.approx(40.0), 1), (pytest.approx(1790.0), 0)]
    assert loop.phase_error_ps(1) == pytest.approx(40.0)


def test_mmd_takes_the_modulus_latched_before_its_first_decisions():
    loop = quiet_loop(16.0, delay_ps=10.0)
    assert loop.advance(0, 256, 8, 8, running=True) == []
    # ratio 0 from the next edge on comes after the latch closed on DCO edge 8
    first = loop.advance(0, 256, 8, 0, running=True)
    second = loop.advance(0, 256, 8, 0, running=True)
    assert first[0] == (pytest.approx(10.0), 1)
    # 24 DCO periods later, and fb high for 24 - 9 of them, then 16 - 9 at ratio 0
    assert first[1] == (pytest.approx(10.0 + 15 * 250.0), 0)
    assert second == [(pytest.approx(10.0 + 24 * 250.0 - 4000.0), 1),
                      (pytest.approx(10.0 + 24 * 250.0 + 7 * 250.0 - 4000.0), 0)]


def test_detector_reads_fb_level_at_the_edge():
    early = quiet_loop(15.8)
    late = quiet_loop(16.2)
    for loop in (early, late):
        loop.advance(0, 256, 8, 0, running=True)
    assert early.decide() == 1 and late.decide() == 0


def test_stop_holds_fb_low_and_restart_starts_over():
    loop = quiet_loop(15.8)
    assert loop.advance(0, 256, 8, 0, running=True) == [(pytest.approx(3950.0), 1)]
    # fb was still high at the stop
    assert loop.advance(0, 256, 8, 0, running=False) == [(0.0, 0)]
    assert loop.decide() == 0
    assert loop.advance(0, 256, 8, 0, running=True) == [(pytest.approx(3950.0), 1)]


def test_divider_refuses_garbled_inputs():
    loop = quiet_loop(16.0)
    with pytest.raises(ValueError):
        loop.advance(0, 256, 8, 16, running=True)
    with pytest.raises(ValueError):
        loop.phase_error_ps(5)
    with pytest.raises(ValueError):
        DividerLoop(DcoLaw(), first_edge=0.0)
