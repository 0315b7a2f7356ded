import math

import numpy as np
import pytest

from nookclock import model, model_cocotb, modelbench
from nookclock.measure import MeasureError
from nookclock.model_cocotb import CTRL, RATIO, Case

REF = model.REF_PERIOD


# output timing error and settling

def grid(ratio, count, start=0.0, offset=0.0):
    return start + offset + np.arange(count) * 2 * REF / ratio


def test_output_tie_reads_a_locked_output_as_zero():
    edges = grid(24, 3000, offset=37e-12)
    _, error = modelbench.output_tie(edges, 24, 0.0, edges[1500])
    assert np.max(np.abs(error)) < 1e-16


def test_output_tie_sees_a_wrong_ratio_and_a_step():
    edges = grid(17, 3000)
    _, error = modelbench.output_tie(edges, 24, 0.0, edges[1500])
    assert np.ptp(error) > 0.9 * 2 * REF / 24

    edges = grid(24, 3000)
    edges[:1000] -= 30e-12
    _, error = modelbench.output_tie(edges, 24, 0.0, edges[2000])
    assert error[0] == pytest.approx(-30e-12, abs=1e-15)
    assert error[-1] == pytest.approx(0.0, abs=1e-15)


def test_settled_from():
    times = np.arange(10.0)
    values = np.array([5, 4, 3, 0.5, 2, 0.1, 0.2, 0, 0.3, 0.1])
    assert modelbench.settled_from(times, values, 1.0) == 5.0
    assert modelbench.settled_from(times, values[::-1], 1.0) is None
    assert modelbench.settled_from(times, np.zeros(10), 1.0, begin=3.0) == 3.0
    with pytest.raises(MeasureError):
        modelbench.settled_from(times, values[:5], 1.0)


def test_shortest_cycle():
    edges = np.array([0.0, 1.0, 2.0, 2.9, 4.0, 4.5, 5.5])
    assert modelbench.shortest_cycle(edges, 1.5, 3.5) == pytest.approx(0.9)
    assert modelbench.shortest_cycle(edges, 4.2, 6.0) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        modelbench.shortest_cycle(edges, 10.0, 11.0)


# jitter

def test_rms_jitter_of_a_sinusoid_inside_and_outside_the_band():
    period = 1 / 3e9
    index = np.arange(120_000)
    amplitude = 2e-12
    inside = index * period + amplitude * np.sin(2 * np.pi * 10e6 * index * period)
    assert modelbench.rms_jitter(inside) == pytest.approx(amplitude / math.sqrt(2), rel=0.05)
    outside = index * period + amplitude * np.sin(2 * np.pi * 400e6 * index * period)
    assert modelbench.rms_jitter(outside) < 0.05 * amplitude
    with pytest.raises(MeasureError):
        modelbench.rms_jitter(inside[:50])


# picking the worst, in both orders

def test_worst_takes_the_largest_and_a_failure_over_any_number():
    assert modelbench.worst([(16, 1.0), (17, 2.0)], key=lambda item: item[1]) == (17, 2.0)
    assert modelbench.worst([(17, 2.0), (16, 1.0)], key=lambda item: item[1]) == (17, 2.0)
    assert modelbench.worst([(16, None), (17, 2.0)], key=lambda item: item[1]) == (16, None)
    assert modelbench.worst([(17, 2.0), (16, None)], key=lambda item: item[1]) == (16, None)


def test_longest_run():
    assert modelbench.longest_run([1, 1, 0, 1, 1, 1, 0]) == (3, 6)
    assert modelbench.longest_run([1, 1, 1, 0, 1, 1]) == (0, 3)
    with pytest.raises(MeasureError):
        modelbench.longest_run([0, 0])


def test_enable_cycle_counts_the_writes_ahead_of_it():
    case = Case("c", 10, writes=[(0, RATIO, 20), (0, 5, 100), (0, CTRL, 1)])
    assert modelbench.enable_cycle(case) == 2
    with pytest.raises(model.ModelError):
        modelbench.enable_cycle(Case("c", 10, writes=[(0, RATIO, 20)]))


def lock_trace(lock, shift=0.0):
    lock = np.asarray(lock, dtype=float)
    return model_cocotb.Trace("c", {"lock": lock, "time": np.arange(lock.size) * REF + shift,
                                    "shift": np.full(lock.size, shift)}, np.zeros(0), np.zeros(0))


def test_lock_rise_finds_the_first_high_edge_after_the_start():
    trace = lock_trace([0, 1, 0, 0, 1, 1], shift=3e-12)
    assert modelbench.lock_rise(trace, 0) == pytest.approx(1 * REF)
    assert modelbench.lock_rise(trace, 2) == pytest.approx(4 * REF)
    assert modelbench.lock_rise(lock_trace([0, 0, 0]), 0) is None


