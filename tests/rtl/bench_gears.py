"""Gear ladder of nc_ctrl closed around the phase recurrence."""

import cocotb
import numpy as np

from loop_harness import ACQUISITION, save_figures, settings, started_loop
from trace_figures import first_cycle, gear_sequence


@cocotb.test()
async def gear_ladder(dut):
    case = settings()
    loop = await started_loop(dut, case, case["preset_fine"], ACQUISITION, case["phase_ps"])
    await loop.run(case["cycles"])
    trace = loop.arrays()

    # cycle k of the trace sees the codes of release edge + k + 1
    lock = first_cycle(trace["lock"])
    tail = trace["integ"][-case["tail"]:]
    # integrator error either side of each step down
    steps = []
    for cycle, _ in gear_sequence(trace["gear"])[1:]:
        before = trace["integ"][cycle - 1] - case["fine_match"]
        after = trace["integ"][cycle] - case["fine_match"]
        steps.append((float(before), float(after)))

    save_figures({
        "gears": gear_sequence(trace["gear"]),
        "step_errors": steps,
        "release_to_lock": None if lock is None else lock + 1,
        "lock_after_tracking": None if lock is None else lock - first_cycle(trace["gear"] == 2),
        "loss_events": int(trace["loss"].sum()),
        "integ_mean": float(np.mean(tail)),
        "integ_span": float(np.ptp(tail)),
        "phase_pp_ps": float(np.ptp(trace["phase"][-case["tail"]:])),
        "lock_at_end": int(trace["lock"][-1]),
    })
