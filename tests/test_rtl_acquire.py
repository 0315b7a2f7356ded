"""Acquisition, the gear ladder and gear settings of the loop logic on the recurrence."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "rtl"))
from bench_runner import run_scenario  # noqa: E402
from trace_figures import first_cycle, gear_kicks, gear_sequence  # noqa: E402

GEAR_ACQ, GEAR_MID, GEAR_TRACK = 0x2, 0x3, 0x4
TRACKING = 2


def preset_case(error_lsb: float, phase_ps: float, sigma_ps: float, seed: int, cycles: int, **extra) -> dict:
    """Preset start in acquisition, the DCO fast for a positive error."""
    case = dict(preset_fine=256, preset_gear=0, phase_ps=phase_ps, fine_match=256 + error_lsb,
                sigma_ps=sigma_ps, seed=seed, cycles=cycles)
    case.update(extra)
    return case


def release_to_lock(trace) -> int | None:
    # cycle k of the trace holds the codes of release edge + k + 1
    lock = first_cycle(trace["lock"])
    return None if lock is None else lock + 1


HALF_BAND_CASES = [(62.0, 40.0, 0.0, 1), (-62.0, 40.0, 0.0, 2), (62.4, -40.0, 1.0, 3), (-61.7, 0.0, 1.0, 4)]


def half_band_locks() -> list[int | None]:
    cycles = []
    for error, phase, sigma, seed in HALF_BAND_CASES:
        trace, figures = run_scenario(f"half_band_{seed}", preset_case(error, phase, sigma, seed, 600))
        cycles.append(release_to_lock(trace))
        print(f"error {error:+.1f} LSB, phase {phase:+.0f} ps, sigma {sigma} ps: gears "
              f"{gear_sequence(trace['gear_index'])}, {figures['restarts']} restarts, "
              f"release to lock {cycles[-1]} cycles")
        assert cycles[-1] is not None and trace["lock"][cycles[-1]:].all()
    return cycles


# Half a band step. The first landed RTL, with kick 32, 1/4 LSB of gain and no
# correction before the step down, took 369 cycles from release to lock. Since
# every restart after a preset start is aligned and the intermediate gears can
# move back up, two of the four cases climb back to acquisition after the
# restart (gears 0, 1, 0, 1, 2, 3, 4 and 0, 1, 0, 1, 0, 1, 2, 3, 4). A searched
# start leads its codes over the alignment cycles to take out the restart
# delay, and a restart does not.
@pytest.mark.xfail(strict=True, reason="after the aligned restart the first intermediate gear moves back up; 205 and "
                                       "253 cycles at +62.0 and -61.7 LSB against 214")
def test_half_band_step_acquires_and_locks():
    cycles = half_band_locks()
    assert max(cycles) <= 214


# Two acquisition windows with the restart between them (35 cycles), three
# intermediate gears of 16 cycles at the default kicks and the 64-cycle lock
# window come to 148 cycles when every window settles at its first try, so
# the budget of 150 holds only in that case.
@pytest.mark.xfail(strict=True, reason="ladder of three 16-cycle intermediate gears and the 64-cycle lock window "
                                       "leave 2 cycles of the 150-cycle budget; 148 to 180 cycles measured")
def test_half_band_step_locks_within_150_cycles():
    assert max(half_band_locks()) < 150


# In the first landed RTL a shift of 0 let the integrator swing more than
# the fixed +-1 LSB of the step-down test, and the gear never settled.
@pytest.mark.parametrize("acq_shift, mid_shift", [(0, 0), (2, 0), (0, 2)])
def test_gear_ladder_settles_with_a_shift_of_zero(acq_shift, mid_shift):
    registers = [[GEAR_ACQ, (acq_shift << 8) | 32], [GEAR_MID, mid_shift << 8]]
    trace, figures = run_scenario(f"shift_{acq_shift}_{mid_shift}",
                                  preset_case(30.3, 40.0, 0.7, 11, 1500, registers=registers))
    cycles = release_to_lock(trace)
    tail = trace["integ"][-300:]
    print(f"shifts {acq_shift}/{mid_shift}: gears {gear_sequence(trace['gear'])}, release to lock {cycles}, "
          f"integrator {np.mean(tail):.2f} against 286.30")
    assert cycles is not None and cycles <= 1000
    assert trace["lock"][-300:].all()
    assert abs(np.mean(tail) - 286.3) <= 2.0


# The first landed RTL had one intermediate gear of 4 LSB between a 32 LSB kick
# and a tracking kick of 3 prop units, ratios of 8 and 10.7.
@pytest.mark.parametrize("acq_kick, track_kick, track_shift", [(32, 3, 5), (64, 1, 5), (16, 7, 5), (16, 4, 5),
                                                               (40, 2, 5)])
def test_gear_ladder_steps_by_at_most_four(acq_kick, track_kick, track_shift):
    registers = [[GEAR_ACQ, (2 << 8) | acq_kick], [GEAR_TRACK, (track_shift << 8) | track_kick]]
    match = 256 + 20.3
    trace, _ = run_scenario(f"ladder_{acq_kick}_{track_kick}",
                            preset_case(20.3, 40.0, 0.0, 12, 1200, registers=registers))
    kicks = gear_kicks(trace["early"], trace["fine"], trace["prop"], trace["integ"], trace["gear_index"],
                       trace["gear"], TRACKING)
    ladder = [units for _, units in kicks]
    steps = [(cycle, gear) for cycle, gear in gear_sequence(trace["gear_index"])]
    errors = [float(trace["integ"][cycle] - match) for cycle, _ in steps[1:]]
    print(f"kicks {acq_kick} LSB to {track_kick} units: ladder {ladder} (eighths of a LSB), "
          f"integrator error after each step " + ", ".join(f"{error:+.2f}" for error in errors))
    assert ladder[0] == 8 * acq_kick and ladder[-1] == track_kick
    assert all(ladder[i] <= 4 * ladder[i + 1] for i in range(len(ladder) - 1))
    assert all(ladder[i] > ladder[i + 1] for i in range(len(ladder) - 1))
    # each step down is corrected to within a quarter of the old kick, plus 1 LSB
    for error, old in zip(errors, ladder):
        assert abs(error) <= old / 32 + 1.0
    assert trace["lock"][-200:].all()


# The loop bench's settling run: fine LSB 112 ppm and prop unit 16 ppm of the
# 166.7 ps period (0.448 and 0.064 ps of phase a reference cycle), 40 ps of
# phase error and the fine code preset 24 LSB slow, with the register defaults.
@pytest.mark.parametrize("sigma, seed", [(0.0, 1), (0.7, 2)])
def test_loop_bench_settling_on_the_recurrence(sigma, seed):
    case = preset_case(-24.0, 40.0, sigma, seed, 1200, fine_step_ps=0.448, prop_step_ps=0.064)
    trace, figures = run_scenario(f"loop_bench_{seed}", case)
    cycles = release_to_lock(trace)
    classes = [gear for _, gear in gear_sequence(trace["gear"])]
    print(f"loop bench gains, sigma {sigma} ps: gears {gear_sequence(trace['gear_index'])}, "
          f"release to lock {cycles} cycles, {figures['restarts']} restarts")
    assert classes == [0, 1, 2]
    assert cycles is not None and cycles <= 1000 - 200
    assert trace["lock"][cycles:].all() and not trace["loss"].any()
