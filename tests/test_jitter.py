import math

import numpy as np
import pytest
from scipy import signal

from nookclock import jitter, measure
from nookclock.jitter import Envelope, JitterError, Kick, PhaseNoise, Source

F0 = 6.0e9


def approx(expected, rel=1e-6, abs=0.0):
    # pytest's default absolute tolerance of 1e-12 would pass any figure in seconds or coulombs
    return pytest.approx(expected, rel=rel, abs=abs)


# integration

def test_white_fm_through_a_high_pass_gives_the_closed_form():
    a2, corner = 4000.0, 5e6
    psd = Source(a2, 0.0)

    def high_pass(offset):
        return 1j * offset / (corner + 1j * offset)

    got = jitter.rms_jitter_ps(psd, F0, 1e6, 125e6, transfer=high_pass)
    phase = a2 / corner * (math.atan(125e6 / corner) - math.atan(1e6 / corner))
    want = math.sqrt(phase / 4) / (2 * math.pi * F0 / 2) * 1e12
    assert got == approx(want, rel=1e-4)


def test_free_running_white_fm_jitter():
    a2 = 4000.0
    got = jitter.rms_jitter_ps(Source(a2, 0.0), F0, 1e6, 125e6)
    want = math.sqrt(a2 * (1 / 1e6 - 1 / 125e6)) / (2 * math.pi * F0) * 1e12
    assert got == approx(want, rel=1e-4)
    # the output divider halves phase and frequency alike, so the time jitter is the DCO's
    assert jitter.rms_jitter_ps(Source(a2, 0.0), F0, divide=1) == approx(got, rel=1e-9)


def test_flicker_integrates_as_its_closed_form():
    a3 = 1e10
    got = jitter.rms_jitter_ps(Source(0.0, a3), F0, 1e6, 125e6)
    want = math.sqrt(a3 / 2 * (1 / 1e6**2 - 1 / 125e6**2)) / (2 * math.pi * F0) * 1e12
    assert got == approx(want, rel=1e-4)


@pytest.mark.parametrize("psd", [lambda f: -1e-9 / f**2, lambda f: np.full_like(f, np.nan), lambda f: 1.0, "psd"])
def test_garbled_psd_fails(psd):
    with pytest.raises(JitterError):
        jitter.rms_jitter_ps(psd, F0)


def test_integration_band_must_rise():
    with pytest.raises(JitterError):
        jitter.rms_jitter_ps(Source(1.0, 0.0), F0, 125e6, 1e6)


# conventions

def test_period_jitter_of_a_known_a2():
    # sigma_T = 100 fs at 6 GHz: a2 = 2 sigma^2 f0^3
    assert jitter.white_from_period_jitter(100e-15, F0) == approx(4320.0)
    assert jitter.period_jitter(4320.0, F0) == approx(100e-15)


def test_period_jitter_matches_the_phase_spectrum_of_a_random_walk():
    rng = np.random.default_rng(7)
    sigma, periods = 200e-15, 2**18
    error = np.cumsum(rng.normal(0.0, sigma, periods))
    phase = 2 * math.pi * F0 * error
    offsets, density = signal.welch(phase, fs=F0, nperseg=4096)
    picked = (offsets > 20e6) & (offsets < 200e6)
    a2 = np.median(density[picked] * offsets[picked] ** 2)
    assert a2 == approx(jitter.white_from_period_jitter(sigma, F0), rel=0.15)


def test_dbc_is_half_the_one_sided_phase_density():
    assert jitter.dbc(2e-9) == approx(-90.0)


def test_fractional_frequency_coefficients():
    noise = PhaseNoise("tt", F0, {"ring": Source(3600.0, 3.6e9)})
    assert noise.white_fm == approx(1e-16)
    assert noise.flicker_fm == approx(1e-10)
    assert noise.corner_offset() == approx(1e6)
    assert noise.psd(1e6) == approx(3600.0 / 1e12 + 3.6e9 / 1e18)


