import os
import subprocess

import numpy as np
import pytest

from nookclock import loopbench, measure, spice, tracking
from nookclock.loopbench import Codes
from nookclock.measure import MeasureError
from nookclock.spice import SimulationError

T = loopbench.REF_PERIOD


# code lines

def test_code_lines_follow_the_interface():
    levels = Codes(band=0b10100101, fine=327, units=11, ratio=24).levels()
    assert [levels[f"band{k}"] for k in range(7, -1, -1)] == [1, 0, 1, 0, 0, 1, 0, 1]
    assert sum(levels[f"fine_t{k}"] for k in range(15)) == 10
    assert levels["fine_t9"] == 1 and levels["fine_t10"] == 0
    assert [levels[f"fine_b{k}"] for k in range(4, -1, -1)] == [0, 0, 1, 1, 1]
    assert [levels[f"prop{k}"] for k in range(15)] == [1] * 11 + [0] * 4
    assert [levels[f"ratio{k}"] for k in range(3, -1, -1)] == [1, 0, 0, 0]
    assert (levels["ring_run"], levels["realign"], levels["iref_en"]) == (1, 0, 1)


@pytest.mark.parametrize("codes", [Codes(256, 0), Codes(0, 512), Codes(0, 0, 16), Codes(-1, 0)])
def test_codes_out_of_range_fail(codes):
    with pytest.raises(ValueError):
        codes.levels()


def test_line_sources_step_only_the_lines_that_change():
    schedule = [(0.0, Codes(4, 256)), (2e-9, Codes(5, 256))]
    text = loopbench.line_sources(schedule, 0.7)
    lines = {line.split()[0]: line for line in text.splitlines()}
    assert lines["Vl_band0"] == "Vl_band0 s_band0 vss PWL(0 0 2.000000000e-09 0 2.020000000e-09 0.7)"
    assert lines["Vl_band2"] == "Vl_band2 s_band2 vss PWL(0 0.7)"
    assert lines["Rl_band0"] == "Rl_band0 s_band0 band0 {1k*rfac}"


def test_logic_vector_order_matches_the_port_order():
    held = Codes(band=1, fine=0, units=0, ratio=16, iref_en=1, ring_run=0, realign=1)
    text = loopbench.logic_bridges(0.7, held)
    lines = text.splitlines()
    digital = lines[0].split("]")[0].split("[")[1].split()
    assert digital == [f"d_{name}" for name in loopbench.LINES if name not in ("iref_en", "realign", "band0")]
    assert lines[1] == "Ainverted [d_iref_en d_realign d_band0] [a_iref_en a_realign a_band0] inverted_out"
    assert "inverted_out dac_bridge(out_low=0.7 out_high=0 " in text
    assert loopbench.LINES[:4] == ["iref_en", "ring_run", "realign", "ratio3"]
    assert loopbench.LINES[-1] == "prop0" and len(loopbench.LINES) == 50
    assert loopbench.top_instance().split()[8:58] == loopbench.LINES


# reference placement

def test_reference_pwl_centres_its_edges():
    text = loopbench.reference_pwl([1e-9, 5e-9], 0.7)
    points = [tuple(map(float, line.split()[1:])) for line in text.splitlines()]
    time = np.array([p[0] for p in points])
    value = np.array([p[1] for p in points])
    assert measure.crossings(time, value, 0.35, "rise") == pytest.approx([1e-9, 5e-9], abs=1e-18)
    assert measure.crossings(time, value, 0.35, "fall") == pytest.approx([3e-9, 7e-9], abs=1e-18)
    with pytest.raises(SimulationError):
        loopbench.reference_pwl([1e-9, 3.01e-9], 0.7)


