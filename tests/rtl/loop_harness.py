"""Register access, reset and the recurrence loop around nc_ctrl."""

import json
import os

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from nookclock.recurrence import LoopParameters, PhaseRecurrence

REF_PERIOD_PS = 4000
FB_HIGH_PS = 1800

CTRL = 0x0
RATIO = 0x1
GEAR_ACQ = 0x2
GEAR_MID = 0x3
GEAR_TRACK = 0x4
PRESET_BAND = 0x5
PRESET_FINE = 0x6
PRESET_GEAR = 0x7
STATUS = 0x8
BAND = 0x9
FINE = 0xA

ACQUISITION, INTERMEDIATE, TRACKING = 0, 1, 2
LOSS_BIT = 1 << 1

OUTPUTS = ("reg_rdata", "band", "fine_t", "fine_b", "prop", "ratio", "realign",
           "ring_run", "iref_en", "lock", "loss_of_lock")


def settings() -> dict:
    return json.loads(os.environ.get("RTL_SETTINGS", "{}"))


def save_figures(figures: dict) -> None:
    with open(os.environ["RTL_FIGURES"], "w") as out:
        json.dump(figures, out, indent=1)


def thermometer_units(value: int, width: int = 15) -> int:
    """Number of units on in a thermometer code, bit 0 first."""
    if value < 0 or value >> width or value & (value + 1):
        raise ValueError(f"{value:#x} is not a {width}-bit thermometer code")
    return bin(value).count("1")


def fine_code(dut) -> int:
    return 32 * thermometer_units(dut.fine_t.value.to_unsigned()) + dut.fine_b.value.to_unsigned()


def prop_units(dut) -> int:
    return thermometer_units(dut.prop.value.to_unsigned())


def unknown_outputs(dut) -> list[str]:
    return [name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable]


async def start(dut, reset_cycles: int = 3) -> None:
    """Start the reference clock and reset with every input known."""
    dut.rst_n.value = 0
    dut.reg_wr.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.early.value = 0
    dut.fb.value = 0
    Clock(dut.ref_clk, REF_PERIOD_PS, unit="ps").start(start_high=False)
    for _ in range(reset_cycles):
        await RisingEdge(dut.ref_clk)
    await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 1


async def write(dut, address: int, data: int) -> None:
    """One register write, set up on the falling edge."""
    await FallingEdge(dut.ref_clk)
    dut.reg_wr.value = 1
    dut.reg_addr.value = address
    dut.reg_wdata.value = data
    await FallingEdge(dut.ref_clk)
    dut.reg_wr.value = 0


async def read(dut, address: int) -> int:
    await FallingEdge(dut.ref_clk)
    dut.reg_addr.value = address
    await ReadOnly()
    return dut.reg_rdata.value.to_unsigned()


async def preset_start(dut, band: int, fine: int, gear: int, ratio: int = 24,
                       track_kick: int | None = None) -> None:
    """Start from the PRESET registers and return just after the release edge."""
    await write(dut, RATIO, ratio)
    await write(dut, PRESET_BAND, band)
    await write(dut, PRESET_FINE, fine)
    await write(dut, PRESET_GEAR, gear)
    if track_kick is not None:
        await write(dut, GEAR_TRACK, (5 << 8) | track_kick)
    await write(dut, CTRL, 0b11)
    for _ in range(40):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        if dut.ring_run.value == 1:
            return
    raise RuntimeError("ring_run never rose after enable")


class LoopHarness:
    """Closes the loop between nc_ctrl and the phase recurrence.

    Start it right after the release edge r. Edge r + 1 is recurrence cycle 0:
    on the falling edge of each cycle the detector decides on the present
    phase, drives early, and the recurrence advances with the codes that the
    logic set on the rising edge. fb edges follow the recurrence in time.
    """

    def __init__(self, dut, params: LoopParameters, phase_ps: float):
        self.dut = dut
        self.rec = PhaseRecurrence(params, phase_ps)
        self.t0 = get_sim_time("ps") + REF_PERIOD_PS
        self.phase_history = [self.rec.phase_ps]
        self.trace = {key: [] for key in ("phase", "early", "fine", "prop", "integ",
                                          "gear", "lock", "loss", "slip", "settling")}
        self.fb_task = cocotb.start_soon(self._fb_source())

    def _fb_edge(self, m: int) -> float:
        if m < len(self.phase_history):
            return self.t0 + m * REF_PERIOD_PS + self.phase_history[m]
        return self.t0 + self.rec.fb_edge_ps(m)

    async def _fb_source(self):
        dut = self.dut
        m = 0
        while True:
            wait = round(self._fb_edge(m) - get_sim_time("ps"))
            await Timer(max(wait, 1), unit="ps")
            dut.fb.value = 1
            await Timer(FB_HIGH_PS, unit="ps")
            dut.fb.value = 0
            m += 1

    async def run(self, cycles: int, shift_at: int | None = None, shift: float = 0.0) -> None:
        dut = self.dut
        rec = self.rec
        filt = dut.u_filter
        lockdet = dut.u_lockdet
        trace = self.trace
        if rec.cycle == 0:
            await RisingEdge(dut.ref_clk)
        for _ in range(cycles):
            await FallingEdge(dut.ref_clk)
            if shift_at is not None and rec.cycle == shift_at:
                rec.shift_frequency(shift)
            fine = fine_code(dut)
            prop = prop_units(dut)
            early = rec.decide()
            dut.early.value = early
            trace["phase"].append(rec.phase_ps)
            trace["early"].append(early)
            trace["fine"].append(fine)
            trace["prop"].append(prop)
            trace["integ"].append(filt.integ.value.to_unsigned() / 4096.0)
            trace["gear"].append(filt.gear.value.to_unsigned())
            trace["lock"].append(int(dut.lock.value))
            trace["loss"].append(int(lockdet.loss_event.value))
            trace["slip"].append(int(lockdet.slip.value))
            trace["settling"].append(int(lockdet.settling.value))
            rec.advance(fine, prop)
            self.phase_history.append(rec.phase_ps)

    def arrays(self) -> dict:
        return {key: np.asarray(value) for key, value in self.trace.items()}


async def started_loop(dut, case: dict, fine: int, gear: int, phase_ps: float = 0.0) -> "LoopHarness":
    """Reset, preset start at band 128, and a recurrence with the case's frequency, noise and seed."""
    await start(dut)
    await preset_start(dut, band=128, fine=fine, gear=gear)
    params = LoopParameters(fine_match=case["fine_match"], detector_sigma_ps=case["sigma_ps"], seed=case["seed"])
    return LoopHarness(dut, params, phase_ps)
