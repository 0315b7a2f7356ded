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

    While ring_run is low or realign high the ring and the MMD are stopped: no
    fb edge comes and the detector reads late. The first fb edge after a
    release comes one reference cycle later with restart_ps of phase, as at
    the preset start.
    """

    def __init__(self, dut, params: LoopParameters, phase_ps: float, restart_ps: float | None = None):
        self.dut = dut
        self.rec = PhaseRecurrence(params, phase_ps)
        self.restart_ps = phase_ps if restart_ps is None else restart_ps
        self.t0 = get_sim_time("ps") + REF_PERIOD_PS
        self.phase_history = [self.rec.phase_ps]
        self.stopped = False
        self.first_edge = 0
        self.restarts = 0
        self.trace = {key: [] for key in ("phase", "early", "fine", "prop", "band", "integ", "gear",
                                          "gear_index", "lock", "loss", "slip", "settling", "running",
                                          "cal_fail", "failures", "noise")}
        self.probes = self._probes()
        self.fb_task = cocotb.start_soon(self._fb_source())

    def _probes(self) -> dict:
        """Internal signals that the trace records. A signal that an older
        version of the logic lacks reads as zero, so a bench still runs on it
        and its checks fail on what it does."""
        dut = self.dut
        filt, lockdet, seq = dut.u_filter, dut.u_lockdet, dut.u_seq

        def find(*candidates):
            for scope, name in candidates:
                if hasattr(scope, name):
                    return getattr(scope, name)
            return None

        return {
            "gear": find((filt, "gear_class"), (filt, "gear")),
            "gear_index": find((filt, "gear"),),
            "slip_fast": find((lockdet, "slip_fast"), (lockdet, "slip")),
            "slip_slow": find((lockdet, "slip_slow"),),
            "cal_fail": find((lockdet, "cal_fail_event"), (seq, "cal_fail_event")),
            "failures": find((lockdet, "failures"),),
        }

    def _probe(self, name: str) -> int:
        signal = self.probes[name]
        if signal is None:
            return 0
        value = signal.value
        return value.to_unsigned() if hasattr(value, "to_unsigned") else int(value)

    def _fb_edge(self, m: int) -> float | None:
        if m < len(self.phase_history):
            phase = self.phase_history[m]
            return None if phase is None else self.t0 + m * REF_PERIOD_PS + phase
        return self.t0 + self.rec.fb_edge_ps(m)

    def _ring_running(self) -> bool:
        return self.dut.ring_run.value == 1 and self.dut.realign.value == 0

    async def _fb_source(self):
        dut = self.dut
        m = 0
        while True:
            if self.stopped:
                await RisingEdge(dut.ref_clk)
                continue
            m = max(m, self.first_edge)
            edge = self._fb_edge(m)
            if edge is None:
                m += 1
                continue
            # wait in short steps, since a stop or a restart can move the edge
            wait = edge - get_sim_time("ps")
            if wait >= 1:
                await Timer(round(min(wait, REF_PERIOD_PS / 4)), unit="ps")
                continue
            if self.stopped or m < self.first_edge or not self._ring_running():
                m += 1
                continue
            dut.fb.value = 1
            await Timer(FB_HIGH_PS, unit="ps")
            dut.fb.value = 0
            m += 1

    async def run(self, cycles: int, shift_at: int | None = None, shift: float = 0.0,
                  ramp: float = 0.0) -> None:
        """Run the loop; from cycle shift_at on the DCO is faster by shift plus
        ramp for every cycle since then."""
        dut = self.dut
        rec = self.rec
        filt = dut.u_filter
        lockdet = dut.u_lockdet
        trace = self.trace
        if rec.cycle == 0:
            await RisingEdge(dut.ref_clk)
        for _ in range(cycles):
            await FallingEdge(dut.ref_clk)
            if shift_at is not None and rec.cycle >= shift_at and (rec.cycle == shift_at or ramp):
                rec.shift_frequency(shift + ramp * (rec.cycle - shift_at))
            fine = fine_code(dut)
            prop = prop_units(dut)
            band = dut.band.value.to_unsigned()
            running = self._ring_running()
            if running and not self.stopped:
                early = rec.decide()
                trace["phase"].append(rec.phase_ps)
                trace["noise"].append(rec.last_noise_ps)
            else:
                # fb is held low, so the detector reads late
                early = 0
                trace["phase"].append(float("nan"))
                trace["noise"].append(float("nan"))
            dut.early.value = early
            trace["early"].append(early)
            trace["fine"].append(fine)
            trace["prop"].append(prop)
            trace["band"].append(band)
            trace["integ"].append(filt.integ.value.to_unsigned() / 4096.0)
            trace["gear"].append(self._probe("gear"))
            trace["gear_index"].append(self._probe("gear_index"))
            trace["lock"].append(int(dut.lock.value))
            trace["loss"].append(int(lockdet.loss_event.value))
            # 1 for a slip of a fast DCO, 2 for a slow one
            trace["slip"].append(self._probe("slip_fast") + 2 * self._probe("slip_slow"))
            trace["settling"].append(int(lockdet.settling.value))
            trace["running"].append(int(running))
            trace["cal_fail"].append(self._probe("cal_fail"))
            trace["failures"].append(self._probe("failures"))
            if not running:
                self.stopped = True
                self.first_edge = 1 << 62
                rec.cycle += 1
                self.phase_history.append(None)
            elif self.stopped:
                # released on this cycle's rising edge
                self.stopped = False
                self.restarts += 1
                rec.restart(self.restart_ps)
                self.first_edge = rec.cycle
                self.phase_history.append(rec.phase_ps)
            else:
                rec.advance(fine, prop, band)
                self.phase_history.append(rec.phase_ps)

    def arrays(self) -> dict:
        return {key: np.asarray(value) for key, value in self.trace.items()}


async def started_loop(dut, case: dict, fine: int, gear: int, phase_ps: float = 0.0) -> "LoopHarness":
    """Reset, preset start at band 128, and a recurrence with the case's frequency, noise and seed."""
    await start(dut)
    await preset_start(dut, band=128, fine=fine, gear=gear)
    params = LoopParameters(fine_match=case["fine_match"], detector_sigma_ps=case["sigma_ps"], seed=case["seed"],
                            fine_step_ps=case.get("fine_step_ps", 0.48),
                            prop_step_ps=case.get("prop_step_ps", 0.06),
                            band_step_lsb=case.get("band_step_lsb", 0.0))
    return LoopHarness(dut, params, phase_ps)