def test_phase_noise_record_round_trip_and_garbled():
    noise = PhaseNoise("ss", F0, {"ring": Source(2.0, 3.0), "iref": Source(1.0, 0.5)}, cpu_s=12.0)
    back = PhaseNoise.from_json(noise.to_json())
    assert back.sources == noise.sources and back.white == approx(3.0)
    assert back.detector_basis == jitter.ASSUMED
    with pytest.raises(JitterError):
        PhaseNoise.from_json('{"corner": "ss"}')
    with pytest.raises(JitterError):
        PhaseNoise.from_json("not json")
    with pytest.raises(JitterError):
        PhaseNoise("ss", F0, {"ring": Source(-1.0, 0.0)})
    with pytest.raises(JitterError):
        PhaseNoise("ss", F0, {})


def test_printed_figures_carry_the_estimate_label():
    text = "\n".join(PhaseNoise("ss", F0, {"ring": Source(3600.0, 0.0)}).lines())
    assert jitter.LABEL in text and "assumption" in text
    assert "dco_l_1mhz_dbc = -87.45" in text


# kicks on a waveform with a known answer

OMEGA = 2 * math.pi * F0
AMPLITUDE = 0.3
CAPACITANCE = 50e-15


def lc_waveform(kicks, stop, step=0.05e-12, offset=0.0):
    """v = A cos(w t) of an ideal LC tank, each kick adding q/C to v at its time, and with an
    offset a copy of v shifted by that phase, which moves with the tank's phase."""
    time = np.arange(0.0, stop, step)
    value = np.empty_like(time)
    amplitude, phase, begin = AMPLITUDE, 0.0, 0.0
    bounds = [kick.time for kick in kicks] + [stop]
    for index, bound in enumerate(bounds):
        inside = (time >= begin) & (time < bound)
        value[inside] = amplitude * np.cos(OMEGA * time[inside] + phase + offset)
        if index < len(kicks):
            kick = kicks[index]
            now = OMEGA * kick.time + phase
            cosine = amplitude * math.cos(now) + kick.charge / CAPACITANCE
            sine = amplitude * math.sin(now)
            amplitude = math.hypot(cosine, sine)
            phase = math.atan2(sine, cosine) - OMEGA * kick.time
        begin = bound
    return time, value


def lc_edges(kicks, stop):
    """Zero crossings of v and of two copies a third of a cycle apart, as the ring's three nodes give."""
    every = []
    for offset in (0.0, 2 * math.pi / 3, 4 * math.pi / 3):
        time, value = lc_waveform(kicks, stop, offset=offset)
        every.append(measure.crossings(time, value, 0.0, "both"))
    return np.sort(np.concatenate(every))


def lc_isf(phase):
    # a kick dv at w t shifts the zero crossings by sin(w t) dv / (A w); phase 0 is the rising crossing
    return -np.cos(2 * math.pi * phase) / (AMPLITUDE * OMEGA * CAPACITANCE)


@pytest.mark.parametrize("charge", [0.2e-15, -0.2e-15])
def test_kicks_on_a_tank_give_its_known_sensitivity(charge):
    period = 1 / F0
    kicks, end = jitter.kick_plan(["v"], 20, 3.2 * period, period, 1.5, charge)
    stop = end + 3 * period
    time, plain = lc_waveform([], stop)
    edges = lc_edges([], stop)
    offsets = jitter.edge_offsets(lc_edges(kicks, stop), edges)
    shifts = jitter.kick_shifts(edges, offsets, kicks, 0.8 * period, 0.1 * period)
    phases = jitter.kick_phases(kicks, measure.crossings(time, plain, 0.0, "rise"))
    phases, isf = jitter.isf_from_shifts(phases, shifts, charge)
    want = lc_isf(phases)
    assert np.max(np.abs(isf - want)) < 0.02 * np.max(np.abs(want))
    assert np.ptp(phases) > 0.9


@pytest.mark.parametrize("count", [8, 12, 20])
def test_kicks_on_a_node_take_every_phase_once(count):
    kicks, _ = jitter.kick_plan(["a", "b"], count, 0.0, 1.0, 1.5, 1e-15)
    phases = np.array([kick.time for kick in kicks[:count]]) % 1.0
    assert np.round(np.sort(phases) * count) == pytest.approx(np.arange(count), rel=0, abs=1e-6)


@pytest.mark.parametrize("count", [10, 14])
def test_kick_plan_that_repeats_phases_fails(count):
    with pytest.raises(JitterError):
        jitter.kick_plan(["a"], count, 0.0, 1.0, 1.5, 1e-15)


