"""Band search, ratio steps and re-banks of the loop logic around the DCO and MMD model."""

import json
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "rtl"))
from bench_runner import run_sequence  # noqa: E402
from trace_figures import first_cycle, settled_from  # noqa: E402

from nookclock.recurrence import MMD_FIRST_EDGE, DcoLaw, restart_delay_code  # noqa: E402

CTRL, RATIO, GEAR_TRACK, PRESET_BAND, PRESET_FINE, PRESET_GEAR = 0x0, 0x1, 0x4, 0x5, 0x6, 0x7
CAL_FAIL_BIT = 1 << 3
REF_PS = 4000.0
ENABLE_AT = 1
# the write set up in cycle 1 lands on edge 2, where the cold start begins
COLD_LIMIT = 500 + ENABLE_AT + 1
RATIOS = range(16, 25)

LAWS = json.loads((Path(__file__).resolve().parent / "cases" / "rtl_dco_laws.json").read_text())
# In the loop model's fitted laws of tt, ss and ff the period's fine step grows
# by this share of itself a code (runs base_model_tt, _ss, _ff). The cold-start
# tests bend their laws alike, since the start code allows for it.
FINE_BEND = 1.5e-3


def figures_of(corner: str, bent: bool = False) -> dict:
    figures = dict(LAWS[corner])
    if bent:
        figures["fine_curve"] = FINE_BEND / 2 * figures["fine_lsb"]
    return figures


def law_of(corner: str, bent: bool = False) -> DcoLaw:
    figures = figures_of(corner, bent)
    figures["bit_error"] = tuple(figures["bit_error"])
    return DcoLaw(**figures)


def cold_case(corner: str, ratio: int, cycles: int, seed: int, writes=(), bent: bool = False, **extra) -> dict:
    case = dict(cycles=cycles, law=figures_of(corner, bent), sigma_ps=1.0, seed=seed,
                writes=[[0, RATIO, ratio], [ENABLE_AT, CTRL, 1]] + [list(write) for write in writes])
    case.update(extra)
    return case


def exact_fine(law: DcoLaw, band: int, ratio: int, shift: float = 0.0) -> float:
    """Fine code at which the band runs at exactly ratio times the reference,
    with the DCO faster by the fraction shift."""
    return law.fine_for((1.0 + shift) * REF_PS / ratio, band)


def local_gain(law: DcoLaw, band: int, fine: float) -> float:
    """Fine LSB per unit of relative frequency at a code of the band."""
    period = law.period_ps(band, fine, law.prop_rest)
    slope = law.period_ps(band, fine + 0.5, law.prop_rest) - law.period_ps(band, fine - 0.5, law.prop_rest)
    return period / slope


def gain_bounds(law: DcoLaw, band: int, fine: float) -> tuple[float, float]:
    """Range of the gain that the shifted trials can learn near a crossing: the local gains
    within 1.9% of f (255 codes at most) of it on either side, since the trials learn the gain
    of such a span, which is the local gain at its middle."""
    reach = min(0.019 * local_gain(law, band, fine), 255)
    gains = [local_gain(law, band, min(max(code, 1.0), 510.0)) for code in (fine - reach, fine, fine + reach)]
    return min(gains), max(gains)


# Before the search was built, a start without preset acquired from band 128 and
# fine 256 and locked at no ratio of these laws. Before the start code took the
# bend of the fine law into account, it was 2 to 4 LSB fast at N = 16 and 17.
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_cold_start_locks_at_every_ratio(corner):
    law = law_of(corner, bent=True)
    cycles = {}
    for ratio in RATIOS:
        trace, figures = run_sequence(f"cold_{corner}_{ratio}", cold_case(corner, ratio, 620, seed=ratio, bent=True))
        lock = first_cycle(trace["lock"])
        band = int(trace["band"][-1])
        target = exact_fine(law, band, ratio)
        # the search learns the band step at the crossing, towards either neighbour
        steps = [target - exact_fine(law, band + 1, ratio), exact_fine(law, band - 1, ratio) - target]
        step = min(steps, key=lambda value: abs(value - figures["band_step"]))
        low, high = gain_bounds(law, band, target)
        cycles[ratio] = None if lock is None else lock - ENABLE_AT - 1
        # the start codes load with the first alignment modulus, the release
        # follows, and the third fb edge after it meets its reference edge
        loaded = first_cycle(trace["gear_index"] == 2)
        start = trace["integ"][loaded + 4] - exact_fine(law, int(trace["band"][loaded + 4]), ratio)
        print(f"{corner} N = {ratio}: lock {cycles[ratio]} cycles after enable, start code {start:+.2f} LSB off, "
              f"band {band}, integrator {np.mean(trace['integ'][-64:]):.2f} against {target:.2f}, band step "
              f"{figures['band_step']} against {step:.1f} LSB, fine gain {figures['fine_gain']} within {low:.0f} "
              f"to {high:.0f}")
        assert lock is not None and lock <= COLD_LIMIT and trace["lock"][lock:].all()
        assert not figures["status"] & CAL_FAIL_BIT
        edges = round(MMD_FIRST_EDGE)
        first = (3 * ratio - edges) // 2
        assert list(trace["ratio"][loaded:loaded + 4]) == [first, first, 3 * ratio - edges - first, ratio]
        assert abs(trace["phase"][loaded + 4]) <= 10.0
        assert abs(start) <= 1.5
        assert abs(np.mean(trace["integ"][-64:]) - target) <= 1.0
        assert np.nanmax(np.abs(trace["phase"][-64:])) <= 10.0
        assert abs(figures["band_step"] - step) <= 0.1 * step + 2
        assert 0.97 * low <= figures["fine_gain"] <= 1.03 * high
    print(f"{corner}: worst cold start {max(cycles.values())} cycles ({max(cycles.values()) * 4} ns)")


