"""Ratio writes and re-banks against lock and loss of lock, on the noisy recurrence."""

import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "rtl"))
from bench_runner import run_scenario, run_sequence  # noqa: E402
from trace_figures import first_cycle, gear_sequence, settled_from, slipped_step_downs  # noqa: E402

from nookclock.recurrence import DcoLaw  # noqa: E402

CTRL, RATIO, PRESET_BAND, PRESET_FINE, PRESET_GEAR = 0x0, 0x1, 0x5, 0x6, 0x7
MATCH = 270.37
LOCKED_AT = 560
SETTLE_LIMIT = 200
# the step is predicted over 13 edges after the write before the MMD takes it
PREDICTION = 13


def locked_case(cycles: int, seed: int, **extra) -> dict:
    case = dict(preset_fine=270, preset_gear=2, phase_ps=0.0, fine_match=MATCH, sigma_ps=1.0, seed=seed,
                cycles=cycles, band_step_lsb=64)
    case.update(extra)
    return case


def searched_case(ratio: int, cycles: int, seed: int, writes=(), **extra) -> dict:
    """Cold start with the band search on the DCO and MMD model (tt law of the tests)."""
    case = dict(cycles=cycles, sigma_ps=1.0, seed=seed,
                writes=[[0, RATIO, ratio], [1, CTRL, 1]] + [list(write) for write in writes])
    case.update(extra)
    return case


# In the first landed RTL every write restarted the 200-cycle disarm, so loss of
# lock stayed disarmed for the whole burst and lock stayed asserted through a 2% error.
def test_burst_of_ratio_writes_cannot_keep_loss_of_lock_disarmed():
    # A 4% error from the first write on stands in for a step gone wrong. With
    # 2% the 64 LSB gear of the step kept the phase from slipping through the
    # 200 disarmed cycles, so the slip check below had nothing to look at.
    writes = [[LOCKED_AT - 1 + 50 * k, RATIO, 24 - k % 2] for k in range(21)]
    trace, figures = run_sequence("burst", searched_case(23, 1900, 61, writes=writes, shift_at=LOCKED_AT,
                                                         shift=0.04))
    first_write = LOCKED_AT
    loss = first_cycle(trace["loss"][first_write:])
    settling = np.flatnonzero(trace["settling"])
    print(f"burst of {len(writes)} writes 50 cycles apart: settling over cycles "
          f"{settling.min() if settling.size else None} to {settling.max() if settling.size else None}, "
          f"loss of lock {loss} cycles after the first write")
    assert trace["lock"][first_write - 1] == 1
    assert loss is not None and loss <= SETTLE_LIMIT + 150
    # the write lands on the next rising edge and the step takes the prediction and two more;
    # later writes start new steps only once lock has qualified again after the loss
    before_loss = settling[settling < first_write + loss]
    assert not before_loss.size or before_loss.max() <= first_write + PREDICTION + SETTLE_LIMIT + 4
    # the intermediate gear slips while the step is disarmed, and must not step down on it
    assert trace["slip"][first_write:first_write + SETTLE_LIMIT].any()
    assert slipped_step_downs(trace["gear_index"], trace["slip"]) == []


# In the first landed RTL the write sent acquisition to the intermediate gear at
# once, with the 30 LSB error that acquisition had not yet removed.
def test_ratio_write_during_acquisition_finishes_acquisition_first():
    # Preset start at N = 16 in acquisition, 30 LSB off the law's code, and a
    # write of 17 soon after the release. A preset start releases the MMD at
    # N, and only at N = 16 does its first fb edge come a whole cycle later.
    # Its steps use the band step and fine gain that nc_ctrl starts from, 64
    # LSB and 8333 LSB per unit of f, so this DCO has exactly those.
    figures = dict(first_step=0.0077, last_step=0.0077, bit_error=(0,) * 8, fine_lsb=1.2e-4)
    law = DcoLaw(**figures)
    band, fine = law.codes_for(4000.0 / 16, (100, 400))
    preset = [[2, PRESET_BAND, band], [3, PRESET_FINE, round(fine) - 30], [4, PRESET_GEAR, 0], [5, CTRL, 0b11]]
    case = dict(cycles=900, sigma_ps=0.7, seed=62, law=figures,
                writes=[[0, RATIO, 16]] + preset + [[30, RATIO, 17]])
    trace, _ = run_sequence("acquisition_write", case)
    entry = first_cycle(trace["gear"] == 1)
    moved = first_cycle(trace["ratio"][31:] == 17)
    lock = first_cycle(trace["lock"])
    error = float(trace["integ"][entry] - fine)
    print(f"write in acquisition: gears {gear_sequence(trace['gear'])}, integrator error {error:+.2f} LSB "
          f"on entering the intermediate gears, lock on cycle {lock}, ratio 17 on cycle {31 + moved}")
    # a quarter of the 32 LSB acquisition kick, as at any step down, and 2 LSB of noise
    assert abs(error) <= 10.0
    # the step waits for lock
    assert lock is not None and 31 + moved > lock
    assert trace["lock"][lock:].all()


