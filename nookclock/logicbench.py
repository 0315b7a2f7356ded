"""The logic bench: the reset test of nc_ctrl in Icarus and the closed-loop cases around the loop model."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from nookclock import spice
from nookclock.spice import SimulationError, say

ROOT = spice.ROOT
RTL = sorted((ROOT / "rtl").glob("*.sv"))
RESET_BENCH = ROOT / "benches" / "logic" / "nc_reset_tb.sv"
VVP = os.environ.get("VVP", "vvp")

UNKNOWN_LINE = re.compile(r"^reset: unknown (\S+) = [xzXZ] at (.+), address (\d+), ([0-9.]+) ns$")
SUMMARY_LINE = re.compile(r"^reset: (\d+) samples of (\d+) output bits, (\d+) unknown$")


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
    except (SimulationError, OSError) as fault:
        return spice.stopped(f"logic bench stopped: {fault}", cpu_start)

    say(f"unknown_outputs = {unknown}")
    spice.say_cpu(cpu_start)
    return 0


if __name__ == "__main__":
    sys.exit(main())
