"""Loss of lock of nc_ctrl on a fast frequency shift, with a quiet control."""

import cocotb
import numpy as np

from loop_harness import LOSS_BIT, STATUS, TRACKING, read, save_figures, settings, started_loop, write
from trace_figures import first_cycle, window_margins


@cocotb.test()
async def frequency_shift(dut):
    case = settings()
    loop = await started_loop(dut, case, round(case["fine_match"]), TRACKING)
    shift_at = case["shift_at"]
    await loop.run(shift_at + case["after_cycles"], shift_at=shift_at, shift=case["shift"])
    trace = loop.arrays()

    before, after = slice(None, shift_at), slice(shift_at, None)
    loss = first_cycle(trace["loss"][after])
    first_slip = first_cycle(trace["slip"][after])
    # what the other two tests saw before the loss fired
    seen = slice(shift_at, shift_at + (loss if loss is not None else case["after_cycles"]))
    worst_sum, worst_slew = window_margins(trace["early"][seen], trace["integ"][seen])
    lock = first_cycle(trace["lock"])
    gear_after_loss = None
    if loss is not None and shift_at + loss + 2 < len(trace["gear"]):
        gear_after_loss = int(trace["gear"][shift_at + loss + 2])

    # sticky flag, cleared by writing one
    sticky = int(dut.loss_of_lock.value)
    await write(dut, STATUS, LOSS_BIT)
    cleared = int(dut.loss_of_lock.value) == 0 and not await read(dut, STATUS) & LOSS_BIT

    save_figures({
        "release_to_lock": None if lock is None else lock + 1,
        "gear_after_loss": gear_after_loss,
        "sticky_cleared": cleared,
        "locked_before": int(trace["lock"][shift_at - 1]),
        "loss_before": int(trace["loss"][before].sum()),
        "loss_delay": loss,
        "first_slip": first_slip,
        "loss_events": int(trace["loss"][after].sum()),
        "sticky_at_end": sticky,
        "early_fraction": float(np.mean(trace["early"][seen])) if loss else None,
        "decision_sum_seen": worst_sum,
        "slew_seen_lsb": worst_slew,
    })


@cocotb.test()
async def slip_blocks_lock(dut):
    case = settings()
    loop = await started_loop(dut, case, round(case["fine_match"]), TRACKING)
    await loop.run(case["after_cycles"], shift_at=0, shift=case["shift"])
    trace = loop.arrays()
    worst_sum, _ = window_margins(trace["early"], trace["integ"])
    save_figures({
        "lock_cycles": int(trace["lock"].sum()),
        "slips": int(trace["slip"].sum()),
        "decision_sum_seen": worst_sum,
        "integ_span": float(np.ptp(trace["integ"])),
        "gears": sorted({int(gear) for gear in trace["gear"]}),
    })
