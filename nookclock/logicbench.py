"""The logic bench: the reset test of nc_ctrl in Icarus and the closed-loop cases around the loop model."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from nookclock import spice
from nookclock.spice import SimulationError, say

ROOT = spice.ROOT
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCH_DIR = ROOT / "benches" / "logic"
RESET_BENCH = BENCH_DIR / "nc_reset_tb.sv"
CASE_MODULE = "logic_cases"
MODEL_CASE = ROOT / "tests" / "cases" / "logic_model.json"
CASES = ["cold_start_n16", "cold_start_n20", "cold_start_n24", "ratio_steps", "ratio_steps_ends", "ratio_burst",
         "preset_start_n20", "shift_2pct", "shift_0p8pct", "slow_ramp", "bad_writes", "enable_low",
         "cal_fail_out_of_range"]
VVP = os.environ.get("VVP", "vvp")

UNKNOWN_LINE = re.compile(r"^reset: unknown (\S+) = [xzXZ] at (.+), address (\d+), ([0-9.]+) ns$")
SUMMARY_LINE = re.compile(r"^reset: (\d+) samples of (\d+) output bits, (\d+) unknown$")


def first(flags, start: int = 0) -> int | None:
    """First index at or after start where flags holds, or None."""
    hits = np.flatnonzero(np.asarray(flags, dtype=bool)[start:])
    return start + int(hits[0]) if hits.size else None


def held_bits(words, bit: int) -> np.ndarray:
    """One bit of a traced register word per cycle; a cycle that could not read it (None) repeats the one before."""
    values = []
    last = 0
    for word in words:
        last = last if word is None else int(word)
        values.append(bool(last & bit))
    return np.asarray(values, dtype=bool)


def settled_from(phase, integ, start: int, phase_bound: float, integ_bound: float, window: int) -> int | None:
    """First cycle from which the phase error stays within phase_bound and the integrator within
    integ_bound of its mean over the last window cycles, to the end; None if the last cycle is outside.
    A phase error that is nan (no fb edge near the reference) counts as outside."""
    phase = np.asarray(phase, dtype=float)[start:]
    integ = np.asarray(integ, dtype=float)[start:]
    if phase.size < window or phase.size != integ.size:
        raise ValueError(f"{phase.size} phase and {integ.size} integrator samples, at least {window} of each needed")
    final = np.mean(integ[-window:])
    good = (np.abs(phase) <= phase_bound) & (np.abs(integ - final) <= integ_bound)
    bad = np.flatnonzero(~good)
    if bad.size == 0:
        return start
    if bad[-1] == good.size - 1:
        return None
    return start + int(bad[-1]) + 1


def cycle_lengths(edges, begin: float, end: float, longest: float) -> np.ndarray:
    """Periods between successive rising edges inside [begin, end], leaving out gaps longer than longest
    (the ring stopped there)."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[(edges >= begin) & (edges <= end)]
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edge times must rise")
    gaps = np.diff(edges)
    return gaps[gaps <= longest]


def relative_frequency_error(lengths, period: float) -> float:
    """Relative frequency error of the mean cycle against period, positive when fast."""
    lengths = np.asarray(lengths, dtype=float)
    if lengths.size == 0:
        raise ValueError("no cycles to measure")
    return period / np.mean(lengths) - 1


def parse_reset_log(text: str) -> tuple[int, list[str]]:
    """Count of output bits found unknown, and the lines that name them.

    The log must end its checks with exactly one summary line, and name as
    many distinct bits as the summary counts. Any other line that starts
    with "reset:" is an error, so a changed bench cannot pass unread.
    """
    unknown = []
    summaries = []
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("reset:"):
            continue
        if match := UNKNOWN_LINE.match(line):
            unknown.append(match.group(1))
        elif match := SUMMARY_LINE.match(line):
            summaries.append(tuple(int(group) for group in match.groups()))
        else:
            raise SimulationError(f"reset test: unread line {line!r}")
    if len(summaries) != 1:
        raise SimulationError(f"reset test: {len(summaries)} summary lines, one expected")
    samples, bits, count = summaries[0]
    if samples == 0 or bits == 0:
        raise SimulationError("reset test: no output sampled")
    if len(set(unknown)) != len(unknown) or len(unknown) != count:
        raise SimulationError(f"reset test: the summary counts {count} unknown bits but {len(unknown)} lines "
                              f"({len(set(unknown))} distinct) name them")
    return count, unknown