# 16 warm-up cycles, 35 trials of 2 to 7 cycles with two stopped cycles after
# each, and the cycles that learn and load the start codes, at N = 17 and 20,
# whose gain trials can take 7 cycles. Before the trials from band bit 5 on
# took the fine trials' 4-cycle window and the next trial was released on the
# decision edge, the codes loaded 318 to 350 cycles after enable.
SEARCH_LIMIT = 252


@pytest.mark.parametrize("ratio", [16, 20, 24])
def test_search_loads_the_start_codes_within_its_budget(ratio):
    trace, _ = run_sequence(f"search_{ratio}", cold_case("tt", ratio, 300, seed=ratio, bent=True))
    loaded = first_cycle(trace["gear_index"] == 2)
    print(f"N = {ratio}: start codes loaded {None if loaded is None else loaded - ENABLE_AT - 1} cycles after enable")
    assert loaded is not None and loaded - ENABLE_AT - 1 <= SEARCH_LIMIT


# A preset start releases the MMD at N, for a first fb edge that is placed on a
# reference edge from outside. Nothing places it here, so at N = 20 the first fb
# edge comes 0.8 ns early and the first acquisition window restarts the ring.
# Before every restart after a preset start was aligned, each restart brought
# back the same phase and the loop never locked.
def test_unplaced_preset_start_locks_through_an_aligned_restart():
    law = law_of("tt", bent=True)
    band, fine = law.codes_for(REF_PS / 20, (128, 384))
    writes = [[0, RATIO, 20], [1, PRESET_BAND, band], [2, PRESET_FINE, round(fine)], [3, PRESET_GEAR, 0],
              [4, CTRL, 0b11]]
    trace, figures = run_sequence("preset_unplaced", dict(cycles=700, law=figures_of("tt", bent=True), sigma_ps=1.0,
                                                          seed=98, writes=writes))
    releases = np.flatnonzero(np.diff(trace["running"]) > 0) + 1
    lock = first_cycle(trace["lock"])
    edges = round(MMD_FIRST_EDGE)
    first = (3 * 20 - edges) // 2
    after = trace["ratio"][releases[1]:releases[1] + 3].tolist() if releases.size > 1 else None
    print(f"preset start at N = 20: releases on cycles {releases.tolist()}, ratio after the second {after}, "
          f"lock on cycle {lock}")
    assert trace["ratio"][releases[0]] == 20
    assert releases.size >= 2
    assert list(trace["ratio"][releases[1]:releases[1] + 3]) == [first, 3 * 20 - edges - first, 20]
    assert lock is not None and lock - 5 <= 500 and trace["lock"][lock:].all()
    assert abs(np.mean(trace["integ"][-64:]) - exact_fine(law, int(trace["band"][-1]), 20)) <= 1.0
    assert not figures["status"] & CAL_FAIL_BIT