def test_reference_pwl_with_a_short_first_pulse():
    text = loopbench.reference_pwl([0.15e-9, 0.5e-9, 4.5e-9], 0.7, first_width=0.12e-9)
    points = [tuple(map(float, line.split()[1:])) for line in text.splitlines()]
    time = np.array([p[0] for p in points])
    value = np.array([p[1] for p in points])
    assert measure.crossings(time, value, 0.35, "rise") == pytest.approx([0.15e-9, 0.5e-9, 4.5e-9], abs=1e-18)
    assert measure.crossings(time, value, 0.35, "fall") == pytest.approx([0.27e-9, 2.5e-9, 6.5e-9], abs=1e-18)
    with pytest.raises(SimulationError):
        loopbench.reference_pwl([0.15e-9, 0.25e-9], 0.7, first_width=0.12e-9)


def test_settling_reference_meets_fb_with_the_phase_error():
    edges, first = loopbench.settle_edges(3, 4.2e-9, 40e-12, 6)
    assert first == 4 and len(edges) == 10
    assert edges[:4] == pytest.approx([1e-9 + k * T for k in range(4)], rel=1e-9, abs=0)
    assert edges[4] - edges[3] == pytest.approx(4.2e-9 - 40e-12, rel=1e-9, abs=0)
    assert np.diff(edges[4:]) == pytest.approx([T] * 5, rel=1e-9, abs=0)
    # fb at the start edge plus the latency lands 40 ps after its reference edge
    assert (edges[3] + 4.2e-9) - edges[first] == pytest.approx(40e-12, rel=1e-9, abs=0)


def test_settling_reference_with_a_latency_of_two_periods():
    edges, first = loopbench.settle_edges(3, 8.3e-9, -40e-12, 3)
    assert first == 5 and len(edges) == 8
    assert edges[4] - edges[3] == pytest.approx(T, rel=1e-9, abs=0)
    assert edges[5] - edges[3] == pytest.approx(8.34e-9, rel=1e-9, abs=0)


def test_reference_keeps_its_edges_apart_for_a_short_latency():
    edges, first = loopbench.settle_edges(3, 0.25e-9, 40e-12, 3)
    assert first == 4
    assert edges[4] - edges[3] == pytest.approx(0.21e-9 + T, rel=1e-9, abs=0)
    for gap in (0.59 * T, 1.55 * T, 1.65 * T, 2.61 * T):
        edges, first = loopbench.settle_edges(0, gap, 0.0, 2)
        assert np.all(np.diff(edges) > 0.55 * T)
        assert (edges[0] + gap) % T == pytest.approx(edges[first] % T, rel=1e-9, abs=0)


def test_transistor_reference_steps_late_where_the_gear_changes():
    shifts = [loopbench.step_shift(m) for m in range(loopbench.TRAN_CYCLES + 1)]
    late = loopbench.STEP_LATE
    assert shifts[:late] == [0.0] * late
    assert shifts[late:] == [loopbench.STEP] * (loopbench.TRAN_CYCLES + 1 - late)
    assert loopbench.STEP > 0 and late == loopbench.MID_EDGE >= 8
    assert loopbench.TRAN_CYCLES >= loopbench.MID_EDGE + 5


def test_held_word_puts_the_first_line_first():
    held = Codes(band=0, fine=0, units=0, ratio=16, iref_en=1, ring_run=0, realign=0)
    assert loopbench.held_word(held) == 1 << 49
    held = Codes(band=0, fine=0, units=1, ratio=16, iref_en=0, ring_run=0, realign=0)
    assert loopbench.held_word(held) == 1


def test_snapshot_state_takes_the_last_point_with_the_top_names():
    vectors = {"time": np.array([0.0, 1.0]), "xdco.xring.n1": np.array([0.1, 0.2]), "vbp": np.array([0.3, 0.31]),
               "tile_clk": np.array([0.0, 0.7]), "xmmd.x1.q1": np.array([0.0, 0.7]), "band7": np.array([0.7, 0.7]),
               "xdco.xring.n1#dbody": np.array([0.0, 0.1])}
    state = loopbench.snapshot_state(vectors)
    assert state == {"xtop.xdco.xring.n1": 0.2, "xtop.vbp": 0.31, "tile_clk": 0.7}
    with pytest.raises(SimulationError):
        loopbench.snapshot_state({"time": np.array([0.0]), "vbp": np.array([0.3])})