def test_cold_cases_give_every_ratio_its_own_seeds():
    cases = modelbench.cold_cases(model.Parameters.nominal("tt"), 1, (5, 4), seeds=3)
    assert len(cases) == 3 * len(modelbench.RATIOS)
    assert len({case.seed for case in cases}) == len(cases)
    assert sorted({int(case.name.split("_")[1]) for case in cases}) == list(modelbench.RATIOS)
    assert all(modelbench.enable_cycle(case) == 2 for case in cases)


# MMD counts from waveforms

def mmd_vectors(counts, stop_edges=60, period=1 / 6e9, delay=38e-12, release=0.3e-9):
    step = period / 200
    time = np.arange(0, release + stop_edges * period, step)
    vectors = {"time": time}
    clock_rises = release + (np.arange(stop_edges) + 0.5) * period
    for code, count in counts.items():
        clock = (np.mod(time - release - 0.5 * period, period) < period / 2) & (time > release + 0.5 * period)
        vectors[f"clk{code}"] = clock * 0.7
        fb = np.zeros_like(time)
        rises = [clock_rises[15], clock_rises[15 + count]] if 15 + count < stop_edges else [clock_rises[15]]
        for rise in rises:
            fb[(time >= rise + delay) & (time < rise + delay + 7 * period)] = 0.7
        vectors[f"fb{code}"] = fb
    return vectors


def test_mmd_counts_from_waveforms():
    counts = {code: 16 + code for code in model.RATIO_CODES}
    counts[8] = 17
    found, restarts, delay, highs = modelbench.mmd_counts(mmd_vectors(counts), 0.7, 0.3e-9)
    assert found == counts
    assert set(restarts.values()) == {16}
    assert delay == pytest.approx(38e-12, abs=2e-12)
    assert set(highs.values()) == {7}


def test_mmd_count_missing_when_the_second_rise_never_comes():
    counts = {code: 16 + code for code in model.RATIO_CODES}
    counts[7] = 50
    found, _, _, _ = modelbench.mmd_counts(mmd_vectors(counts), 0.7, 0.3e-9)
    assert found[7] is None and found[6] == 22


def test_mmd_counts_fail_without_fb():
    vectors = mmd_vectors({code: 16 + code for code in model.RATIO_CODES})
    vectors["fb3"] = np.zeros_like(vectors["time"])
    with pytest.raises(modelbench.DesignFailure):
        modelbench.mmd_counts(vectors, 0.7, 0.3e-9)


def test_preset_codes_follow_the_measured_count_and_stop_at_the_ends():
    params = model.Parameters.nominal("tt")
    band, fine = modelbench.preset_codes(params, 24)
    assert params.dco.period(band, fine) == pytest.approx(REF / 24, rel=1e-9)
    counts = {code: 16 + code for code in model.RATIO_CODES}
    counts[8], counts[5] = 17, 43
    wrong = model.Parameters(params.dco, model.MmdFit(counts, 16, 38e-12, {c: 7 for c in model.RATIO_CODES}),
                             params.detector, params.noise)
    band, fine = modelbench.preset_codes(wrong, 24)
    assert params.dco.period(band, fine) == pytest.approx(REF / 17, rel=1e-9)
    assert modelbench.preset_codes(wrong, 21) == (0, 0.0)


def test_gear_path_names_each_gear_once_a_run():
    path = modelbench.gear_path([0, 0, 1, 1, 2, 1, 2, 3, 3], [1, 1, 1, 1, 1, 1, 1, 2, 2])
    assert path == "g0>g1>g2>g1>g2>track"
    assert modelbench.gear_path([2], [1]) == "g2"
    with pytest.raises(MeasureError):
        modelbench.gear_path([], [])
    with pytest.raises(MeasureError):
        modelbench.gear_path([1, 2], [1])


class _Ratios:
    def __init__(self, ratio):
        self.ratio = np.asarray(ratio)


def test_jump_cycle_is_the_edge_after_the_new_ratio():
    trace = _Ratios([7, 7, 7, 7, 8, 8, 8, 8])
    assert modelbench.jump_cycle(trace, 1, 8) == 5
    assert modelbench.jump_cycle(_Ratios([8, 8, 8, 7, 7]), 0, 5) == 4
    # no new ratio, or one that lands on the last cycle of the segment
    assert modelbench.jump_cycle(_Ratios([7] * 6), 0, 6) is None
    assert modelbench.jump_cycle(_Ratios([7, 7, 7, 8]), 0, 4) is None


def test_step_error_is_settled_less_set_code():
    def step(predicted, settled):
        return modelbench.Step(23, 24, True, 1e-7, 99.0, predicted, settled, "g1", 0, 3e9)

    assert step(240.0, 252.5).error == pytest.approx(12.5)
    assert step(252.5, 240.0).error == pytest.approx(-12.5)
    assert step(None, 240.0).error is None and step(240.0, None).error is None


# noise estimate