def test_a_kick_on_the_rising_edge_makes_edges_early():
    period = 1 / F0
    # the tank rises through zero at w t = -pi/2; charge added there lifts v, so later crossings come early
    rising = 3.75 * period
    for charge, sign in ((0.2e-15, -1), (-0.2e-15, 1)):
        kicks = [Kick("v", rising, charge)]
        edges = lc_edges([], 8 * period)
        offsets = jitter.edge_offsets(lc_edges(kicks, 8 * period), edges)
        shift = jitter.kick_shifts(edges, offsets, kicks, 0.8 * period)[0]
        assert np.sign(shift) == sign
        assert abs(shift) == approx(abs(charge) / (AMPLITUDE * OMEGA * CAPACITANCE), rel=0.02)


def test_shifts_add_up_from_kick_to_kick():
    edges = np.arange(0, 200) * 10e-12
    kicks = [Kick("a", 300e-12, 1e-15), Kick("a", 800e-12, 1e-15), Kick("a", 1300e-12, 1e-15)]
    steps = np.array([0.2e-12, -0.5e-12, 0.1e-12])
    offsets = sum(np.where(edges > kick.time, step, 0.0) for kick, step in zip(kicks, steps))
    shifts = jitter.kick_shifts(edges, offsets, kicks, 50e-12, 5e-12)
    assert shifts == approx(steps, abs=1e-18)


def test_kicks_too_close_fail():
    edges = np.arange(0, 50) * 10e-12
    kicks = [Kick("a", 100e-12, 1e-15), Kick("a", 120e-12, 1e-15)]
    with pytest.raises(JitterError):
        jitter.kick_shifts(edges, np.zeros_like(edges), kicks, 50e-12)


def test_edge_lists_that_do_not_pair_fail():
    plain = np.arange(10) * 10e-12
    with pytest.raises(JitterError):
        jitter.edge_offsets(plain[:-1], plain)
    with pytest.raises(JitterError):
        jitter.edge_offsets(plain + 4e-12, plain)
    garbled = plain.copy()
    garbled[3] = np.nan
    with pytest.raises(JitterError):
        jitter.edge_offsets(garbled, plain)


def test_kick_phase_from_the_reference_edges():
    reference = np.array([0.0, 100e-12, 200e-12])
    kicks = [Kick("a", 125e-12, 1e-15), Kick("a", 50e-12, 1e-15)]
    assert jitter.kick_phases(kicks, reference) == approx([0.25, 0.5])
    with pytest.raises(JitterError):
        jitter.kick_phases([Kick("a", 250e-12, 1e-15)], reference)


def test_kick_source_carries_its_charge():
    kick = Kick("xdco.n1", 1e-9, 0.3e-15, 4e-12)
    fields = kick.source("k").split("PWL(")[1].rstrip(")").split()
    time = np.array(fields[0::2], dtype=float)
    current = np.array(fields[1::2], dtype=float)
    assert np.trapezoid(current, time) == approx(0.3e-15)
    assert kick.source("k").startswith("Ik vss xdco.n1 ")


# kick checks on simulated vectors

def kick_vectors(charge_made, step_sign):
    time = np.linspace(0, 20e-12, 401)
    kick = Kick("n", 10e-12, 0.3e-15)
    current = np.interp(time, [8e-12, 10e-12, 12e-12], [0, 2 * charge_made / 4e-12, 0], left=0, right=0)
    plain = {"time": time, "n": np.full_like(time, 0.3)}
    kicked = {"time": time, "n": 0.3 + step_sign * 0.006 * (time > 10e-12), "@ikick0[current]": current}
    return kicked, plain, kick


def test_kick_check_passes_a_sound_kick():
    kicked, plain, kick = kick_vectors(0.3e-15, 1)
    steps = jitter.check_kicks(kicked, plain, [kick], [0.0])
    assert steps[0] == approx(0.006)


@pytest.mark.parametrize("made, sign", [(0.15e-15, 1), (0.6e-15, 1), (0.3e-15, -1)])
def test_kick_check_fails_a_wrong_charge_or_sign(made, sign):
    kicked, plain, kick = kick_vectors(made, sign)
    with pytest.raises(JitterError):
        jitter.check_kicks(kicked, plain, [kick], [0.0])


