"""Gear ladder of the loop logic on the phase recurrence, from preset codes."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "rtl"))
from bench_runner import run_bench  # noqa: E402

# A fine error of 20 LSB is 4% of the fine range. Positive means the preset
# code is below the code that matches N times the reference, so the DCO starts fast.
CASES = {
    "quiet_fast": dict(sigma_ps=0.0, fine_error=20.3, phase_ps=40.0, seed=1),
    "noisy_fast": dict(sigma_ps=1.5, fine_error=20.3, phase_ps=40.0, seed=2),
    "noisy_slow": dict(sigma_ps=0.7, fine_error=-25.6, phase_ps=-40.0, seed=3),
}
PRESET_FINE = 256
# kicks in fine LSB at the register defaults: acquisition, and the last
# intermediate gear before tracking (4 eighths of a LSB)
KICKS = (32, 0.5)
CYCLES = 3000
TAIL = 1000


@pytest.mark.parametrize("name", list(CASES))
def test_gear_ladder(name):
    case = CASES[name]
    match = PRESET_FINE + case["fine_error"]
    figures = run_bench("bench_gears", name, dict(
        preset_fine=PRESET_FINE, fine_match=match, sigma_ps=case["sigma_ps"],
        seed=case["seed"], phase_ps=case["phase_ps"], cycles=CYCLES, tail=TAIL))
    print(f"{name}: gears {figures['gears']}, release to lock {figures['release_to_lock']} cycles, "
          f"lock {figures['lock_after_tracking']} cycles after tracking, integrator "
          f"{figures['integ_mean']:.2f} against {match:.2f}, phase {figures['phase_pp_ps']:.1f} ps pp "
          f"over the last {TAIL} cycles; integrator error before and after each step "
          + ", ".join(f"{before:+.2f} -> {after:+.2f}" for before, after in figures["step_errors"]))

    # gear classes: acquisition, the intermediate gears, tracking
    assert [gear for _, gear in figures["gears"]] == [0, 1, 2]
    # The correction takes over the error that the kick was holding, to within
    # the 16-cycle window's view of a +++--- pattern (kick / 8) and 2 LSB of noise.
    for kick, (before, after) in zip(KICKS, figures["step_errors"]):
        assert abs(after) <= max(0.75 * abs(before), kick / 8 + 2.0)
    assert figures["integ_mean"] == pytest.approx(match, abs=2.0)
    assert figures["integ_span"] <= 2.0
    assert figures["loss_events"] == 0
    assert figures["release_to_lock"] is not None and figures["lock_at_end"] == 1
