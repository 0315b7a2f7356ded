"""Lock delay and loss-of-lock false alarms of nc_ctrl in noisy tracking."""

import cocotb
import numpy as np

from loop_harness import ACQUISITION, save_figures, settings, started_loop
from trace_figures import block_sums, first_cycle, gear_sequence, longest_run, window_margins


@cocotb.test()
async def noisy_tracking(dut):
    case = settings()
    loop = await started_loop(dut, case, case["preset_fine"], ACQUISITION, case["phase_ps"])
    await loop.run(case["settle_cycles"] + case["track_cycles"])
    trace = loop.arrays()

    lock = first_cycle(trace["lock"])
    tracking = first_cycle(trace["gear"] == 2)
    figures = {
        "gears": gear_sequence(trace["gear"][:case["settle_cycles"]]),
        "release_to_lock": None if lock is None else lock + 1,
        "settling_to_lock": None if lock is None or tracking is None else lock - tracking,
    }
    if lock is not None and lock < case["settle_cycles"]:
        tracked = slice(case["settle_cycles"], None)
        worst_sum, worst_slew = window_margins(trace["early"][tracked], trace["integ"][tracked])
        figures.update({
            "tracking_cycles": int(trace["lock"][tracked].size),
            "false_alarms": int(trace["loss"][tracked].sum()),
            "slips": int(trace["slip"][tracked].sum()),
            "unlocked_cycles": int(np.count_nonzero(trace["lock"][tracked] == 0)),
            "worst_decision_sum": worst_sum,
            "worst_slew_lsb": worst_slew,
            "worst_lock_sum": block_sums(trace["early"][tracked], 64),
            "longest_run": longest_run(trace["early"][tracked]),
            "phase_rms_ps": float(np.std(trace["phase"][tracked])),
        })
    save_figures(figures)