def test_kick_check_fails_without_the_current():
    kicked, plain, kick = kick_vectors(0.3e-15, 1)
    del kicked["@ikick0[current]"]
    with pytest.raises(JitterError):
        jitter.check_kicks(kicked, plain, [kick], [0.0])


def test_kick_check_reads_the_plain_run_at_the_kicked_run_lag():
    # inside a falling edge the kicked run, 0.5 ps late from earlier kicks, sits above the plain one
    time = np.linspace(0, 20e-12, 2001)
    kick = Kick("n", 10e-12, 0.3e-15)
    current = np.interp(time, [8e-12, 10e-12, 12e-12], [0, 1.5e-4, 0], left=0, right=0)
    plain = {"time": time, "n": 0.6 - 0.02e12 * time}
    kicked = {"time": time, "n": 0.6 - 0.02e12 * (time - 0.5e-12) - 0.002 * (time > 10e-12),
              "@ikick0[current]": current}
    with pytest.raises(JitterError):
        jitter.check_kicks(kicked, plain, [kick], [0.5e-12])
    kicked["n"] = kicked["n"] + 0.004 * (time > 10e-12)
    assert jitter.check_kicks(kicked, plain, [kick], [0.5e-12])[0] == approx(0.002, abs=1e-6)


def test_linearity_error():
    single = np.array([100e-15, -400e-15, 50e-15])
    assert jitter.linearity_error(single, 2 * single) == approx(0.0)
    assert jitter.linearity_error(single, np.array([220e-15, -800e-15, 100e-15])) == approx(0.025)
    with pytest.raises(JitterError):
        jitter.linearity_error(single, single[:2])


# envelope and combination

def sine_isf(offset):
    phases = np.arange(16) / 16
    return {"n": (phases, 500.0 * (np.sin(2 * math.pi * phases) + offset))}


def flat_envelope(points=16, flicker=2e-11, low=1e-11, high=1e-11):
    shape = (1, 1, points)
    return Envelope(np.arange(points) / points, ["xdco.xring.np1a"], ("n",),
                    np.full(shape, flicker), np.full(shape, low), np.full(shape, high))


def test_combine_on_a_known_sensitivity():
    # h = 500 (sin + 0.3) s/C: mean 150, mean square 500^2 (0.5 + 0.09)
    sources = jitter.combine(F0, sine_isf(0.3), flat_envelope(), lambda device: "ring")
    ring = sources["ring"]
    assert ring.flicker == approx(F0**2 * (150 * 2e-11) ** 2, rel=1e-6)
    white = F0**2 * 1e-22 * (500**2 * 0.59 - 150**2 + 150**2)
    assert ring.white == approx(white, rel=1e-6)


def test_combine_uses_the_slow_density_for_the_cycle_average():
    quiet = jitter.combine(F0, sine_isf(0.3), flat_envelope(low=0.0), lambda device: "ring")["ring"]
    assert quiet.white == approx(F0**2 * 1e-22 * 500**2 * 0.5, rel=1e-6)
    # a sensitivity with no average sees no flicker
    none = jitter.combine(F0, sine_isf(0.0), flat_envelope(), lambda device: "ring")["ring"]
    assert none.flicker < 1e-6 * quiet.white


def test_combine_sums_nodes_with_their_signs():
    phases = np.arange(8) / 8
    isf = {"a": (phases, np.full(8, 100.0)), "b": (phases, np.full(8, 100.0))}
    same = np.ones((1, 2, 8)) * 1e-11
    opposite = same.copy()
    opposite[0, 1, :] *= -1
    for amplitudes, want in ((same, (200 * 1e-11) ** 2), (opposite, 0.0)):
        envelope = Envelope(phases, ["d"], ("a", "b"), amplitudes, amplitudes, amplitudes)
        assert jitter.combine(F0, isf, envelope, lambda device: "x")["x"].flicker == approx(
            F0**2 * want, abs=1e-12)


def test_combine_refuses_a_garbled_envelope():
    envelope = flat_envelope()
    envelope.thermal_high = envelope.thermal_high[:, :, :-1]
    with pytest.raises(JitterError):
        jitter.combine(F0, sine_isf(0.3), envelope, lambda device: "ring")
    uneven = flat_envelope()
    uneven.phases = np.concatenate([np.arange(15) / 30, [0.9]])
    with pytest.raises(JitterError):
        jitter.combine(F0, sine_isf(0.3), uneven, lambda device: "ring")
    with pytest.raises(JitterError):
        jitter.combine(F0, {"m": sine_isf(0.3)["n"]}, flat_envelope(), lambda device: "ring")