def reset_test(folder: Path, sources=None) -> tuple[int, list[str]]:
    """Compile and run the reset test of nc_ctrl in Icarus."""
    sources = list(RTL if sources is None else sources)
    if not sources:
        raise SimulationError(f"no RTL sources under {ROOT / 'rtl'}")
    folder.mkdir(parents=True, exist_ok=True)
    program = spice.compile_verilog([RESET_BENCH, *sources], folder / "nc_reset_tb.vvp", "nc_reset_tb",
                                    folder=folder)
    result = subprocess.run([VVP, "-n", str(program)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "reset.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"vvp exited with {result.returncode} on the reset test:\n{log[-2000:]}")
    return parse_reset_log(log)


def read_results(text: str, cases=CASES) -> list[tuple[str, bool, str]]:
    """Checks of every case, in the order the cases ran, as (case.check, passed, detail).

    Every case must report exactly once with at least one check, and no
    other case may appear.
    """
    reports = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            entry = json.loads(line)
            name = entry["case"]
            checks = [(f"{name}.{check['check']}", check["passed"], check["detail"]) for check in entry["checks"]]
        except (ValueError, KeyError, TypeError) as fault:
            raise SimulationError(f"results line {number} unread: {fault}") from None
        if name not in cases or name in reports:
            raise SimulationError(f"results line {number}: case {name!r} unexpected or repeated")
        if not checks or any(not isinstance(passed, bool) for _, passed, _ in checks):
            raise SimulationError(f"results line {number}: case {name} has no checks or a check without a verdict")
        reports[name] = checks
    missing = [name for name in cases if name not in reports]
    if missing:
        raise SimulationError(f"no results from {', '.join(missing)}")
    return [check for name in cases for check in reports[name]]


def loop_cases(folder: Path) -> list[tuple[str, bool, str]]:
    """Build nc_ctrl in Icarus and run every case of the bench under cocotb."""
    from cocotb_tools.runner import get_results, get_runner

    from nookclock.model import ModelError, Parameters

    if not RTL:
        raise SimulationError(f"no RTL sources under {ROOT / 'rtl'}")
    try:
        Parameters.load(MODEL_CASE)
    except ModelError as fault:
        raise SimulationError(str(fault)) from None
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results.jsonl"
    results.unlink(missing_ok=True)

    runner = get_runner("icarus")
    runner.build(sources=RTL, hdl_toplevel="nc_ctrl", build_dir=folder, timescale=("1ns", "1ps"), always=True,
                 log_file=folder / "build.log")
    # the runner hands its own sys.path to the simulator as PYTHONPATH
    for path in (str(ROOT), str(BENCH_DIR)):
        if path not in sys.path:
            sys.path.insert(0, path)
    environment = {"LOGIC_RESULTS": str(results), "LOGIC_MODEL": str(MODEL_CASE)}
    xml = runner.test(test_module=CASE_MODULE, hdl_toplevel="nc_ctrl", build_dir=folder, test_dir=folder,
                      extra_env=environment, results_xml=str(folder / "results.xml"), seed=1,
                      log_file=folder / "cocotb.log")
    ran, failed = get_results(Path(xml))
    if ran != len(CASES) or failed:
        raise SimulationError(f"cocotb ran {ran} of {len(CASES)} cases, {failed} of them crashed")
    if not results.is_file():
        raise SimulationError("the cases wrote no results")
    return read_results(results.read_text())


def run_folder(arguments) -> Path:
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    if arguments.out is None:
        raise SimulationError("give --out DIR when not run by signoff")
    return Path(arguments.out).resolve()


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="nookclock.logicbench")
    parser.add_argument("--out", help="run folder for a hand run")
    arguments = parser.parse_args(argv)
    cpu_start = spice.child_cpu_seconds()

    try:
        folder = run_folder(arguments)
        say(f"# logic bench in {folder}, RTL simulation in Icarus, no corners")

        unknown, names = reset_test(folder / "reset")
        for name in names:
            say(f"# reset: {name} unknown")
        say(f"# reset test: {unknown} output bits unknown after reset")

        checks = loop_cases(folder / "cases")
        failures = [(name, detail) for name, passed, detail in checks if not passed]
        say(f"# closed-loop cases: {len(checks)} checks in {len(CASES)} cases, {len(failures)} failed")
        for name, passed, detail in checks:
            say(f"# {'pass' if passed else 'FAIL'} {name}: {detail}")
    except (SimulationError, OSError) as fault:
        return spice.stopped(f"logic bench stopped: {fault}", cpu_start)

    say(f"unknown_outputs = {unknown}")
    say(f"failures = {len(failures)}")
    spice.say_cpu(cpu_start)
    return 0


if __name__ == "__main__":
    sys.exit(main())