# Settling must clear within 200 cycles of the first ratio write of a burst,
# while the step itself starts 13 cycles after its write. Before settling began
# with the write, it cleared 213 cycles after it. The first write lands a few
# cycles before the end of a lock window, whose qualification must not end
# settling before the step has been taken.
@pytest.mark.parametrize("ahead", [2, 6])
def test_settling_runs_from_the_first_write(ahead):
    cold = cold_case("tt", 20, 700, seed=99)
    trace, _ = run_sequence(f"settle_lock_{ahead}", cold)
    lock = first_cycle(trace["lock"])
    assert lock is not None and trace["lock"][lock:].all()
    # lock rises on a lock window's last edge, and the windows follow every 64 cycles
    first_write = lock + 2 * 64 - ahead - 1
    writes = [(first_write + 40 * k, RATIO, ratio) for k, ratio in enumerate((21, 22, 21))]
    trace, _ = run_sequence(f"settle_{ahead}", cold_case("tt", 20, first_write + 500, seed=99, writes=writes))
    taken = first_write + 1
    high = np.flatnonzero(trace["settling"][taken:])
    moved = first_cycle(trace["ratio"][taken:] != 20)
    print(f"writes from cycle {taken}, {ahead} cycles ahead of a lock window's end: settling on "
          f"{high.size} cycles from {high[0] if high.size else None} to {high[-1] if high.size else None} after "
          f"the first, ratio moved {moved} cycles after it")
    assert high.size and high[0] <= 1 and high[-1] < 200
    # one stretch, which the lock window cannot end before the step
    assert high.size == high[-1] - high[0] + 1 and moved is not None and high[-1] > moved
    assert trace["lock"][taken:taken + high[-1]].all()


def step_case(ratio: int, new: int, seed: int, corner: str = "tt", **extra) -> dict:
    return cold_case(corner, ratio, STEP_BACK + STEP_SPAN, seed,
                     writes=[(STEP_AT - 1, RATIO, new), (STEP_BACK - 1, RATIO, ratio)], **extra)


STEP_AT = 560
STEP_BACK = 860
STEP_SPAN = 300
RELOCK_LIMIT = 100


def step_figures(trace, at: int, old: int, new: int) -> tuple[int | None, float]:
    """Relock cycles from the write and the shortest DCO period over the step
    as a share of the shorter of the old and new periods."""
    end = at + STEP_SPAN
    relock = settled_from(trace["phase"], trace["integ"], at, end)
    periods = trace["period"][at:at + RELOCK_LIMIT]
    shortest = float(np.nanmin(periods)) / (REF_PS / max(old, new))
    return relock, shortest


# Before the ratio step was built the write loaded the new ratio alone, the
# DCO ran 4 to 6% off and the loop slipped and lost lock.
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_ratio_steps_at_every_adjacent_pair(corner):
    worst_relock, worst_cycle = 0, 2.0
    for ratio in range(16, 24):
        trace, figures = run_sequence(f"steps_{corner}_{ratio}", step_case(ratio, ratio + 1, seed=40 + ratio,
                                                                           corner=corner))
        assert trace["lock"][STEP_AT - 10] == 1, f"no lock at N = {ratio} before the step"
        for at, old, new in ((STEP_AT, ratio, ratio + 1), (STEP_BACK, ratio + 1, ratio)):
            relock, shortest = step_figures(trace, at, old, new)
            jump = int(trace["band"][at + 20] - trace["band"][at - 1])
            print(f"{corner} N = {old} to {new}: band jump {jump:+d}, relock {relock} cycles, shortest DCO "
                  f"period {shortest:.4f} of the shorter period")
            assert relock is not None and relock <= RELOCK_LIMIT
            assert shortest >= 0.97
            assert trace["lock"][at:at + STEP_SPAN].all()
            assert trace["ratio"][at + 20] == new
            worst_relock, worst_cycle = max(worst_relock, relock), min(worst_cycle, shortest)
        assert not trace["loss"].any()
    print(f"{corner}: worst relock {worst_relock} cycles ({worst_relock * 4} ns), shortest DCO period "
          f"{worst_cycle:.4f} of the shorter period")


