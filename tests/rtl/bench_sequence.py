"""Cold start, ratio steps and re-banks of nc_ctrl around the DCO and MMD model, from reset."""

import cocotb
from cocotb.triggers import FallingEdge

from loop_harness import DividerHarness, read, save_figures, settings, start
from nookclock.recurrence import MMD_FIRST_EDGE, RESTART_DELAY_PS, DcoLaw, DividerLoop

STATUS, BAND_STEP, FINE_GAIN = 0x8, 0xB, 0xC


@cocotb.test()
async def sequence(dut):
    case = settings()
    await start(dut)
    await FallingEdge(dut.ref_clk)
    law = DcoLaw(**case.get("law", {}))
    loop = DividerLoop(law, first_edge=case.get("first_edge", MMD_FIRST_EDGE),
                       restart_delay_ps=case.get("restart_delay_ps", RESTART_DELAY_PS),
                       detector_sigma_ps=case.get("sigma_ps", 1.0), seed=case.get("seed", 1))
    harness = DividerHarness(dut, loop)
    await harness.run(case["cycles"], shift_at=case.get("shift_at"), shift=case.get("shift", 0.0),
                      ramp=case.get("ramp", 0.0), writes=case["writes"])
    figures = {"status": await read(dut, STATUS), "band_step": await read(dut, BAND_STEP),
               "fine_gain": await read(dut, FINE_GAIN)}
    figures["trace"] = {key: [None if value != value else value for value in values]
                        for key, values in harness.trace.items()}
    save_figures(figures)