def test_noise_estimate_runs_at_every_corner_and_keeps_its_record(tmp_path, monkeypatch):
    from nookclock import jitter, spice
    made = []

    def estimate(setup):
        made.append((setup.corner, setup.vdd, setup.temp, setup.folder))
        return jitter.PhaseNoise(setup.corner, 5.99e9, {"iref": jitter.Source(7000.0, 8e9)}, cpu_s=150.0,
                                 runs=["band"], detector_sigma=0.16e-12, detector_basis=jitter.ESTIMATED)

    monkeypatch.setattr(jitter, "estimate", estimate)
    for corner, vdd, temp in (("tt", 0.7, 25), ("ss", 0.665, -40), ("ff", 0.72, 125)):
        setup = spice.Setup(corner, vdd, temp, tmp_path / corner, tmp_path / "h.sp", tmp_path / "n.sp")
        noise, source = modelbench.fit_noise(setup)
        assert noise.corner == corner and "run here" in source
        assert made[-1] == (corner, vdd, temp, tmp_path / corner / f"jitter_{corner}")
        kept = jitter.PhaseNoise.from_json((tmp_path / corner / f"jitter_{corner}" / f"phase_noise_{corner}.json")
                                           .read_text())
        assert kept.detector_sigma == 0.16e-12 and kept.white == 7000.0
    assert not hasattr(modelbench, "noise_record")


def test_a_noise_estimate_that_stops_stops_the_fits(tmp_path, monkeypatch):
    from nookclock import jitter, spice

    def estimate(setup):
        raise jitter.JitterError("doubled kicks on the StrongARM depart 24.1% from twice the single ones")

    monkeypatch.setattr(jitter, "estimate", estimate)
    setup = spice.Setup("ff", 0.735, -40, tmp_path, tmp_path / "h.sp", tmp_path / "n.sp")
    with pytest.raises(jitter.JitterError):
        modelbench.fit_noise(setup)


def test_mmd_stepping_follows_the_temperature():
    assert [method for method, _ in modelbench.mmd_steppings(125)] == ["source stepping", "gmin stepping"]
    assert [method for method, _ in modelbench.mmd_steppings(-40)] == ["gmin stepping", "source stepping"]
    assert modelbench.mmd_steppings(25)[0][1] == "" and modelbench.mmd_steppings(125)[0][1] == " gminsteps=0"


# tracking across a DAC step

def step_trace(fine, lock, loss=None, running=None):
    size = len(fine)
    return model_cocotb.Trace("c", {"fine": np.asarray(fine, dtype=float), "lock": np.asarray(lock, dtype=float),
                                    "time": np.arange(size) * REF,
                                    "loss_event": np.zeros(size) if loss is None else np.asarray(loss, dtype=float),
                                    "running": np.ones(size) if running is None else np.asarray(running, dtype=float),
                                    "phase_error": np.full(size, 2e-12)}, np.zeros(0), np.zeros(0))


def test_dac_step_run_places_each_step_at_the_dither_code_and_counts_what_breaks(tmp_path, monkeypatch):
    params = model.Parameters.nominal("tt")
    band, fine = modelbench.preset_codes(params, modelbench.TRACK_RATIO)
    code = int(np.floor(fine)) + 1
    seen = []
    good = step_trace([code - 1, code, code - 1, code, code - 1, code], [0, 1, 1, 1, 1, 1])
    broken = step_trace([code - 1, code, code - 1, code, code - 1, code], [0, 1, 1, 0, 1, 1],
                        loss=[0, 0, 0, 1, 0, 0])

    def run(stepped, cases, folder):
        seen.append(stepped.dco.fine_steps)
        return [good if len(seen) == 1 else broken]

    monkeypatch.setattr(model_cocotb, "run", run)
    lines = modelbench.dac_step_lines(params, 1, tmp_path, ratios=(0.1, 4.0), cycles=6)
    assert seen == [((code, 0.1),), ((code, 4.0),)]
    assert lines[-1] == "dac_step_losses = 2"
    assert "crossed the step 4 times" in lines[0]


def test_dac_step_run_that_never_crosses_the_step_fails(tmp_path, monkeypatch):
    params = model.Parameters.nominal("tt")
    band, fine = modelbench.preset_codes(params, modelbench.TRACK_RATIO)
    code = int(np.floor(fine)) + 1
    monkeypatch.setattr(model_cocotb, "run", lambda stepped, cases, folder: [
        step_trace([code + 3] * 6, [0, 1, 1, 1, 1, 1])])
    assert modelbench.dac_step_lines(params, 1, tmp_path, ratios=(4.0,), cycles=6)[-1] == "dac_step_losses = 1"
    monkeypatch.setattr(model_cocotb, "run", lambda stepped, cases, folder: [step_trace([code] * 6, [0] * 6)])
    assert modelbench.dac_step_lines(params, 1, tmp_path, ratios=(4.0,), cycles=6)[-1] == "dac_step_losses = 6"