def _records(units, fine):
    return [{"prop": (1 << u) - 1, "fine": f} for u, f in zip(units, fine)]


def test_prop_response_recovers_the_gain_and_its_sign():
    law = loopbench.fit.DcoLaw(54, 256, 166e-12, 18e-15, 0.0, 2.5e-15, 1e-12)
    units = [11, 11, 5, 5, 11, 5, 8, 11, 5, 5]
    fine = [300, 301, 300, 301, 300, 300, 301, 301, 300, 301]
    spans = [4e-9 + 60e-15 * (u - 8) + 430e-15 * (f - 300.5) for u, f in zip(units, fine)]
    fb = np.concatenate([[0.0], np.cumsum(spans)])
    gain, expected = loopbench.prop_response(fb, _records(units, fine), law)
    assert gain == pytest.approx(60e-15, rel=1e-3, abs=0)
    assert expected == pytest.approx(24 * 2.5e-15, rel=1e-9, abs=0)
    swapped = [4e-9 - 60e-15 * (u - 8) + 430e-15 * (f - 300.5) for u, f in zip(units, fine)]
    gain, _ = loopbench.prop_response(np.concatenate([[0.0], np.cumsum(swapped)]), _records(units, fine), law)
    assert gain == pytest.approx(-60e-15, rel=1e-3, abs=0)


def test_prop_response_fails_without_kicks_or_with_a_short_record():
    law = loopbench.fit.DcoLaw(54, 256, 166e-12, 18e-15, 0.0, 2.5e-15, 1e-12)
    fb = np.arange(7) * 4e-9
    with pytest.raises(loopbench.DesignFailure):
        loopbench.prop_response(fb, _records([8] * 6, [300] * 6), law)
    with pytest.raises(MeasureError):
        loopbench.prop_response(fb, _records([8, 9] * 2, [300] * 4), law)


def test_reference_records_pair_edges_and_skip_the_fast_start(tmp_path):
    path = tmp_path / "records.txt"
    lines = [f"c {k} {k * 2000} 54 300 255 0 0 0 128 7 8" for k in range(30)]
    lines += ["c 30 520000 54 300 255 0 0 0 128 6 8", "c 31 3540000 54 301 511 1 0 0 128 6 8"]
    path.write_text("\n".join(lines) + "\n")
    found = loopbench.reference_records(tmp_path, [0.5e-9, 3.5e-9])
    assert [record["cycle"] for record in found] == [30, 31]
    with pytest.raises(MeasureError):
        loopbench.reference_records(tmp_path, [0.5e-9, 7.5e-9])


def test_detector_reference_pairs_each_source_edge():
    time = np.linspace(0, 12e-9, 12001)
    edges = [1e-9, 5e-9, 9e-9]
    pd_clk = np.full_like(time, 0.7)
    for edge in edges:
        pd_clk[(time > edge + 20e-12) & (time < edge + 2e-9)] = 0.0
    vectors = {"time": time, "xtop.pd_clk": pd_clk}
    found = loopbench.detector_reference(vectors, 0.7, edges)
    assert found == pytest.approx([e + 20.5e-12 for e in edges], abs=1e-13)
    with pytest.raises(MeasureError):
        loopbench.detector_reference(vectors, 0.7, edges + [11e-9])


# fits

def test_band_curve_follows_the_measured_bands():
    bands = [0, 40, 80, 120, 160]
    law = lambda b: 106e-12 + 1.2e-12 * b - 2e-15 * b * b + 1e-17 * b ** 3
    codes, curve = loopbench.band_curve(bands, [law(b) for b in bands])
    assert codes[0] == 0 and codes[-1] == 160 and codes.size == 161
    assert curve[52] * 1e12 == pytest.approx(law(52) * 1e12, abs=1e-6)
    assert curve[0] * 1e12 == pytest.approx(106.0, abs=1e-6)


