"""The tracking kick is signed about the rest of 8 prop units."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "rtl"))
from bench_runner import run_bench  # noqa: E402


@pytest.mark.parametrize("kick", [1, 3, 7])
def test_prop_is_signed_about_eight(kick):
    figures = run_bench("bench_prop", f"kick_{kick}", dict(
        kick=kick, sigma_ps=1.0, seed=41, phase_ps=5.0, cycles=400))
    print(f"kick {kick}: prop units seen {figures['units_seen']}, "
          f"{figures['early_count']} early and {figures['late_count']} late decisions")
    assert figures["units_seen"] == [8 - kick, 8 + kick]
    assert figures["mismatches"] == 0
    assert figures["gear_changes"] == 0
