"""Tests of the logic bench's reset test and its reading of results."""

import json
import re
import shutil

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