def test_band_curve_fails_on_too_few_or_falling_bands():
    with pytest.raises(loopbench.FitError):
        loopbench.band_curve([0, 80, 160], [100e-12, 200e-12, 300e-12])
    with pytest.raises(loopbench.FitError):
        loopbench.band_curve([0, 40, 80, 120], [100e-12, 150e-12, 140e-12, 200e-12])


def test_centre_codes_moves_the_fine_code_then_the_band():
    codes = np.arange(0, 161)
    curve = 150e-12 + codes * 1.5e-12
    slope = 20e-15
    target = loopbench.TARGET_PERIOD
    # 1 ps slow at fine 240 wants 50 codes less
    assert loopbench.centre_codes(11, 240, target + 1e-12, slope, codes, curve) == (11, 190)
    assert loopbench.centre_codes(11, 240, target - 1e-12, slope, codes, curve) == (11, 290)
    # 4 ps slow leaves the window, so the band falls by 3 (4.5 ps) and the code rises by 25
    band, fine = loopbench.centre_codes(11, 240, target + 4e-12, slope, codes, curve)
    assert (band, fine) == (8, 265)


def test_fine_windows_stay_on_the_dac_and_repeat_the_first_codes():
    windows = loopbench.fine_windows(52, 20)
    codes = [window[2] for window in windows]
    kick = tracking.reset_gear()[0]
    assert [c.fine for c in codes] == [20, 20, 20, 0, 68, 20, 20]
    assert [c.units for c in codes] == [8, 8 + kick, 8 - kick, 8, 8, 8, 8]
    assert [c.band for c in codes] == [52, 52, 52, 52, 52, 53, 52]
    assert (codes[0].band, codes[0].fine, codes[0].units) == (codes[-1].band, codes[-1].fine, codes[-1].units)
    assert all(c.realign == 1 and c.ring_run == 1 for c in codes)
    # the prop windows are whole reference cycles, measured from the step on
    assert [window[:2] for window in windows[1:3]] == [(loopbench.REF_PERIOD, 0.0)] * 2
    assert loopbench.fine_windows(255, 500)[5][2].band == 254
    assert loopbench.fine_windows(255, 500)[4][2].fine == 511


def test_deck_state_with_the_mmd_at_a_chosen_point():
    vectors = {"time": np.array([0.0, 1.0, 2.0]), "xdco.xring.n1": np.array([0.1, 0.2, 0.3]),
               "xmmd.x1.q1": np.array([0.0, 0.7, 0.0]), "fb": np.array([0.0, 0.1, 0.7]),
               "xfbload.outp": np.array([0.7, 0.7, 0.7]), "realign": np.array([0.7, 0.0, 0.0])}
    state = loopbench.deck_state(vectors, 1, mmd=True)
    assert state == {"xdco.xring.n1": 0.2, "xmmd.x1.q1": 0.7, "fb": 0.1}
    assert loopbench.top_state(state) == {"xtop.xdco.xring.n1": 0.2, "xtop.xmmd.x1.q1": 0.7, "fb": 0.1}
    assert "xmmd.x1.q1" not in loopbench.deck_state(vectors)
    with pytest.raises(SimulationError):
        loopbench.deck_state({k: v for k, v in vectors.items() if not k.startswith("xmmd")}, 1, mmd=True)


def test_deck_state_keeps_the_deck_names():
    vectors = {"time": np.array([0.0, 1.0]), "xdco.xring.n1": np.array([0.1, 0.2]), "vbp": np.array([0.3, 0.31]),
               "tile_clk": np.array([0.0, 0.7]), "xgate.en": np.array([0.0, 0.7]), "fine_t3": np.array([0.7, 0.7])}
    assert loopbench.deck_state(vectors) == {"xdco.xring.n1": 0.2, "vbp": 0.31, "tile_clk": 0.7}


# transistor run checks

def _good_run():
    decisions = [0, 1, 1, 0, 0, 1, 1, 0, 1, 1, 0, 1, 0, 1]
    kicks = [3 if d else -3 for d in decisions[:8]]
    return dict(counts=[24] * 14, gears=[2] * 9 + [1] * 6, decisions=decisions, kicks=kicks,
                prop_gain=57e-15, prop_expected=54e-15)