# With band steps near 1% and a fine step that grows 2x over the codes, the
# cold start at N = 18 lands near code 264, and a slow drift of -1.8% over
# 27,000 cycles takes the fine code out of the bottom of its window twice. The
# tracking gear of the model bench (kick 5, shift 4) follows that ramp. Before
# re-banking was built the fine code ran on towards its rail. In the first
# landed RTL the re-banks left the loss-of-lock windows running across the
# move. Here they land within a few codes of where the search learned the band
# step, so a move by the learned step would also land within a LSB.
def test_rebanks_follow_a_slow_drift():
    law = law_of("wide")
    case = cold_case("wide", 18, 28000, seed=70, writes=[(0, GEAR_TRACK, 4 << 8 | 5)], shift_at=560, ramp=-6.5e-7)
    trace, figures = run_sequence("rebank_drift", case)
    bands = trace["band"][560:]
    moves = np.flatnonzero(np.diff(bands)) + 560
    print(f"drift: band {int(bands[0])} to {int(bands[-1])}, moves on cycles {moves.tolist()}, fine "
          f"{int(trace['fine'][560])} to {int(trace['fine'][-1])}, {int(trace['loss'].sum())} losses of lock, "
          f"band step {figures['band_step']}")
    assert moves.size >= 2 and np.all(np.diff(trace["band"][moves[0]:moves[-1] + 2]) <= 0)
    # both 256-cycle loss-of-lock windows start again from the new codes
    assert all(trace["loss_window"][move + 1] == 0 for move in moves)
    assert trace["lock"][560:].all() and not trace["loss"].any()
    assert not figures["status"] & CAL_FAIL_BIT
    # each move trades one band code for the band step at the fine codes it lands on
    for move in moves:
        band, before, landed = int(trace["band"][move]), float(trace["integ"][move]), int(trace["band"][move + 1])
        period = law.period_ps(band, before, law.prop_rest)
        after = law.fine_rest + law.fine_offset((period / law.period_ps(landed, law.fine_rest, law.prop_rest) - 1.0)
                                                / law.fine_lsb)
        print(f"re-bank on cycle {move}: integrator {before:.1f} to {trace['integ'][move + 1]:.1f}, the law's "
              f"code {after:.1f} at band {landed}")
        assert abs(trace["integ"][move + 1] - after) <= 2.5


# A DCO whose fastest band is slower than 16 times the reference, and one whose
# slowest band at the top fine code is faster than 24 times: the search ends
# on a rail with the wrong sign.
@pytest.mark.parametrize("ratio, law", [(16, {"fastest_ps": 260.0}),
                                        (24, {"fastest_ps": 60.0, "first_step": 0.0015, "last_step": 0.001})],
                         ids=["too_slow", "too_fast"])
def test_search_out_of_range_sets_cal_fail(ratio, law):
    case = cold_case("tt", ratio, 500, seed=80, law=law)
    trace, figures = run_sequence(f"range_{ratio}", case)
    fail = first_cycle(trace["cal_fail"])
    print(f"N = {ratio}: cal_fail on cycle {fail}, ring running at the end {int(trace['running'][-1])}, "
          f"status {figures['status']:#06x}")
    assert fail is not None and fail < 400
    assert figures["status"] & CAL_FAIL_BIT
    assert not trace["lock"].any() and not trace["running"][fail + 2:].any()


def rtl_parameter(name: str) -> float:
    text = (Path(__file__).resolve().parents[1] / "rtl" / "nc_ctrl.sv").read_text()
    found = re.findall(rf"parameter (?:int|real) {name}\s*=\s*([0-9.]+)", text)
    if len(found) != 1:
        raise ValueError(f"parameter {name} found {len(found)} times in nc_ctrl.sv")
    return float(found[0])


# The search reads its trials against the MMD's first edge and the restart
# delay, so the logic and the model of the tests must hold the same values.
def test_logic_and_model_share_the_restart_figures():
    assert rtl_parameter("FIRST_EDGE") == MMD_FIRST_EDGE
    assert rtl_parameter("RESTART_DELAY") == restart_delay_code()
    with pytest.raises(ValueError):
        rtl_parameter("NO_SUCH_PARAMETER")


# The trials time the MMD's first edge to the DCO period, so a model whose
# first fb edge comes one DCO edge later than the logic assumes reads every
# fine trial 1/(4 N) of f slow (87 LSB at N = 24 here). The intermediate
# gears now move back up and pull that in, so such a start still locks, but
# well after a start whose figures match. A whole reference cycle of
# difference, as a search that subtracts one cycle makes, does not lock.
def test_cold_start_is_late_against_a_first_edge_one_dco_edge_off():
    cycles = {}
    for first_edge in (MMD_FIRST_EDGE, MMD_FIRST_EDGE + 1):
        trace, figures = run_sequence(f"first_edge_{first_edge}", cold_case("tt", 24, 620, seed=90,
                                                                            first_edge=float(first_edge)))
        cycles[first_edge] = first_cycle(trace["lock"])
        print(f"model first edge {first_edge}: lock on cycle {cycles[first_edge]}, status {figures['status']:#06x}")
    matched, late = cycles[MMD_FIRST_EDGE], cycles[MMD_FIRST_EDGE + 1]
    assert matched is not None and matched <= COLD_LIMIT
    assert late is None or late >= matched + 32


