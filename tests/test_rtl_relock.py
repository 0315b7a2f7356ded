"""Loss of lock and reacquisition after a frequency shift in lock, on the noisy recurrence."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "rtl"))
from bench_runner import run_scenario  # noqa: E402
from trace_figures import first_cycle, gear_sequence, slipped_step_downs  # noqa: E402

MATCH = 270.37
FINE_STEP_PS = 0.48
SHIFT_AT = 1000
CAL_FAIL_BIT = 1 << 3


# A preset start keeps the band step of 64 LSB that nc_ctrl starts from, so
# the recurrence's bands are 64 LSB apart and a re-bank leaves the frequency.
def locked_case(shift: float, after: int, seed: int, band_step_lsb: float = 64.0) -> dict:
    return dict(preset_fine=270, preset_gear=2, phase_ps=0.0, fine_match=MATCH, sigma_ps=1.0, seed=seed,
                cycles=SHIFT_AT + after, shift_at=SHIFT_AT, shift=shift, band_step_lsb=band_step_lsb)


def new_match(shift: float) -> float:
    """Fine code that holds N times the reference once the DCO is faster by shift."""
    return MATCH + 4000.0 * shift / (1.0 + shift) / FINE_STEP_PS


def name_of(shift: float) -> str:
    return f"{'fast' if shift > 0 else 'slow'}_{abs(shift) * 100:.1f}"


# Without re-basing, a 1.0 to 1.7% error that slips one cycle in about 80 never
# reached the old limit of two slips in one 64-cycle window, and its half beats
# stayed under the decision-sum limit, so lock was held while slipping.
# The first landed RTL (a slip window re-based every 64 cycles) held lock for
# 1000 cycles at +-1.3 and +-1.6%.
@pytest.mark.parametrize("shift", [0.005, -0.005, 0.010, -0.010, 0.013, -0.013, 0.016, -0.016,
                                   0.020, -0.020, 0.030, -0.030], ids=name_of)
def test_shift_in_lock_fires_loss_of_lock(shift):
    trace, _ = run_scenario(f"sweep_{name_of(shift)}", locked_case(shift, 1000, seed=51))
    after = slice(SHIFT_AT, None)
    loss = first_cycle(trace["loss"][after])
    slip = first_cycle(trace["slip"][after])
    print(f"shift {shift:+.1%}: loss of lock {loss} cycles after the shift, first slip {slip}")
    assert trace["lock"][SHIFT_AT - 1] == 1 and not trace["loss"][:SHIFT_AT].any()
    # two slips of a 0.5% error take 400 cycles, and the decision sum fires sooner
    assert loss is not None and loss <= 450


# The first landed RTL went to the intermediate gear after the loss with no
# frequency check: 0.8% and 2% never relocked, and 5% raised no cal_fail.
# Seed 102 at +1.2% once gave a lock pulse on the edge after the loss, when
# the lock window ended as the restart was pending.
@pytest.mark.parametrize("shift, seed", [(0.008, 52), (-0.008, 52), (0.020, 52), (-0.020, 52), (0.012, 102)],
                         ids=lambda value: name_of(value) if isinstance(value, float) else str(value))
def test_reacquisition_after_loss(shift, seed):
    trace, figures = run_scenario(f"relock_{name_of(shift)}_{seed}", locked_case(shift, 3000, seed=seed))
    after = slice(SHIFT_AT, None)
    loss = first_cycle(trace["loss"][after])
    target = new_match(shift)
    # the frequency word, since a re-bank may have traded band for fine code
    tail = trace["integ"][-200:] + 64 * (trace["band"][-200:] - 128)
    relock = None
    if loss is not None:
        relock = first_cycle(trace["lock"][SHIFT_AT + loss + 1:])
    print(f"shift {shift:+.1%}: loss {loss} cycles after the shift, relock {relock} cycles after the loss, "
          f"{figures['restarts']} restarts, integrator {np.mean(tail):.1f} against {target:.1f}, "
          f"status {figures['status']:#06x}")
    assert loss is not None
    # the loss moves the integrator one acquisition kick (32 LSB) the way the error points
    at_loss = SHIFT_AT + loss
    moved = float(trace["integ"][at_loss + 2] - trace["integ"][at_loss - 1])
    print(f"integrator moved {moved:+.2f} LSB on reacquisition")
    assert np.sign(moved) == np.sign(shift) and abs(abs(moved) - 32) <= 1.0
    # lock needs a whole 64-cycle window in tracking after the restart
    assert relock is not None and relock >= 64 and trace["lock"][-500:].all()
    assert slipped_step_downs(trace["gear_index"], trace["slip"]) == []
    assert abs(np.mean(tail) - target) <= 2.0
    assert not figures["status"] & CAL_FAIL_BIT


@pytest.mark.parametrize("shift", [0.05, -0.05], ids=name_of)
def test_shift_beyond_the_fine_range_sets_cal_fail(shift):
    # 5% needs about 400 LSB more or less than 270, past a rail, and the bands of this DCO do nothing
    trace, figures = run_scenario(f"railed_{name_of(shift)}", locked_case(shift, 3000, seed=53, band_step_lsb=0.0))
    after = slice(SHIFT_AT, None)
    loss = first_cycle(trace["loss"][after])
    fail = first_cycle(trace["cal_fail"][after])
    print(f"shift {shift:+.1%}: loss {loss}, cal_fail {fail} cycles after the shift, "
          f"{figures['restarts']} restarts, status {figures['status']:#06x}")
    assert loss is not None
    assert figures["status"] & CAL_FAIL_BIT
    assert not trace["lock"][SHIFT_AT + loss + 1:].any()
    assert slipped_step_downs(trace["gear_index"], trace["slip"]) == []


# A lock detector that took any 64 slip-free cycles as lock, with loss of lock
# tied off, held lock through this shift.
@pytest.mark.xfail(strict=True, reason="DSUM_LIMIT 94, set for the DCO's own walk at tt, needs more one-sided "
                                       "decisions than the two-cycle slip takes here: the slip count fires loss "
                                       "of lock 133 cycles after the shift, ahead of the decision sum")
def test_shift_of_0p8_percent_fires_on_the_decision_sum():
    trace, _ = run_scenario("sum_fast_0.8", locked_case(0.008, 300, seed=54))
    after = slice(SHIFT_AT, None)
    loss = first_cycle(trace["loss"][after])
    slip = first_cycle(trace["slip"][after])
    print(f"0.8% shift: loss {loss} cycles after it, first slip {slip}")
    assert loss is not None and loss <= 100
    assert slip is None or slip > loss


# The first intermediate gear (8 LSB kick) preset 20 LSB off. In the first
# landed RTL its one-sided windows corrected the integrator by one kick each
# and the gear never moved up.
@pytest.mark.parametrize("error", [20.3, -20.3], ids=["fast", "slow"])
def test_intermediate_gear_moves_up_on_a_one_sided_window(error):
    case = dict(preset_fine=256, preset_gear=1, phase_ps=0.0, fine_match=256 + error, sigma_ps=1.0, seed=55,
                cycles=800)
    trace, figures = run_scenario(f"escalate_{error}", case)
    up = first_cycle(np.diff(trace["gear_index"]) < 0)
    print(f"error {error:+.1f} LSB: gear indices {gear_sequence(trace['gear_index'])}, lock on cycle "
          f"{first_cycle(trace['lock'])}")
    assert trace["gear_index"][0] == 1 and up is not None and up <= 20
    assert trace["gear_index"][up + 1] == 0
    # one and a half of the failed gear's 8 LSB kicks, the way the error points
    moved = trace["integ"][up + 1] - trace["integ"][up]
    assert np.sign(moved) == np.sign(error) and abs(abs(moved) - 12.0) <= 0.5
    assert first_cycle(trace["lock"]) is not None and trace["lock"][-100:].all()