def test_loop_checks_pass_a_loop_that_works():
    assert loopbench.loop_checks(**_good_run()) == []


@pytest.mark.parametrize("change, words", [
    ({"counts": [24] * 13 + [23]}, "MMD counted"),
    ({"gears": [2] * 8 + [1] * 7}, "left the tracking gear"),
    ({"gears": [2] * 9 + [1] * 5 + [2]}, "did not hold the intermediate gear"),
    ({"decisions": [1] * 8 + [1, 1, 0, 1, 0, 1], "kicks": [3] * 8}, "changed sign fewer than twice"),
    ({"decisions": [0, 1, 1, 0, 0, 1, 1, 0, 0, 1, 0, 1, 0, 1]}, "moved late was late"),
    ({"kicks": [-3, -3, -3, 3, 3, -3, -3, 3]}, "drew a kick"),
    ({"kicks": [-3, 3, 3, -3, -3, 3, 3, 0]}, "drew a kick of +0"),
    ({"prop_gain": -57e-15}, "answered a prop unit"),
    ({"prop_gain": 120e-15}, "answered a prop unit"),
])
def test_loop_checks_fail_a_wrong_loop(change, words):
    problems = loopbench.loop_checks(**{**_good_run(), **change})
    assert any(words in problem for problem in problems), problems


def test_loop_checks_need_a_decision_and_a_kick_for_every_cycle():
    with pytest.raises(MeasureError):
        loopbench.loop_checks(**{**_good_run(), "kicks": [3] * 7})
    with pytest.raises(MeasureError):
        loopbench.loop_checks(**{**_good_run(), "gears": [2] * 14})


def test_prop_lines_count_the_units_at_the_end():
    vectors = {f"prop{k}": np.array([0.0, 0.7 if k < 11 else 0.0]) for k in range(15)}
    assert loopbench.prop_lines(vectors, 0.7) == 3
    vectors = {f"prop{k}": np.array([0.7, 0.7 if k < 5 else 0.0]) for k in range(15)}
    assert loopbench.prop_lines(vectors, 0.7) == -3
    with pytest.raises(MeasureError):
        loopbench.prop_lines({**vectors, "prop9": np.array([0.7])}, 0.7)
    with pytest.raises(SimulationError):
        loopbench.prop_lines({k: v for k, v in vectors.items() if k != "prop3"}, 0.7)


def test_window_cpu_takes_the_difference_of_the_two_reports():
    log = ("Total analysis time (seconds) = 101.5\n\nsome line\n"
           "Total analysis time (seconds) = 741.25\n")
    assert loopbench.window_cpu(log) == pytest.approx(639.75, abs=1e-9)
    with pytest.raises(SimulationError):
        loopbench.window_cpu("Total analysis time (seconds) = 101.5\n")
    with pytest.raises(SimulationError):
        loopbench.window_cpu(log.replace("741.25", "90"))


# logic records

def test_gear_ladder_collapses_repeats():
    records = [{"status": gear << 6} for gear in (0, 0, 1, 1, 1, 2, 2)]
    assert loopbench.gear_ladder(records) == [0, 1, 2]
    records = [{"status": gear << 6} for gear in (0, 1, 0, 1, 2)]
    assert loopbench.gear_ladder(records) == [0, 1, 0, 1, 2]


def test_start_edge_of_the_logic(tmp_path):
    cycle = loopbench.start_cycle(tmp_path, loopbench.register_parameters(128, 256, 2))
    records = spice.read_records(tmp_path / "records.txt", loopbench.RECORD_FIELDS)["c"]
    by_cycle = {record["cycle"]: record for record in records}
    assert by_cycle[cycle]["run"] & 0b011 == 0b001
    assert by_cycle[cycle + 1]["run"] & 0b011 == 0b010
    assert by_cycle[cycle + 1]["band"] == 128


# ngspice and Icarus behaviour the benches rely on