@pytest.mark.parametrize("power, cross, want", [
    ([4.0, 1.0, 0.0], {(0, 1): -2.0, (0, 2): 0.0, (1, 2): 0.0}, [2.0, -1.0, 0.0]),
    ([1.0, 4.0, 0.0], {(0, 1): -2.0, (0, 2): 0.0, (1, 2): 0.0}, [-1.0, 2.0, 0.0]),
    ([1.0, 4.0, 9.0], {(0, 1): 2.0, (0, 2): 3.0, (1, 2): -6.0}, [1.0, -2.0, 3.0]),
])
def test_signed_amplitudes_follow_the_largest_node(power, cross, want):
    assert jitter.signed_amplitudes(power, cross) == approx(want)


def test_device_noise_reads_totals_and_flicker():
    vectors = {"frequency": np.array([1e6, 1e9]),
               "onoise_n.xdco.xring.np1a": np.array([5e-12, 3e-12]),
               "onoise_n.xdco.xring.np1a_1overf": np.array([4e-12, 1e-13]),
               "onoise_r.xiref.r1": np.array([2e-12, 2e-12]),
               "onoise_r.xiref.r1_1overf": np.array([0.0, 0.0])}
    found = jitter.device_noise(vectors, 1e6)
    assert found["xdco.xring.np1a"] == approx((16e-24, 9e-24))
    assert found["xiref.r1"] == approx((0.0, 4e-24))
    with pytest.raises(Exception):
        jitter.device_noise(vectors, 1e7)
    del vectors["onoise_n.xdco.xring.np1a"]
    with pytest.raises(Exception):
        jitter.device_noise(vectors, 1e6)
    with pytest.raises(Exception):
        jitter.device_noise({"frequency": np.array([1e6])}, 1e6)


def test_source_groups():
    assert jitter.source_group("xdco.xring.nh1") == "ring_header"
    assert jitter.source_group("xdco.xring.np2a") == "ring_stages"
    assert jitter.source_group("xdco.xfine.ntc3") == "fine_load"
    assert jitter.source_group("xdco.xbank2.nb5") == "band_switches"
    assert jitter.source_group("xiref.npd") == "iref"
    assert jitter.source_group("xdiv2.n1") == "taps_and_loads"
    assert jitter.shared_bias("xdco.xfine.ntc3") and jitter.shared_bias("xiref.nnd")
    assert not jitter.shared_bias("xdco.xfine.nhc") and not jitter.shared_bias("xdco.xring.np1a")


# detector edges

def test_edge_crossing_and_slope_of_a_ramp():
    time = np.linspace(0, 100e-12, 1001)
    falling = np.clip(0.7 - (time - 40e-12) * 0.7 / 20e-12, 0, 0.7)
    at, slope = jitter.edge_crossing(time, falling, 0.35, 10e-12)
    assert at == approx(50e-12, rel=1e-6)
    assert slope == approx(-0.7 / 20e-12, rel=1e-6)
    with pytest.raises(Exception):
        jitter.edge_crossing(time, falling, 0.35, 60e-12)


def test_band_rms_of_white_and_flicker_noise():
    frequency = np.geomspace(1e6, 1e11, 51)
    white = np.full(frequency.size, 1e-9)
    assert jitter.band_rms(frequency, white) == approx(math.sqrt(1e-18 * (1e11 - 1e6)), rel=1e-2)
    flicker = np.sqrt(1e-12 / frequency)
    assert jitter.band_rms(frequency, flicker) == approx(math.sqrt(1e-12 * math.log(1e5)), rel=1e-3)
    with pytest.raises(Exception):
        jitter.band_rms(frequency[:30], white[:30])
    garbled = white.copy()
    garbled[10] = np.nan
    with pytest.raises(Exception):
        jitter.band_rms(frequency, garbled)


