"""Reset, register map and start-up sequence of the loop logic in Icarus."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "rtl"))
from bench_runner import run_bench  # noqa: E402

BENCH_TESTS = 7


def test_registers_reset_and_sequence():
    run_bench("bench_regs", "all", tests=BENCH_TESTS, figures_expected=False)