COSIM_VERILOG = """`timescale 1fs / 1fs
module order(input [0:0] din, output reg [2:0] dout, output reg [30:0] more);
  initial dout = 3'b000;
  initial more = 31'd0;
  initial #1000000 dout = 3'b100;
  initial #2000000 dout = 3'b110;
  initial #3000000 dout = 3'b111;
  initial #3500000 more = 31'd1;
endmodule
"""

COSIM_DECK = """* d_cosim vector order
Vin in 0 0
Ain [in] [ind] tologic
.model tologic adc_bridge(in_low=0.5 in_high=0.5)
Alogic [ind] [d2 d1 d0 @MORE_DIGITAL@] logic
.model logic d_cosim simulation="ivlng" sim_args=["order.vvp"] delay=10e-12
Aout [d2 d1 d0 @MORE_DIGITAL@] [a2 a1 a0 @MORE_ANALOG@] toanalog
.model toanalog dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)
R2 a2 0 1k
R1 a1 0 1k
R0 a0 0 1k
@MORE_LOADS@
.control
tran 1p 4n 0 0.5p
write order.raw a2 a1 a0 m0 m30
.endc
.end
"""


def test_first_node_of_a_cosim_vector_is_the_msb(tmp_path):
    (tmp_path / "order.v").write_text(COSIM_VERILOG)
    spice.compile_verilog([tmp_path / "order.v"], tmp_path / "order.vvp", "order", folder=tmp_path)
    more = range(30, -1, -1)
    (tmp_path / "order.sp").write_text(spice.fill(COSIM_DECK, {
        "MORE_DIGITAL": " ".join(f"e{k}" for k in more),
        "MORE_ANALOG": " ".join(f"m{k}" for k in more),
        "MORE_LOADS": "\n".join(f"Rm{k} m{k} 0 1k" for k in more)}))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    spice.run_ngspice(tmp_path / "order.sp", tmp_path, env={**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)})
    vectors = spice.read_raw(tmp_path / "order.raw")
    rise = {name: measure.crossings(vectors["time"], vectors[name], 0.5, "rise") for name in ("a2", "a1", "a0")}
    # the first node rises first and each bridge crossing is exact
    assert rise["a2"] == pytest.approx([1e-9 + 10e-12 + 10e-12], abs=5e-14)
    assert rise["a1"] == pytest.approx([2e-9 + 20e-12], abs=5e-14)
    assert rise["a0"] == pytest.approx([3e-9 + 20e-12], abs=5e-14)
    # a second port follows the first, here 34 lines in all
    assert measure.crossings(vectors["time"], vectors["m0"], 0.5, "rise") == pytest.approx([3.52e-9], abs=5e-14)
    assert measure.crossings(vectors["time"], vectors["m30"], 0.5, "rise").size == 0


STOP_DECK = """* stop condition
V1 a 0 PWL(0 0 1n 1)
R1 a 0 1k
.control
stop when v(a) gt 0.5
tran 1p 1n
write stop.raw a
.endc
.end
"""


def test_met_stop_condition_is_no_failure(tmp_path):
    (tmp_path / "stop.sp").write_text(STOP_DECK)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    log = spice.run_ngspice(tmp_path / "stop.sp", tmp_path,
                            env={**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)})
    assert "condition met" in log
    vectors = spice.read_raw(tmp_path / "stop.raw")
    assert 0.5e-9 <= vectors["time"][-1] < 0.6e-9
    with pytest.raises(SimulationError):
        spice.check_reached(vectors, 1e-9, "stop")


def test_split_run_keeps_messages_apart_and_still_fails_on_trouble(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "stop.sp").write_text(STOP_DECK)
    log = loopbench.run_split(tmp_path / "stop.sp", tmp_path)
    assert "condition met" in (tmp_path / "stop.err").read_text()
    assert "condition met" in log
    (tmp_path / "bad.sp").write_text("* no such model\nX1 a b nosuchcell\n.control\ntran 1p 1n\n.endc\n.end\n")
    with pytest.raises(SimulationError):
        loopbench.run_split(tmp_path / "bad.sp", tmp_path)


