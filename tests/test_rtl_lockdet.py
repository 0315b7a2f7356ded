"""Lock delay and false alarms of the lock detector on the noisy recurrence."""

import sys
from pathlib import Path

import numpy as np
import pytest

from nookclock.tracking import lock_thresholds

sys.path.insert(0, str(Path(__file__).resolve().parent / "rtl"))
from bench_runner import run_bench, run_scenario  # noqa: E402
from trace_figures import first_cycle  # noqa: E402

TRACK_CYCLES = 100_000
SETTLE_CYCLES = 1000
# fewer than one false alarm in 1 ms
ALARM_BOUND_CYCLES = 250_000
THRESHOLDS = lock_thresholds()
DSUM_LIMIT = THRESHOLDS["DSUM_LIMIT"]
SLEW_LIMIT = THRESHOLDS["SLEW_LIMIT"]
LOCK_WINDOW = THRESHOLDS["LOCK_WINDOW"]
LOCK_DSUM = THRESHOLDS["LOCK_DSUM"]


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
          f"(limit {SLEW_LIMIT}), worst 64-cycle decision sum {figures['worst_lock_sum']} (lock bound "
          f"{LOCK_DSUM}), phase {figures['phase_rms_ps']:.2f} ps rms")

    assert figures["settling_to_lock"] <= 2 * LOCK_WINDOW
    assert rate < 1.0
    # lock must qualify again at once in tracking, so the bound needs margin over the noise
    assert figures["worst_lock_sum"] <= LOCK_DSUM // 2


# The integrator test alone passed these windows, since the tracking gain
# moves the integrator less than 2 LSB in 64 cycles whatever the phase.
# The first landed RTL locked 64 cycles into tracking with the phase 14 to 21 ps
# off on average over the lock window.
OVERSHOOT = ("LOCK_DSUM, set for the DCO's own walk at tt, cannot see the overshoot of a 30 ps pull-in: the "
             "integral path at shift 4 carries the phase through zero to 15 to 19 ps on the other side inside the "
             "first lock window, whose decision sum comes out near zero, so lock is asserted after 64 cycles with "
             "that error left (doc/notes/rtl-lock-bound-walk.md)")


@pytest.mark.parametrize("phase_ps, seed", [
    pytest.param(30.0, 71, marks=pytest.mark.xfail(strict=True, reason=OVERSHOOT)),
    pytest.param(-30.0, 72, marks=pytest.mark.xfail(strict=True, reason=OVERSHOOT))])
def test_lock_waits_for_the_phase(phase_ps, seed):
    case = dict(preset_fine=270, preset_gear=2, phase_ps=phase_ps, fine_match=270.37, sigma_ps=0.7, seed=seed,
                cycles=600)
    trace, _ = run_scenario(f"phase_{phase_ps:+.0f}", case)
    lock = first_cycle(trace["lock"])
    window = trace["phase"][lock - LOCK_WINDOW:lock]
    print(f"tracking from {phase_ps:+.0f} ps: lock after {lock} cycles, phase at lock {trace['phase'][lock]:+.1f} ps, "
          f"mean |phase| over the lock window {np.mean(np.abs(window)):.1f} ps")
    assert lock is not None
    assert abs(trace["phase"][lock]) <= 5.0
    assert np.mean(np.abs(window)) <= 5.0


# A stub that took any 64 slip-free tracking cycles as lock, and the first
# landed RTL, both locked on this ramp: the integrator slews less than 2 LSB in a window
# while the phase runs away, and no cycle slips in the first 450 cycles.
def test_slow_ramp_without_slips_keeps_lock_low():
    case = dict(preset_fine=270, preset_gear=2, phase_ps=0.0, fine_match=270.37, sigma_ps=0.7, seed=73,
                cycles=450, shift_at=0, shift=0.0, ramp=7.5e-6)
    trace, _ = run_scenario("ramp", case)
    print(f"ramp of 7.5e-6 a cycle: phase {trace['phase'][-1]:+.0f} ps after 450 cycles, "
          f"integrator {trace['integ'][0]:.2f} -> {trace['integ'][-1]:.2f}, {int(trace['lock'].sum())} locked cycles")
    assert not trace["slip"].any()
    assert not trace["lock"].any()


# In the first landed RTL nothing watched an attempt, so this loop asserted
# lock in passing and never raised cal_fail.
def test_watchdog_counts_failed_attempts_into_cal_fail():
    # a ramp of 1e-5 a cycle (0.08 LSB) is more than the tracking gain can follow
    case = dict(preset_fine=256, preset_gear=0, phase_ps=40.0, fine_match=256.3, sigma_ps=0.7, seed=74,
                cycles=2600, shift_at=0, shift=0.0, ramp=1.0e-5)
    trace, figures = run_scenario("watchdog", case)
    failures = trace["failures"]
    first = first_cycle(failures >= 1)
    second = first_cycle(trace["cal_fail"])
    print(f"ramp of 1e-5 a cycle: first failure at {first}, cal_fail at {second}, {figures['restarts']} restarts, "
          f"{int(trace['lock'].sum())} locked cycles, status {figures['status']:#06x}")
    assert not trace["lock"].any()
    assert first is not None and 990 <= first <= 1010
    assert second is not None and second <= first + 1010
    assert figures["status"] & (1 << 3)
