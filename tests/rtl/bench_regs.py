"""Reset, registers and start-up sequence of nc_ctrl."""

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

from loop_harness import (BAND, CTRL, FINE, GEAR_ACQ, GEAR_MID, GEAR_TRACK, PRESET_BAND, PRESET_FINE,
                     PRESET_GEAR, RATIO, STATUS, TRACKING, LoopHarness, fine_code, preset_start,
                     prop_units, read, start, unknown_outputs, write)
from nookclock.recurrence import LoopParameters

LOCK, LOSS, SETTLING, CAL_FAIL, BAD_WRITE, NOT_BUILT = (1 << bit for bit in range(6))
RESERVED = range(0xB, 0x10)
DEFAULTS = {CTRL: 0, RATIO: 16, GEAR_ACQ: 0x0220, GEAR_MID: 0x0200, GEAR_TRACK: 0x0503,
            PRESET_BAND: 128, PRESET_FINE: 256, PRESET_GEAR: 0, STATUS: 0, BAND: 0, FINE: 256}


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
           (PRESET_BAND, 256), (CTRL, 4), (BAND, 1), (FINE, 1)]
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
    assert await read(dut, STATUS) & NOT_BUILT == 0

    await write(dut, CTRL, 0)
    await RisingEdge(dut.ref_clk)
    await ReadOnly()
    assert dut.ring_run.value == 0 and dut.realign.value == 1 and dut.iref_en.value == 0
    assert dut.lock.value == 0


@cocotb.test()
async def band_search_stub_flags_not_built(dut):
    await start(dut)
    await write(dut, PRESET_BAND, 77)
    await write(dut, PRESET_GEAR, TRACKING)
    await write(dut, CTRL, 0b01)
    for _ in range(40):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        if dut.ring_run.value == 1:
            break
    assert dut.ring_run.value == 1
    status = await read(dut, STATUS)
    assert status & NOT_BUILT and status >> 6 & 3 == 0, f"status {status:#x}"
    assert dut.band.value == 77 and await read(dut, FINE) == 256
    await write(dut, STATUS, NOT_BUILT)
    assert await read(dut, STATUS) & NOT_BUILT == 0


@cocotb.test()
async def ratio_step_keeps_lock_and_sets_settling(dut):
    await start(dut)
    await preset_start(dut, band=128, fine=270, gear=TRACKING, ratio=23)
    loop = LoopHarness(dut, LoopParameters(fine_match=270.4, detector_sigma_ps=1.0, seed=5), 0.0)
    await loop.run(200)
    assert dut.lock.value == 1

    running = cocotb.start_soon(loop.run(600))
    await write(dut, RATIO, 24)
    assert dut.ratio.value == 8
    await running
    trace = loop.arrays()
    after = slice(200, None)
    settling_seen = await read(dut, STATUS)

    assert trace["settling"][after].any(), "settling never set"
    assert trace["lock"][after].all(), "lock dropped during the ratio step"
    assert trace["loss"][after].sum() == 0
    assert list(trace["gear"][after]).count(1) > 0, "the step did not re-enter the intermediate gear"
    assert trace["gear"][-1] == 2
    assert settling_seen & (SETTLING | NOT_BUILT) == NOT_BUILT
    assert dut.u_lockdet.settling.value == 0 and dut.u_lockdet.armed.value == 1


@cocotb.test()
async def ratio_step_disarms_loss_of_lock_for_200_cycles(dut):
    await start(dut)
    await preset_start(dut, band=128, fine=270, gear=TRACKING, ratio=23)
    loop = LoopHarness(dut, LoopParameters(fine_match=270.4, detector_sigma_ps=1.0, seed=6), 0.0)
    await loop.run(200)
    assert dut.lock.value == 1

    # a step that the missing band prediction leaves 5% off
    running = cocotb.start_soon(loop.run(600, shift_at=loop.rec.cycle + 1, shift=0.05))
    await write(dut, RATIO, 24)
    step_cycle = loop.rec.cycle
    await running
    trace = loop.arrays()
    losses = [k - step_cycle for k in range(step_cycle, len(trace["loss"])) if trace["loss"][k]]

    dut._log.info("loss of lock %s cycles after the step", losses[:1])
    assert trace["slip"][step_cycle:].any(), "the shift made no slip"
    assert losses, "loss of lock never fired once re-armed"
    assert 200 <= losses[0] <= 200 + 2 * 64, f"loss of lock {losses[0]} cycles after the step"
    assert trace["lock"][step_cycle:step_cycle + losses[0]].all()