def test_singular_matrix_counts_only_outside_completed_gmin_stepping():
    stepped = ("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node a\n"
               "Note: Dynamic gmin stepping completed\n")
    assert spice.log_trouble("Circuit: x\n" + stepped + "Initial Transient Solution\n") is None
    assert "singular" in spice.log_trouble("Warning: singular matrix:  check node a\n" + stepped)
    failed = "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node a\nError: gmin stepping failed\n"
    assert spice.log_trouble(failed) is not None


def test_time_reversal_counts_unless_the_caller_allows_it():
    log = "Error: time reversal (1.82206622e-07->1.821530322e-07) in Icarus Shim VPI!\n"
    assert spice.log_trouble(log) is not None
    assert spice.log_trouble(log, reversals=True) is None
    assert spice.log_trouble(log + "Error: d_cosim failed\n", reversals=True) is not None


def test_a_cosim_that_finds_no_logic_fails():
    log = ("/tmp/run/settle.vvp: Unable to open input file.\n"
           "Instance: aloop   Message: Warning: mismatched XSPICE/co-simulator input counts: 2/0.\n")
    assert spice.log_trouble(log) is not None
    assert spice.log_trouble(log.splitlines()[1] + "\n") is not None


def test_failed_ngspice_run_fails(tmp_path):
    (tmp_path / "bad.sp").write_text("* no such model\nX1 a b nosuchcell\n.control\ntran 1p 1n\n.endc\n.end\n")
    with pytest.raises(SimulationError):
        spice.run_ngspice(tmp_path / "bad.sp", tmp_path)


# files

def test_template_with_a_missing_value_fails():
    assert spice.fill("a @ONE@ b", {"ONE": 1}) == "a 1 b"
    with pytest.raises(SimulationError):
        spice.fill("a @ONE@ @TWO@", {"ONE": 1})


def test_every_deck_template_is_filled_by_the_bench():
    names = {"HEADER", "NETLIST", "ROOT", "OPTIONS", "INITIAL", "MAX_STEP", "STEP", "STOP", "RAW", "VDD",
             "HALF_VDD", "REF_PWL", "LOGIC_DELAY", "TOP", "DIV2_NODESET"}
    extra = {"band.sp": {"LINES", "SAVE", "WRITE", "MMD"}, "ref.sp": set(), "settle.sp": {"VVP", "FB_EDGE", "FB_RES"},
             "tran.sp": {"VVP", "LINES", "LOGIC_OUT", "ANALYSIS"}}
    for template, more in extra.items():
        text = (loopbench.BENCH / template).read_text()
        spice.fill(text, {name: "x" for name in names | more})


def test_records_that_are_garbled_fail(tmp_path):
    path = tmp_path / "records.txt"
    path.write_text("c 1 2 3 4 5 6 7 8 9 10 11\n")
    assert spice.read_records(path, loopbench.RECORD_FIELDS)["c"][0]["ratio"] == 11
    path.write_text("c 1 2 3 4 5 6 7 8 9 10 11\nc 1 2 3 x 5 6 7 8 9 10 11\n")
    with pytest.raises(SimulationError):
        spice.read_records(path, loopbench.RECORD_FIELDS)
    path.write_text("c 1 2 3\n")
    with pytest.raises(SimulationError):
        spice.read_records(path, loopbench.RECORD_FIELDS)
    with pytest.raises(SimulationError):
        spice.read_records(tmp_path / "none.txt", loopbench.RECORD_FIELDS)


def test_raw_file_cut_short_fails(tmp_path):
    header = ("Title: t\nDate: d\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\n"
              "No. Points: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n")
    data = np.array([[0, 0.1], [1, 0.2], [2, 0.3]], dtype="<f8").tobytes()
    (tmp_path / "good.raw").write_bytes(header.encode() + data)
    vectors = spice.read_raw(tmp_path / "good.raw")
    assert list(vectors["a"]) == [0.1, 0.2, 0.3]
    (tmp_path / "short.raw").write_bytes(header.encode() + data[:-8])
    with pytest.raises(SimulationError):
        spice.read_raw(tmp_path / "short.raw")
    with pytest.raises(SimulationError):
        spice.check_reached(vectors, 3.0, "short")


