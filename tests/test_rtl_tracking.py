"""Tracking bandwidth of the loop logic on the noisy recurrence, from its response to the detector noise."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "rtl"))
from bench_runner import run_scenario  # noqa: E402
from trace_figures import tracking_bandwidth_hz  # noqa: E402

GEAR_TRACK = 0x4
REF_PS = 4000.0
PROP_UNIT = 1.5e-5
SETTLE = 1000
CYCLES = 9000


def bandwidth_mhz(kick: int, shift: int, fine_lsb: float, sigma_ps: float) -> float:
    case = dict(preset_fine=270, preset_gear=2, phase_ps=0.0, fine_match=270.37, sigma_ps=sigma_ps, seed=5,
                cycles=CYCLES, fine_step_ps=fine_lsb * REF_PS, prop_step_ps=PROP_UNIT * REF_PS, band_step_lsb=64,
                registers=[[GEAR_TRACK, (shift << 8) | kick]])
    trace, _ = run_scenario(f"bandwidth_{kick}_{shift}_{fine_lsb}_{sigma_ps}", case)
    assert trace["lock"][SETTLE:].all()
    found = tracking_bandwidth_hz(trace["noise"][SETTLE:], trace["phase"][SETTLE:]) / 1e6
    print(f"kick {kick}, shift {shift}, fine LSB {fine_lsb:.1e}, detector sigma {sigma_ps} ps: {found:.2f} MHz")
    return found


# The corners of the tuning plan where the bandwidth is highest (largest fine
# LSB, least detector noise) and lowest, on the recurrence without DCO noise.
# The former register default of 3 prop units and a shift of 5 gives 14.5 MHz
# at the high corner; 1 unit and a shift of 6 stays inside 2 to 10 MHz at both.
@pytest.mark.parametrize("kick, shift, fine_lsb, sigma_ps", [
    pytest.param(3, 5, 1.8e-4, 0.7, marks=pytest.mark.xfail(
        strict=True, reason="3 units and a shift of 5 track at 14.5 MHz with 0.7 ps of detector noise, no DCO "
                            "noise and a fine LSB of 1.8e-4, over 10 MHz")),
    (1, 6, 1.8e-4, 0.7), (1, 6, 0.8e-4, 1.5)])
def test_tracking_bandwidth_inside_2_to_10_mhz(kick, shift, fine_lsb, sigma_ps):
    assert 2.0 <= bandwidth_mhz(kick, shift, fine_lsb, sigma_ps) <= 10.0
