"""Build nc_ctrl in Icarus and run one cocotb bench, returning its figures."""

import json
import os
import sys
from pathlib import Path

from cocotb_tools.runner import get_results, get_runner

ROOT = Path(__file__).resolve().parents[2]
BENCH_DIR = Path(__file__).resolve().parent
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))


def build_root() -> Path:
    """Build folders go under RTL_BUILD_DIR, or build/cocotb of the project."""
    return Path(os.environ.get("RTL_BUILD_DIR", ROOT / "build" / "cocotb"))


def run_bench(module: str, case: str, settings: dict | None = None, tests: int = 1,
              figures_expected: bool = True, testcase: str | None = None,
              parameters: dict | None = None) -> dict:
    """Run the cocotb tests of tests/rtl/<module>.py for one case.

    The bench writes its figures as JSON into the case folder. A run with
    fewer tests than expected, a failure, or no figures fails here.
    parameters overrides nc_ctrl's parameters in this case's build.
    """
    if not SOURCES:
        raise FileNotFoundError(f"no RTL sources under {ROOT / 'rtl'}")
    case_dir = build_root() / module / case
    case_dir.mkdir(parents=True, exist_ok=True)
    figures = case_dir / "figures.json"
    figures.unlink(missing_ok=True)

    runner = get_runner("icarus")
    runner.build(
        sources=SOURCES,
        hdl_toplevel="nc_ctrl",
        build_dir=case_dir,
        timescale=("1ns", "1ps"),
        parameters=parameters or {},
        always=True,
    )
    # the runner hands its own sys.path to the simulator as PYTHONPATH
    for folder in (str(ROOT), str(BENCH_DIR)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    env = {
        "RTL_FIGURES": str(figures),
        "RTL_SETTINGS": json.dumps(settings or {}),
    }
    results = runner.test(
        test_module=module,
        testcase=testcase,
        hdl_toplevel="nc_ctrl",
        build_dir=case_dir,
        test_dir=case_dir,
        extra_env=env,
        results_xml=str(case_dir / "results.xml"),
    )
    ran, failed = get_results(Path(results))
    if ran != tests or failed:
        raise RuntimeError(f"bench {module} case {case}: {ran} tests ran of {tests}, {failed} failed")
    if not figures_expected:
        return {}
    if not figures.is_file():
        raise RuntimeError(f"bench {module} case {case} wrote no figures")
    return json.loads(figures.read_text())


def run_scenario(case: str, settings: dict) -> tuple[dict, dict]:
    """Run tests/rtl/bench_cases.py for one case; returns its trace as arrays and its other figures."""
    import numpy as np

    figures = run_bench("bench_cases", case, settings)
    trace = figures.pop("trace")
    arrays = {key: np.asarray([np.nan if value is None else value for value in values])
              for key, values in trace.items()}
    lengths = {len(values) for values in arrays.values()}
    if lengths != {settings["cycles"]}:
        raise RuntimeError(f"case {case}: trace lengths {sorted(lengths)}, {settings['cycles']} cycles expected")
    return arrays, figures


def run_sequence(case: str, settings: dict, parameters: dict | None = None) -> tuple[dict, dict]:
    """Run tests/rtl/bench_sequence.py for one case; returns its trace as arrays and its other figures."""
    import numpy as np

    figures = run_bench("bench_sequence", case, settings, parameters=parameters)
    trace = figures.pop("trace")
    arrays = {key: np.asarray([np.nan if value is None else value for value in values], dtype=float)
              for key, values in trace.items()}
    lengths = {len(values) for values in arrays.values()}
    if lengths != {settings["cycles"]}:
        raise RuntimeError(f"case {case}: trace lengths {sorted(lengths)}, {settings['cycles']} cycles expected")
    return arrays, figures