def test_gear_switch_reads_one_state_and_fails_on_a_garbled_file(tmp_path):
    (tmp_path / "gear.txt").write_text("g 8 1232896 1811 64 2\n")
    assert loopbench.read_gear_switch(tmp_path) == {"edge": 8, "integ": 1232896, "sd_acc": 1811, "kick": 64, "shift": 2}
    (tmp_path / "gear.txt").write_text("g 8 1232896 1811 64 2\ng 9 1232896 1811 64 2\n")
    with pytest.raises(MeasureError):
        loopbench.read_gear_switch(tmp_path)
    (tmp_path / "gear.txt").write_text("g 8 1232896 1811 64\n")
    with pytest.raises(SimulationError):
        loopbench.read_gear_switch(tmp_path)
    with pytest.raises(SimulationError):
        loopbench.read_gear_switch(tmp_path / "none")


TRAN_DRIVER = """`timescale 1fs / 1fs
module driver;
  logic [2:0]  din;
  logic [31:0] dout_high;
  logic [17:0] dout_low;
  integer k;

  nc_loop_tran #(.RATIO_N(24), .PRESET_BAND(53), .PRESET_FINE(300), .PRESET_GEAR(2), .MID_EDGE(@MID@)) top (
      .din, .dout_high, .dout_low);

  initial begin
    din = 3'b000;
    #200000;
    for (k = 0; k < 40; k = k + 1) begin
      din[1] = k % 3 == 0;
      din[2] = 1'b1;
      #1000 din[0] = 1'b1;
      #1999000 din[2] = 1'b0;
      #1000000 din[0] = 1'b0;
      #1000000;
    end
    $finish;
  end
endmodule
"""


@pytest.mark.parametrize("mid", [8, -1])
def test_transistor_logic_enters_the_intermediate_gear_on_its_edge(tmp_path, mid):
    parameters = loopbench.register_parameters(53, 300, loopbench.TRACK_GEAR)
    parameters.update({"PRESET_FRAC": 0, "HELD": "50'd0", "MID_EDGE": mid})
    (tmp_path / "driver.sv").write_text(TRAN_DRIVER.replace("@MID@", str(mid)))
    bench = loopbench.BENCH
    sources = [tmp_path / "driver.sv", bench / "nc_loop_tran.sv", bench / "nc_loop_logic.sv",
               bench / "nc_loop_log.sv", bench / "nc_loop_regs.sv"] + loopbench.rtl_sources()
    vvp = spice.compile_verilog(sources, tmp_path / "driver.vvp", "driver", None, tmp_path)
    result = subprocess.run(["vvp", "-n", vvp.name], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    records = spice.read_records(tmp_path / "records.txt", loopbench.RECORD_FIELDS)["c"]
    released = next(k for k, record in enumerate(records) if record["run"] & 0b011 == 0b010)
    gears = [record["status"] >> 6 & 3 for record in records[released:released + 16]]
    if mid < 0:
        assert gears == [loopbench.TRACK_GEAR] * 16
        assert not (tmp_path / "gear.txt").exists()
        return
    # the record of edge m is records[released + m]
    assert gears[:mid + 1] == [loopbench.TRACK_GEAR] * (mid + 1)
    assert gears[mid + 1:] == [loopbench.MID_GEAR] * (15 - mid)
    switch = loopbench.read_gear_switch(tmp_path)
    assert (switch["edge"], switch["kick"], switch["shift"]) == (mid, 64, 2)
    assert abs((switch["integ"] >> 12) - 300) <= 2
    # from the gear's first edge the fine code moves by the 8 LSB kick either way
    fines = [record["fine"] for record in records[released + mid + 1:released + 16]]
    assert max(fines) - min(fines) >= 16