# In the first landed RTL the re-bank's 64 LSB move of the fine code was an
# integrator slew beyond 16 LSB, and loss of lock fired on the cycle after it.
def test_rebank_in_lock_leaves_loss_of_lock_quiet():
    case = locked_case(1200, 63, band_step_lsb=64, rebank_at=500)
    trace, figures = run_scenario("rebank", case)
    rebank = figures["rebank_cycle"]
    print(f"re-bank on cycle {rebank}: band {int(trace['band'][rebank - 1])} -> {int(trace['band'][rebank + 1])}, "
          f"fine {int(trace['fine'][rebank - 1])} -> {int(trace['fine'][rebank + 1])}, "
          f"{int(trace['loss'].sum())} losses of lock")
    assert rebank is not None and trace["band"][rebank + 1] == trace["band"][rebank - 1] + 1
    assert trace["lock"][rebank - 1] == 1
    assert not trace["loss"].any() and trace["lock"][rebank:].all()


def test_windows_restart_when_loss_of_lock_rearms():
    # a supply step of 0.25% with the write leaves 21 LSB more than the
    # prediction, and moves the integrator further than the slew limit while
    # loss of lock is disarmed
    case = searched_case(24, 1300, 64, writes=[[LOCKED_AT - 1, RATIO, 23]], shift_at=LOCKED_AT, shift=0.0025)
    trace, _ = run_sequence("rearm", case)
    step = first_cycle(trace["band"][LOCKED_AT:] != trace["band"][LOCKED_AT - 1]) + LOCKED_AT
    moved = float(np.ptp(trace["integ"][step:step + 300]))
    settled = first_cycle(trace["settling"][step:] == 0)
    print(f"ratio step with a 21 LSB residual: integrator moved {moved:.1f} LSB, settled "
          f"{settled} cycles after the write, {int(trace['loss'].sum())} losses of lock")
    assert moved > 16
    assert not trace["loss"].any() and trace["lock"][LOCKED_AT:].all()


def bent_law(**changes) -> dict:
    """The tt law of the sequencer tests with the fine step growing 0.15% a code, as the DCO's own does, which
    is the bend that nc_seq's FINE_BEND takes out."""
    law = dict(json.loads((Path(__file__).resolve().parent / "cases" / "rtl_dco_laws.json").read_text())["tt"])
    law.update(fine_curve=0.5 * 0.0015 * law["fine_lsb"], **changes)
    return law


def prediction_error(trace, write: int, end: int) -> tuple[int, float]:
    """Cycle on which a step's band jump landed and the code the loop settled at less the code it set."""
    jump = first_cycle(trace["band"][write:end] != trace["band"][write - 1]) + write
    return jump, float(np.mean(trace["integ"][end - 64:end]) - trace["integ"][jump])


# The 23 to 24 step with a supply step of 0.68% (57 LSB) on the write, so the
# prediction is 40 LSB or more off. In the first landed RTL the filter met it
# with the 32 LSB acquisition kick, whose windows were one-sided, and the ring
# restarted or loss of lock fired when the step timed out.
@pytest.mark.parametrize("shift", [0.0068, -0.0068], ids=["fast", "slow"])
def test_step_far_off_its_prediction_relocks_without_a_restart(shift):
    write = LOCKED_AT
    case = searched_case(23, write + 400, 65, writes=[[write - 1, RATIO, 24]], shift_at=write, shift=shift,
                         law=bent_law())
    trace, _ = run_sequence(f"far_off_{shift}", case)
    jump, error = prediction_error(trace, write, write + 400)
    relock = settled_from(trace["phase"], trace["integ"], write, write + 400)
    print(f"shift {shift:+.2%} with the write: prediction error {error:+.1f} LSB, gears "
          f"{gear_sequence(trace['gear_index'][jump:])}, relock {relock} cycles after the write, "
          f"{int(np.count_nonzero(trace['running'][write:] == 0))} stopped cycles")
    assert trace["running"][write:].all()
    assert relock is not None and relock <= 100
    assert trace["lock"][write:].all() and not trace["loss"].any()
    assert abs(error) >= 40


# A band jump across band 128 with bit 7 heavy by 0.6 of a band step. In the
# first landed RTL the learned band step was never refined, so the way back
# carried the same error with the other sign.
def test_step_back_uses_the_band_step_refined_by_the_step_out():
    law = bent_law(bit_error=[0, 0, 0, 0, 0, 0.2, -0.1, 0.6])
    back = LOCKED_AT + 300
    case = searched_case(18, back + 300, 66, writes=[[LOCKED_AT - 1, RATIO, 19], [back - 1, RATIO, 18]], law=law)
    trace, _ = run_sequence("refined_back", case)
    errors, relocks = [], []
    for write in (LOCKED_AT, back):
        jump, error = prediction_error(trace, write, write + 300)
        errors.append(error)
        relocks.append(settled_from(trace["phase"], trace["integ"], write, write + 300))
        print(f"step written for cycle {write}: band {int(trace['band'][write - 1])} to {int(trace['band'][jump])}, "
              f"prediction error {error:+.1f} LSB, relock {relocks[-1]} cycles after the write")
    assert trace["band"][LOCKED_AT - 1] >= 128 > trace["band"][LOCKED_AT + 20]
    assert abs(errors[0]) >= 16
    assert abs(errors[1]) <= max(4.0, abs(errors[0]) / 4)
    assert all(relock is not None and relock <= 100 for relock in relocks)
    assert trace["lock"][LOCKED_AT:].all() and not trace["loss"].any()