def test_cold_start_fails_against_a_first_edge_one_cycle_off():
    first_edge = 24 + MMD_FIRST_EDGE
    trace, figures = run_sequence(f"first_edge_{first_edge}", cold_case("tt", 24, 620, seed=90,
                                                                        first_edge=float(first_edge)))
    lock = first_cycle(trace["lock"])
    print(f"model first edge {first_edge}: lock on cycle {lock}, status {figures['status']:#06x}")
    assert lock is None or lock > COLD_LIMIT


# A frequency shift in lock fires loss of lock, and acquisition restarts the
# ring and the MMD with the alignment moduli and relocks at the new code.
@pytest.mark.parametrize("shift", [0.02, -0.02], ids=["fast", "slow"])
def test_reacquisition_after_a_shift(shift):
    law = law_of("tt")
    trace, figures = run_sequence(f"reacquire_{shift}", cold_case("tt", 20, 2400, seed=95, shift_at=600,
                                                                  shift=shift))
    loss = first_cycle(trace["loss"][600:])
    relock = first_cycle(np.diff(trace["lock"][600:]) > 0)
    band = int(trace["band"][-1])
    target = exact_fine(law, band, 20, shift)
    print(f"shift {shift:+.0%}: loss {loss} cycles after it, lock again {relock}, integrator "
          f"{np.mean(trace['integ'][-64:]):.1f} against {target:.1f}, status {figures['status']:#06x}")
    assert loss is not None and relock is not None and relock > loss
    assert trace["lock"][600 + relock + 1:].all()
    assert abs(np.mean(trace["integ"][-64:]) - target) <= 2.0
    assert not figures["status"] & CAL_FAIL_BIT


# A write during the search leaves the search at the ratio it started with;
# the step to the new ratio follows lock, as a write in acquisition does.
def test_write_during_the_search_waits_for_lock():
    trace, figures = run_sequence("search_write", cold_case("tt", 20, 900, seed=96, writes=[(100, RATIO, 21)]))
    lock = first_cycle(trace["lock"])
    moved = first_cycle(trace["ratio"][lock:] == 21)
    print(f"write on cycle 100: lock on cycle {lock}, ratio 21 at the MMD {moved} cycles after lock, "
          f"band {int(trace['band'][lock])} to {int(trace['band'][-1])}")
    assert lock is not None and lock <= COLD_LIMIT and moved is not None
    assert trace["lock"][lock:].all() and not trace["loss"].any()
    # the loop ran at 20 from its alignment up to lock
    loaded = first_cycle(trace["gear_index"] == 2)
    assert (trace["ratio"][loaded + 3:lock + 1] == 20).all()
    assert np.nanmax(np.abs(trace["phase"][-100:])) <= 10.0


# Other restart figures, held by the logic (as nc_ctrl parameters) and the
# model alike: a first fb edge on a whole DCO period with 40 ps of delay, and
# one a period sooner with 90 ps. With a first edge of 14.5 the fine trials at
# N = 16 read 1.35% fast, and before the gain trials' plans were chosen against
# that threshold, they read the same plan and the gain fell back to FINE_GAIN.
@pytest.mark.parametrize("ratio, first_edge, delay_ps", [(20, 16.0, 40.0), (16, 14.5, 90.0), (24, 14.5, 90.0)])
def test_cold_start_with_other_restart_figures(ratio, first_edge, delay_ps):
    law = law_of("tt", bent=True)
    parameters = {"FIRST_EDGE": first_edge, "RESTART_DELAY": round(delay_ps / REF_PS * 4096)}
    trace, figures = run_sequence(f"restart_{ratio}_{first_edge}",
                                  cold_case("tt", ratio, 620, seed=97, first_edge=first_edge,
                                            restart_delay_ps=delay_ps, bent=True),
                                  parameters=parameters)
    lock = first_cycle(trace["lock"])
    loaded = first_cycle(trace["gear_index"] == 2)
    band = int(trace["band"][-1])
    print(f"N = {ratio}, first edge {first_edge}, delay {delay_ps} ps: lock on cycle {lock}, phase "
          f"{trace['phase'][loaded + 4]:+.1f} ps at the loop's start, integrator "
          f"{np.mean(trace['integ'][-64:]):.2f} against {exact_fine(law, band, ratio):.2f}")
    assert lock is not None and lock <= COLD_LIMIT
    assert abs(trace["phase"][loaded + 4]) <= 10.0
    assert abs(np.mean(trace["integ"][-64:]) - exact_fine(law, band, ratio)) <= 1.0
