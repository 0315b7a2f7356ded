"""Loss of lock on a fast 5% frequency shift, caught by the slip counter."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "rtl"))
from bench_runner import run_bench  # noqa: E402

SHIFT_AT = 1000
AFTER = 1000
# a few hundred cycles
LOSS_DELAY_LIMIT = 300


@pytest.mark.parametrize("name, shift", [("faster", 0.05), ("slower", -0.05)])
def test_shift_fires_loss_of_lock(name, shift):
    figures = run_bench("bench_slip", name, dict(
        fine_match=270.37, sigma_ps=1.0, seed=31, shift_at=SHIFT_AT, after_cycles=AFTER, shift=shift),
        testcase="frequency_shift")
    print(f"{name} by {abs(shift):.0%}: loss of lock {figures['loss_delay']} cycles after the shift, "
          f"first slip at {figures['first_slip']}; before it the decisions were "
          f"{figures['early_fraction']:.2f} early, the worst decision sum {figures['decision_sum_seen']} "
          f"and the integrator slew {figures['slew_seen_lsb']} LSB")
    assert figures["locked_before"] == 1 and figures["loss_before"] == 0
    assert figures["loss_delay"] is not None and figures["loss_delay"] <= LOSS_DELAY_LIMIT
    assert figures["sticky_at_end"] == 1 and figures["sticky_cleared"]
    # reacquisition starts from acquisition, never from a lower gear
    assert figures["gear_after_loss"] == 0


def test_quiet_lock_holds():
    figures = run_bench("bench_slip", "control", dict(
        fine_match=270.37, sigma_ps=1.0, seed=31, shift_at=SHIFT_AT, after_cycles=AFTER, shift=0.0),
        testcase="frequency_shift")
    print(f"control: release to lock {figures['release_to_lock']} cycles, "
          f"{figures['loss_events']} losses and first slip {figures['first_slip']} in {AFTER} cycles")
    assert figures["locked_before"] == 1
    assert figures["loss_before"] == 0 and figures["loss_events"] == 0
    assert figures["first_slip"] is None and figures["sticky_at_end"] == 0


def test_slipping_loop_never_locks():
    # The decisions beat about 10 early and 10 late, so without the slip
    # counter the integrator would sit still and qualify a lock window.
    figures = run_bench("bench_slip", "slipping", dict(
        fine_match=270.37, sigma_ps=1.0, seed=32, after_cycles=AFTER, shift=0.05),
        testcase="slip_blocks_lock")
    print(f"slipping from the start: slip flagged in {figures['slips']} cycles, {figures['lock_cycles']} "
          f"locked cycles, worst decision sum {figures['decision_sum_seen']}, integrator span "
          f"{figures['integ_span']:.2f} LSB, gears {figures['gears']}")
    assert figures["slips"] > 0
    assert figures["lock_cycles"] == 0
