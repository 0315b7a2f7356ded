"""One closed-loop scenario of nc_ctrl on the recurrence, its whole trace saved for the test to judge."""

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge

from loop_harness import (LoopHarness, fine_code, preset_start, read, save_figures, settings, start,
                          thermometer_units, write)
from nookclock.recurrence import LoopParameters

STATUS = 0x8


def thermometer(units: int) -> int:
    return (1 << units) - 1


async def writes_at(loop: LoopHarness, schedule: list) -> None:
    """Register writes, each set up on the falling edge of its recurrence cycle."""
    for cycle, address, data in sorted(schedule):
        while loop.rec.cycle < cycle:
            await FallingEdge(loop.dut.ref_clk)
        await write(loop.dut, address, data)


async def rebank_at(loop: LoopHarness, cycle: int, band_step: int) -> None:
    """A re-bank by hand: one band code slower and the fine code band_step
    lower, both on one rising edge, as the sequencer's own re-bank would do."""
    dut = loop.dut
    while loop.rec.cycle < cycle:
        await FallingEdge(dut.ref_clk)
    await RisingEdge(dut.ref_clk)
    band = dut.band.value.to_unsigned() + 1
    integ = dut.u_filter.integ.value.to_unsigned() - (band_step << 12)
    fine = fine_code(dut) - band_step
    dut.u_seq.band.value = band
    dut.u_filter.integ.value = integ
    dut.u_filter.fine_t.value = thermometer(fine >> 5)
    dut.u_filter.fine_b.value = fine & 31
    loop.rebank_cycle = loop.rec.cycle


@cocotb.test()
async def scenario(dut):
    case = settings()
    await start(dut)
    for address, data in case.get("registers", []):
        await write(dut, address, data)
    await preset_start(dut, band=case.get("band", 128), fine=case["preset_fine"], gear=case["preset_gear"])
    params = LoopParameters(fine_match=case["fine_match"], detector_sigma_ps=case["sigma_ps"], seed=case["seed"],
                            fine_step_ps=case.get("fine_step_ps", 0.48),
                            prop_step_ps=case.get("prop_step_ps", 0.06),
                            band_ref=case.get("band", 128),
                            band_step_lsb=case.get("band_step_lsb", 0.0))
    loop = LoopHarness(dut, params, case["phase_ps"])
    loop.rebank_cycle = None
    tasks = []
    if case.get("writes"):
        tasks.append(cocotb.start_soon(writes_at(loop, case["writes"])))
    if case.get("rebank_at") is not None:
        tasks.append(cocotb.start_soon(rebank_at(loop, case["rebank_at"], case["band_step_lsb"])))

    await loop.run(case["cycles"], shift_at=case.get("shift_at"), shift=case.get("shift", 0.0),
                   ramp=case.get("ramp", 0.0))
    for task in tasks:
        task.cancel()
    status = await read(dut, STATUS)

    trace = {key: [None if value != value else value for value in values]
             for key, values in loop.trace.items()}
    save_figures({"trace": trace, "status": status, "restarts": loop.restarts,
                  "rebank_cycle": loop.rebank_cycle,
                  "prop_units_end": thermometer_units(dut.prop.value.to_unsigned())})
