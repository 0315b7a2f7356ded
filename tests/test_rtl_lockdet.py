"""Lock delay and false alarms of the lock detector on the noisy recurrence."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "rtl"))
from bench_runner import run_bench  # noqa: E402

TRACK_CYCLES = 100_000
SETTLE_CYCLES = 1000
# fewer than one false alarm in 1 ms
ALARM_BOUND_CYCLES = 250_000
DSUM_LIMIT = 48
SLEW_LIMIT = 16
LOCK_WINDOW = 64


@pytest.mark.parametrize("sigma_ps, seed", [(0.7, 21), (1.5, 22)])
def test_false_alarms_in_tracking(sigma_ps, seed):
    figures = run_bench("bench_lockdet", f"sigma_{sigma_ps}", dict(
        preset_fine=256, fine_match=243.6, sigma_ps=sigma_ps, seed=seed, phase_ps=40.0,
        settle_cycles=SETTLE_CYCLES, track_cycles=TRACK_CYCLES))
    assert figures["release_to_lock"] is not None, f"no lock in {SETTLE_CYCLES} cycles: {figures}"

    alarms = figures["false_alarms"]
    rate = alarms * ALARM_BOUND_CYCLES / figures["tracking_cycles"]
    print(f"sigma {sigma_ps} ps: gears {figures['gears']}, settling to lock "
          f"{figures['settling_to_lock']} cycles, release to lock {figures['release_to_lock']} cycles; "
          f"{alarms} false alarms in {figures['tracking_cycles']} tracking cycles "
          f"({rate:.2f} per 250,000 cycles), {figures['slips']} slips; worst 256-cycle decision sum "
          f"{figures['worst_decision_sum']} (limit {DSUM_LIMIT}), worst slew {figures['worst_slew_lsb']} LSB "
          f"(limit {SLEW_LIMIT}), phase {figures['phase_rms_ps']:.2f} ps rms")

    assert figures["settling_to_lock"] <= 2 * LOCK_WINDOW
    assert rate < 1.0
