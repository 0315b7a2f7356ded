"""Tests of the logic bench's reset test and its reading of results."""

import json
import re
import shutil

import numpy as np
import pytest

from nookclock import logicbench
from nookclock.spice import SimulationError

SUMMARY = "reset: 640 samples of 68 output bits, {count} unknown"


def unknown_line(name: str) -> str:
    return f"reset: unknown {name} = x at reset asserted before any clock, address 0, 1.510 ns"


def test_reset_log_counts_named_bits():
    text = "\n".join([unknown_line("band[3]"), "VCD info: nothing", unknown_line("lock"),
                      SUMMARY.format(count=2), "nc_reset_tb.sv:163: $finish called"])
    count, names = logicbench.parse_reset_log(text)
    assert count == 2
    assert names == ["band[3]", "lock"]


def test_reset_log_clean():
    assert logicbench.parse_reset_log(SUMMARY.format(count=0)) == (0, [])


@pytest.mark.parametrize("text", [
    "",
    unknown_line("lock"),
    "\n".join([unknown_line("lock"), SUMMARY.format(count=2)]),
    "\n".join([unknown_line("lock"), unknown_line("lock"), SUMMARY.format(count=2)]),
    "\n".join([SUMMARY.format(count=0), SUMMARY.format(count=0)]),
    "reset: 0 samples of 68 output bits, 0 unknown",
    "\n".join(["reset: lock went x", SUMMARY.format(count=0)]),
    "reset: 640 samples of 68 output bits, two unknown",
])
def test_reset_log_garbled_fails(text):
    with pytest.raises(SimulationError):
        logicbench.parse_reset_log(text)


def test_reset_test_on_the_rtl(tmp_path):
    count, names = logicbench.reset_test(tmp_path)
    assert (count, names) == (0, [])


def test_reset_test_catches_a_missing_reset_value(tmp_path):
    """A copy of the RTL whose sequencer leaves band out of its reset."""
    rtl = tmp_path / "rtl"
    shutil.copytree(logicbench.ROOT / "rtl", rtl)
    sequencer = rtl / "nc_seq.sv"
    text, removed = re.subn(r"^\s*band\s*<=\s*8'd0;\n", "", sequencer.read_text(), count=1, flags=re.MULTILINE)
    assert removed == 1
    sequencer.write_text(text)

    count, names = logicbench.reset_test(tmp_path / "run", sorted(rtl.glob("*.sv")))
    assert count == 16
    assert set(names) == {f"band[{bit}]" for bit in range(8)} | {f"reg_rdata[{bit}]" for bit in range(8)}


def test_reset_test_fails_without_sources(tmp_path):
    with pytest.raises(SimulationError):
        logicbench.reset_test(tmp_path, [])


def results_line(case: str, *verdicts: bool) -> str:
    checks = [{"check": f"check_{number}", "passed": passed, "detail": f"seen {number}"}
              for number, passed in enumerate(verdicts)]
    return json.dumps({"case": case, "checks": checks})


def test_results_in_case_order():
    text = "\n".join([results_line("second", True), results_line("first", False, True)])
    checks = logicbench.read_results(text, ["first", "second"])
    assert checks == [("first.check_0", False, "seen 0"), ("first.check_1", True, "seen 1"),
                      ("second.check_0", True, "seen 0")]


@pytest.mark.parametrize("lines", [
    [results_line("first", True)],
    [results_line("first", True), results_line("second", True), results_line("first", True)],
    [results_line("first", True), results_line("second", True), results_line("third", True)],
    [results_line("first", True), results_line("second")],
    [results_line("first", True), results_line("second", True)[:-3]],
    [results_line("first", True), results_line("second", True).replace("true", '"yes"')],
    [results_line("first", True), json.dumps({"case": "second"})],
])
def test_results_garbled_or_missing_fail(lines):
    with pytest.raises(SimulationError):
        logicbench.read_results("\n".join(lines), ["first", "second"])


# measurements of the closed-loop cases

def test_first():
    flags = [0, 0, 1, 0, 1]
    assert logicbench.first(flags) == 2
    assert logicbench.first(flags, 3) == 4
    assert logicbench.first(flags, 5) is None
    assert logicbench.first([0, 0]) is None


def test_held_bits_repeat_over_unread_cycles():
    words = [0x0, 0x8, None, 0x0, None, 0x9]
    assert logicbench.held_bits(words, 0x8).tolist() == [False, True, True, False, False, True]
    assert logicbench.held_bits(words, 0x1).tolist() == [False, False, False, False, False, True]


def test_settled_from_the_last_excursion():
    phase = np.zeros(100)
    phase[[10, 40]] = [30e-12, -11e-12]
    integ = np.full(100, 300.0)
    assert logicbench.settled_from(phase, integ, 0, 10e-12, 2.0, 16) == 41
    assert logicbench.settled_from(phase, integ, 50, 10e-12, 2.0, 16) == 50

    # the integrator away from its final mean by more than 2 LSB counts too
    integ[60] = 302.5
    assert logicbench.settled_from(phase, integ, 0, 10e-12, 2.0, 16) == 61
    integ[60] = 301.5
    assert logicbench.settled_from(phase, integ, 0, 10e-12, 2.0, 16) == 41


def test_settled_from_never():
    phase = np.zeros(100)
    phase[-1] = 12e-12
    assert logicbench.settled_from(phase, np.zeros(100), 0, 10e-12, 2.0, 16) is None
    phase[-1] = np.nan
    assert logicbench.settled_from(phase, np.zeros(100), 0, 10e-12, 2.0, 16) is None


def test_settled_from_short_trace_fails():
    with pytest.raises(ValueError):
        logicbench.settled_from(np.zeros(10), np.zeros(10), 0, 10e-12, 2.0, 16)
    with pytest.raises(ValueError):
        logicbench.settled_from(np.zeros(40), np.zeros(39), 0, 10e-12, 2.0, 16)


def test_cycle_lengths_leave_out_stops():
    period = 400e-12
    edges = list(np.arange(10) * period) + list(9 * period + 5e-9 + np.arange(5) * period)
    lengths = logicbench.cycle_lengths(edges, 0.0, 1.0, 3 * period)
    assert lengths.size == 13
    assert lengths == pytest.approx(np.full(13, period), rel=1e-9, abs=0)
    inside = logicbench.cycle_lengths(edges, 2 * period, 6 * period, 3 * period)
    assert inside.size == 4


def test_cycle_lengths_unordered_fail():
    with pytest.raises(ValueError):
        logicbench.cycle_lengths([0.0, 2e-10, 1e-10], 0.0, 1.0, 1e-9)


def test_frequency_error_sign_and_size():
    target = 400e-12
    assert logicbench.relative_frequency_error(np.full(8, target / 1.01), target) == pytest.approx(0.01, rel=1e-9)
    assert logicbench.relative_frequency_error(np.full(8, target * 1.02), target) == pytest.approx(-0.02 / 1.02,
                                                                                                 rel=1e-9)
    with pytest.raises(ValueError):
        logicbench.relative_frequency_error([], target)
