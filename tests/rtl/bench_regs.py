"""Reset, registers and start-up sequence of nc_ctrl."""

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

from loop_harness import (BAND, CTRL, FINE, GEAR_ACQ, GEAR_MID, GEAR_TRACK, PRESET_BAND, PRESET_FINE,
                     PRESET_GEAR, RATIO, STATUS, TRACKING, DividerHarness, fine_code, prop_units, read, start,
                     unknown_outputs, write)
from nookclock.recurrence import DcoLaw, DividerLoop

LOCK, LOSS, SETTLING, CAL_FAIL, BAD_WRITE = (1 << bit for bit in range(5))
BAND_STEP, FINE_GAIN = 0xB, 0xC
RESERVED = range(0xD, 0x10)
DEFAULTS = {CTRL: 0, RATIO: 16, GEAR_ACQ: 0x0220, GEAR_MID: 0x0200, GEAR_TRACK: 0x0403,
            PRESET_BAND: 128, PRESET_FINE: 256, PRESET_GEAR: 0, STATUS: 0, BAND: 0, FINE: 256,
            BAND_STEP: 64, FINE_GAIN: 8333}


async def next_edge(dut) -> None:
    await RisingEdge(dut.ref_clk)
    await ReadOnly()


async def read_all(dut) -> dict:
    return {address: await read(dut, address) for address in range(16)}


@cocotb.test()
async def reset_leaves_every_output_known(dut):
    await start(dut, reset_cycles=1)
    dut.rst_n.value = 0
    await ReadOnly()
    assert unknown_outputs(dut) == [], "unknown outputs while in reset"
    await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 1
    for _ in range(20):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        assert unknown_outputs(dut) == [], f"unknown outputs {unknown_outputs(dut)} after reset"
    for address in range(16):
        await read(dut, address)
        assert dut.reg_rdata.value.is_resolvable, f"reg_rdata unknown at address {address:#x}"

    assert dut.ring_run.value == 0 and dut.realign.value == 1 and dut.iref_en.value == 0
    assert dut.lock.value == 0 and dut.loss_of_lock.value == 0
    assert prop_units(dut) == 8 and fine_code(dut) == 256
    assert dut.ratio.value == 0
    values = await read_all(dut)
    for address, expected in DEFAULTS.items():
        assert values[address] == expected, f"register {address:#x} reads {values[address]:#x}"


@cocotb.test()
async def bad_writes_are_ignored_and_flagged(dut):
    await start(dut)
    await write(dut, RATIO, 20)
    # with the loop off the MMD follows the register one edge later
    await next_edge(dut)
    assert dut.ratio.value == 4
    assert await read(dut, STATUS) & BAD_WRITE == 0

    for value in (15, 25):
        before = await read_all(dut)
        await write(dut, RATIO, value)
        assert await read(dut, RATIO) == 20 and dut.ratio.value == 4
        assert await read(dut, STATUS) & BAD_WRITE, f"ratio {value} not flagged"
        await write(dut, STATUS, 0)
        assert await read(dut, STATUS) & BAD_WRITE, "a zero cleared the sticky bit"
        await write(dut, STATUS, BAD_WRITE)
        assert await read(dut, STATUS) & BAD_WRITE == 0, "writing one did not clear bad_write"
        after = await read_all(dut)
        assert after == before

    for address in RESERVED:
        before = await read_all(dut)
        await write(dut, address, 0xFFFF)
        status = await read(dut, STATUS)
        assert status & BAD_WRITE, f"reserved address {address:#x} not flagged"
        assert await read(dut, address) == 0
        await write(dut, STATUS, BAD_WRITE)
        assert await read_all(dut) == before


# values the loop cannot use: acquisition kicks outside 16..64 LSB, tracking
# kicks outside 1..7 units, shifts beyond 10, a tracking gain above a quarter
# of its kick, bits beyond a field, a gear beyond tracking, read-only registers
REFUSED = [(GEAR_ACQ, 0x0208), (GEAR_ACQ, 0x0241), (GEAR_ACQ, 0x0B20), (GEAR_ACQ, 0x1220),
           (GEAR_MID, 0x0B00), (GEAR_MID, 0x0204), (GEAR_TRACK, 0x0500), (GEAR_TRACK, 0x0201),
           (GEAR_TRACK, 0x0B03), (GEAR_TRACK, 0x050B), (PRESET_GEAR, 3), (PRESET_FINE, 512),
           (PRESET_BAND, 256), (CTRL, 4), (BAND, 1), (FINE, 1), (BAND_STEP, 40), (FINE_GAIN, 9000)]
ACCEPTED = [(GEAR_ACQ, 0x0010), (GEAR_ACQ, 0x0A40), (GEAR_ACQ, 0x0020), (GEAR_MID, 0x0000),
            (GEAR_TRACK, 0x0304), (GEAR_TRACK, 0x0501), (GEAR_TRACK, 0x0A07), (PRESET_GEAR, 2)]


@cocotb.test()
async def unusable_gear_values_are_refused(dut):
    await start(dut)
    for address, value in REFUSED:
        before = await read_all(dut)
        await write(dut, address, value)
        status = await read(dut, STATUS)
        assert status & BAD_WRITE, f"{value:#06x} at {address:#x} not flagged"
        await write(dut, STATUS, BAD_WRITE)
        assert await read_all(dut) == before, f"{value:#06x} at {address:#x} changed a register"
    for address, value in ACCEPTED:
        await write(dut, address, value)
        assert await read(dut, STATUS) & BAD_WRITE == 0, f"{value:#06x} at {address:#x} refused"
        assert await read(dut, address) == value


