"""Signed proportional kicks of nc_ctrl in the tracking gear."""

import cocotb
import numpy as np

from loop_harness import TRACKING, LoopHarness, preset_start, save_figures, settings, start
from nookclock.recurrence import LoopParameters


@cocotb.test()
async def prop_kicks(dut):
    case = settings()
    await start(dut)
    await preset_start(dut, band=128, fine=270, gear=TRACKING, track_kick=case["kick"])
    params = LoopParameters(fine_match=270.4, detector_sigma_ps=case["sigma_ps"], seed=case["seed"])
    loop = LoopHarness(dut, params, case["phase_ps"])
    await loop.run(case["cycles"])
    trace = loop.arrays()

    # the decision of cycle k sets the prop code held over cycle k + 1
    decided = 2 * trace["early"][:-1].astype(int) - 1
    expected = 8 + case["kick"] * decided
    held = trace["prop"][1:]
    save_figures({
        "units_seen": sorted({int(units) for units in trace["prop"][1:]}),
        "mismatches": int(np.count_nonzero(held != expected)),
        "early_count": int(np.count_nonzero(decided > 0)),
        "late_count": int(np.count_nonzero(decided < 0)),
        "gear_changes": int(np.count_nonzero(np.diff(trace["gear"]))),
    })