def test_decision_sigma_of_a_known_gain():
    # a device whose noise reaches the decision with 1e-3 V per A/sqrt(Hz) for 20 ps, through a gain
    # of 0.1 V/ps: variance 0.5 * 1e-6 * 20e-12, sigma 3.16e-9 V, 31.6 fs
    total, parts = jitter.decision_sigmas({"n4": np.full(20, 1e-3)}, 1e-12, 0.1 / 1e-12)
    assert total == approx(math.sqrt(0.5 * 1e-6 * 20e-12) / 1e11)
    assert parts["n4"] == approx(total)
    both, _ = jitter.decision_sigmas({"n4": np.full(20, 1e-3), "n5": np.full(20, -1e-3)}, 1e-12, -1e11)
    assert both == approx(total * math.sqrt(2))
    with pytest.raises(JitterError):
        jitter.decision_sigmas({"n4": np.full(20, np.nan)}, 1e-12, 1e11)
    with pytest.raises(JitterError):
        jitter.decision_sigmas({"n4": np.full(20, 1e-3)}, 1e-12, 0.0)
    with pytest.raises(JitterError):
        jitter.decision_sigmas({}, 1e-12, 1e11)


def pwl_times(line):
    values = [float(value) for value in line.split("PWL(")[1].rstrip(")").split()]
    return set(values[0::2])


def test_every_decision_run_takes_the_same_breakpoints():
    instants = np.linspace(410e-12, 422e-12, 12)
    delays = (4.7e-12, 4.65e-12, 4.75e-12, 5.0e-12)
    breaks = jitter.decision_breaks(instants, delays)
    shared = pwl_times(jitter.break_source(breaks)[0])
    for instant in instants[[0, 5, 11]]:
        kick = Kick("xsa.rp", instant, 2e-18, jitter.DECISION_WIDTH)
        assert pwl_times(kick.source("kick0")) - {0.0} <= shared
    for delay in delays:
        fb = jitter.source_corners(delay)
        assert fb[1] - fb[0] == approx(jitter.SOURCE_EDGE)
        assert set(fb) <= shared
    assert jitter.source_corners(4.7e-12)[0] == approx(jitter.DETECTOR_EDGE + 4.7e-12 - jitter.SOURCE_EDGE / 2)
    assert not set(jitter.source_corners(6e-12)) <= shared
    with pytest.raises(JitterError):
        jitter.break_source([])
    with pytest.raises(JitterError):
        jitter.break_source([-1e-12, 1e-12])


def test_summary_ranks_the_sources_at_1_mhz():
    noise = PhaseNoise("ss", F0, {"ring": Source(2000.0, 0.0), "iref": Source(0.0, 8e9), "lines": Source(10.0, 0.0)},
                       detector_sigma=0.294e-12, detector_basis=jitter.ESTIMATED)
    text = noise.summary(count=2)
    assert text.index("iref") < text.index("ring") and "lines" not in text
    assert f"iref {jitter.dbc(8e9 / 1e18):.1f}" in text and f"ring {jitter.dbc(2000.0 / 1e12):.1f}" in text
    assert f"L(1 MHz) {jitter.dbc(2000.0 / 1e12 + 8e9 / 1e18 + 10.0 / 1e12):.1f} dBc/Hz" in text
    assert "detector 0.294 ps rms (estimate)" in text


def test_nearest_band_inside_and_beyond_the_measured_bands():
    bands = [6, 14, 22]
    periods = [153.3e-12, 167.1e-12, 182.3e-12]
    band, period, inside = jitter.nearest_band(bands, periods, 1 / 166.7e-12)
    assert (band, inside) == (14, True) and period == approx(167.1e-12)
    band, period, inside = jitter.nearest_band(bands, periods, 1 / 160.2e-12)
    assert (band, inside) == (10, True) and period == approx((153.3e-12 + 167.1e-12) / 2)
    # beyond the slow end: the line through the end bands, 29e-12 / 16 a band
    band, period, inside = jitter.nearest_band(bands, periods, 1 / 200.0e-12)
    slope = (182.3e-12 - 153.3e-12) / 16
    assert not inside and band == round(22 + (200.0e-12 - 182.3e-12) / slope)
    assert period == approx(182.3e-12 + slope * (band - 22))
    band, period, inside = jitter.nearest_band(bands, periods, 1 / 140.0e-12)
    assert not inside and band < 6 and period < 153.3e-12
    with pytest.raises(Exception):
        jitter.nearest_band(bands, [167e-12, 153e-12, 182e-12], 6e9)
    with pytest.raises(JitterError):
        jitter.nearest_band([6], [153e-12], 6e9)