class DividerHarness:
    """Closes the loop between nc_ctrl and the DCO, MMD and detector of
    nookclock.recurrence.DividerLoop, from reset on.

    On each rising edge the codes, ratio and ring controls that the logic set
    are read, the model runs the interval to the next edge, and its fb edges
    are driven at their times. The decision at each edge is driven on early on
    the falling edge after it, as the retiming flop does.
    """

    def __init__(self, dut, loop):
        self.dut = dut
        self.loop = loop
        self.decision = 0
        self.trace = {key: [] for key in ("phase", "early", "fine", "prop", "band", "ratio", "integ", "gear",
                                          "gear_index", "lock", "loss", "settling", "running", "cal_fail",
                                          "period", "slip", "loss_window")}

    async def _edge(self, delay_ps: float, level: int) -> None:
        if delay_ps >= 1:
            await Timer(round(delay_ps), unit="ps")
        self.dut.fb.value = level

    async def run(self, cycles: int, shift_at: int | None = None, shift: float = 0.0, ramp: float = 0.0,
                  writes: list | None = None) -> None:
        """Run for a number of reference cycles. From cycle shift_at on the DCO
        is faster by shift plus ramp for every cycle since. writes holds
        (cycle, address, data) register writes."""
        dut = self.dut
        loop = self.loop
        filt, lockdet = dut.u_filter, dut.u_lockdet
        pending = sorted(writes or [])
        for _ in range(cycles):
            await RisingEdge(dut.ref_clk)
            await ReadOnly()
            cycle = loop.cycle
            running = dut.ring_run.value == 1 and dut.realign.value == 0
            codes = (dut.band.value.to_unsigned(), fine_code(dut), prop_units(dut), dut.ratio.value.to_unsigned())
            trace = self.trace
            trace["fine"].append(codes[1])
            trace["prop"].append(codes[2])
            trace["band"].append(codes[0])
            trace["ratio"].append(codes[3] + 16)
            trace["integ"].append(filt.integ.value.to_unsigned() / 4096.0)
            trace["gear"].append(filt.gear_class.value.to_unsigned())
            trace["gear_index"].append(filt.gear.value.to_unsigned())
            trace["lock"].append(int(dut.lock.value))
            trace["loss"].append(int(lockdet.loss_event.value))
            trace["settling"].append(int(lockdet.settling.value))
            trace["cal_fail"].append(int(dut.u_regs.cal_fail.value))
            trace["slip"].append(int(lockdet.slip_fast.value) + 2 * int(lockdet.slip_slow.value))
            trace["loss_window"].append(lockdet.loss_count.value.to_unsigned())
            trace["running"].append(int(running))
            trace["early"].append(self.decision)
            await Timer(1, unit="ps")

            if shift_at is not None and cycle >= shift_at and (cycle == shift_at or ramp):
                loop.shift_frequency(shift + ramp * (cycle - shift_at))
            for offset, level in loop.advance(*codes, running=running):
                cocotb.start_soon(self._edge(offset - 1, level))
            trace["period"].append(loop.period_ps)
            decision = loop.decide() if running else 0
            trace["phase"].append(loop.phase_error_ps(cycle))

            await FallingEdge(dut.ref_clk)
            dut.early.value = self.decision
            self.decision = decision
            dut.reg_wr.value = 0
            if pending and pending[0][0] <= cycle:
                _, address, data = pending.pop(0)
                dut.reg_wr.value = 1
                dut.reg_addr.value = address
                dut.reg_wdata.value = data

    def arrays(self) -> dict:
        return {key: np.asarray(value) for key, value in self.trace.items()}