@cocotb.test()
async def preset_start_releases_ring_and_mmd_together(dut):
    await start(dut)
    await write(dut, PRESET_BAND, 0x5A)
    await write(dut, PRESET_FINE, 300)
    await write(dut, PRESET_GEAR, TRACKING)
    await write(dut, CTRL, 0b11)

    iref_edge = release_edge = None
    for edge in range(40):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        if iref_edge is None and dut.iref_en.value == 1:
            iref_edge = edge
        # ring_run and realign must move on the same edge
        assert dut.ring_run.value != dut.realign.value
        if dut.ring_run.value == 1:
            release_edge = edge
            break
    assert iref_edge is not None and release_edge is not None
    # codes load 16 edges after iref_en, the release follows on the next edge
    assert release_edge - iref_edge == 17
    assert dut.band.value == 0x5A and fine_code(dut) == 300
    assert (await read(dut, STATUS)) >> 6 & 3 == TRACKING

    await write(dut, CTRL, 0)
    await RisingEdge(dut.ref_clk)
    await ReadOnly()
    assert dut.ring_run.value == 0 and dut.realign.value == 1 and dut.iref_en.value == 0
    assert dut.lock.value == 0


# With no fb edge at all every trial reads slow, and the search must end on
# band 0 read slow: cal_fail, no lock, and the ring left stopped.
@cocotb.test()
async def band_search_without_fb_sets_cal_fail(dut):
    await start(dut)
    await write(dut, RATIO, 20)
    await write(dut, CTRL, 0b01)
    trials = []
    for _ in range(400):
        await next_edge(dut)
        assert dut.lock.value == 0
        if dut.ring_run.value == 1 and dut.realign.value == 0 and (not trials or trials[-1][1] != "run"):
            trials.append((dut.band.value.to_unsigned(), "run", dut.ratio.value.to_unsigned()))
        elif dut.ring_run.value == 0 and trials and trials[-1][1] == "run":
            trials.append((dut.band.value.to_unsigned(), "stop", None))
    runs = [trial for trial in trials if trial[1] == "run"]
    dut._log.info("trials at bands %s", [band for band, _, _ in runs])
    # bits 7 to 0 each read slow, then the checks at band 1 and band 0
    assert [band for band, _, _ in runs] == [128, 64, 32, 16, 8, 4, 2, 1, 1, 0]
    # the band trials run the MMD at a trial modulus, not at 20
    assert all(ratio != 4 for _, _, ratio in runs)
    status = await read(dut, STATUS)
    assert status & CAL_FAIL and not status & LOCK, f"status {status:#x}"
    assert dut.ring_run.value == 0 and dut.realign.value == 1


LAW = DcoLaw()


async def locked_after_search(dut, ratio: int, seed: int) -> DividerHarness:
    """Cold start into lock. The harness must run every cycle from here on,
    so registers are read only at the end."""
    await start(dut)
    harness = DividerHarness(dut, DividerLoop(LAW, detector_sigma_ps=1.0, seed=seed))
    await harness.run(560, writes=[(0, RATIO, ratio), (1, CTRL, 1)])
    assert dut.lock.value == 1
    return harness


@cocotb.test()
async def ratio_step_keeps_lock_and_sets_settling(dut):
    harness = await locked_after_search(dut, 23, seed=5)
    at = len(harness.trace["lock"])
    await harness.run(400, writes=[(harness.loop.cycle, RATIO, 24)])
    trace = harness.arrays()
    after = slice(at, None)

    assert trace["settling"][after].any(), "settling never set"
    assert trace["lock"][after].all(), "lock dropped during the ratio step"
    assert trace["loss"][after].sum() == 0
    # the MMD takes the new ratio a few edges after the write, once the step is predicted
    assert 0 < int(np.argmax(trace["ratio"][after] == 24)) <= 16
    assert list(trace["gear"][after]).count(1) > 0, "the step did not re-enter the intermediate gear"
    assert trace["gear"][-1] == 2
    assert dut.u_lockdet.settling.value == 0 and dut.u_lockdet.armed.value == 1
    # the search learned both figures (the law has about 46 LSB and 8333 LSB per unit)
    assert abs(await read(dut, BAND_STEP) - 46) <= 3 and abs(await read(dut, FINE_GAIN) - 8333) <= 300


@cocotb.test()
async def ratio_step_disarms_loss_of_lock_for_200_cycles(dut):
    harness = await locked_after_search(dut, 23, seed=6)
    # a supply step with the write leaves the DCO 5% fast of the prediction
    step_cycle = harness.loop.cycle + 1
    await harness.run(600, shift_at=step_cycle, shift=0.05, writes=[(step_cycle - 1, RATIO, 24)])
    trace = harness.arrays()
    losses = [k - step_cycle for k in range(step_cycle, len(trace["loss"])) if trace["loss"][k]]

    dut._log.info("loss of lock %s cycles after the step", losses[:1])
    assert trace["slip"][step_cycle:].any(), "the shift made no slip"
    assert losses, "loss of lock never fired once re-armed"
    assert 200 <= losses[0] <= 200 + 2 * 64, f"loss of lock {losses[0]} cycles after the step"
    assert trace["lock"][step_cycle:step_cycle + losses[0]].all()
