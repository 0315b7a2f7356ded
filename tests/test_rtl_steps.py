"""Ratio writes and re-banks against lock and loss of lock, on the noisy recurrence."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "rtl"))
from bench_runner import run_scenario  # noqa: E402
from trace_figures import first_cycle, gear_sequence, slipped_step_downs  # noqa: E402

RATIO = 0x1
MATCH = 270.37
LOCKED_AT = 300
SETTLE_LIMIT = 200


def locked_case(cycles: int, seed: int, **extra) -> dict:
    case = dict(preset_fine=270, preset_gear=2, phase_ps=0.0, fine_match=MATCH, sigma_ps=1.0, seed=seed,
                cycles=cycles)
    case.update(extra)
    return case


# In the first landed RTL every write restarted the 200-cycle disarm, so loss of
# lock stayed disarmed for the whole burst and lock stayed asserted through a 2% error.
def test_burst_of_ratio_writes_cannot_keep_loss_of_lock_disarmed():
    # a 2% error from the first write on stands in for a step gone wrong
    writes = [[LOCKED_AT + 50 * k, RATIO, 23 + k % 2] for k in range(21)]
    trace, figures = run_scenario("burst", locked_case(1600, 61, shift_at=LOCKED_AT, shift=0.02, writes=writes))
    first_write = LOCKED_AT
    loss = first_cycle(trace["loss"][first_write:])
    settling = np.flatnonzero(trace["settling"])
    print(f"burst of {len(writes)} writes 50 cycles apart: settling over cycles "
          f"{settling.min() if settling.size else None} to {settling.max() if settling.size else None}, "
          f"loss of lock {loss} cycles after the first write")
    assert trace["lock"][first_write - 1] == 1
    assert loss is not None and loss <= SETTLE_LIMIT + 150
    # the write lands on the next rising edge and the step takes two more
    assert not settling.size or settling.max() <= first_write + SETTLE_LIMIT + 4
    # the intermediate gear slips while the step is disarmed, and must not step down on it
    assert trace["slip"][first_write:first_write + SETTLE_LIMIT].any()
    assert slipped_step_downs(trace["gear_index"], trace["slip"]) == []


# In the first landed RTL the write sent acquisition to the intermediate gear at
# once, with the 30 LSB error that acquisition had not yet removed.
def test_ratio_write_during_acquisition_finishes_acquisition_first():
    match = 256 + 30.3
    case = dict(preset_fine=256, preset_gear=0, phase_ps=40.0, fine_match=match, sigma_ps=0.7, seed=62,
                cycles=800, writes=[[5, RATIO, 23]])
    trace, _ = run_scenario("acquisition_write", case)
    entry = first_cycle(trace["gear"] == 1)
    error = float(trace["integ"][entry] - match)
    print(f"write in acquisition: gears {gear_sequence(trace['gear'])}, integrator error {error:+.2f} LSB "
          f"on entering the intermediate gears")
    # a quarter of the 32 LSB acquisition kick, as at any step down, and 2 LSB of noise
    assert abs(error) <= 10.0
    assert trace["lock"][-100:].all()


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
    # a 21 LSB error left by a ratio step moves the integrator further than
    # the slew limit while loss of lock is disarmed
    case = locked_case(1200, 64, shift_at=500, shift=0.0025, writes=[[500, RATIO, 23]])
    trace, _ = run_scenario("rearm", case)
    moved = float(np.ptp(trace["integ"][450:800]))
    settled = first_cycle(trace["settling"][505:] == 0)
    print(f"ratio step with a 21 LSB residual: integrator moved {moved:.1f} LSB, settled "
          f"{settled} cycles after the write, {int(trace['loss'].sum())} losses of lock")
    assert moved > 16
    assert not trace["loss"].any() and trace["lock"][500:].all()
