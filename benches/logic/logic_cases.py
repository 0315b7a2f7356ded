"""Closed-loop cases of nc_ctrl around the loop model, each judged by its own checks."""

import json
import math
import os
import traceback
from dataclasses import replace
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from nookclock.logicbench import cycle_lengths, first, held_bits, relative_frequency_error, settled_from
from nookclock.model import Codes, Model, Parameters
from nookclock.model_cocotb import FbPin, drive_register

REF_PS = 4000
REF_PERIOD = REF_PS * 1e-12
FRAC_BITS = 12

# limits of the specification and the architecture
LOCK_LIMIT = 500
RELOCK_LIMIT = 100
SETTLE_LIMIT = 200
PHASE_BOUND = 10e-12
INTEG_BOUND = 2.0
MIN_CYCLE_SHARE = 0.97
FREQUENCY_TOLERANCE = 2e-4
WINDOW = 64

CTRL, RATIO, GEAR_ACQ, GEAR_MID, GEAR_TRACK = range(5)
PRESET_BAND, PRESET_FINE, PRESET_GEAR, STATUS, BAND, FINE = range(5, 11)
READ_ONLY = (BAND, FINE, 0xB, 0xC)
RESERVED = range(0xD, 0x10)
LOCK, LOSS, SETTLING, CAL_FAIL, BAD_WRITE = (1 << bit for bit in range(5))
ACQUISITION, TRACKING = 0, 2
ENABLE, PRESET = 0b01, 0b10

TRACE = ("time", "early", "phase", "band", "fine", "units", "ratio", "running", "lock", "loss", "status",
         "integ", "fb_count")


def parameters() -> Parameters:
    return Parameters.load(os.environ["LOGIC_MODEL"])


def thermometer_units(value: int) -> int:
    if value < 0 or value >> 15 or value & (value + 1):
        raise ValueError(f"{value:#x} is not a thermometer code")
    return bin(value).count("1")


def when(what: str, index, start: int, reference: str) -> str:
    """What happened and when, counted in cycles from the reference cycle start."""
    return f"{what}: never" if index is None else f"{what}: {index - start} cycles after {reference}"


class Case:
    """Named checks of one case, appended to the results file when the case ends."""

    def __init__(self, name: str):
        self.name = name
        self.checks = []

    def check(self, name: str, passed, detail: str) -> bool:
        passed = bool(passed)
        self.checks.append({"check": name, "passed": passed, "detail": detail})
        return passed

    def save(self) -> None:
        with open(os.environ["LOGIC_RESULTS"], "a") as out:
            out.write(json.dumps({"case": self.name, "checks": self.checks}) + "\n")


class Bench:
    """nc_ctrl closed around the loop model, one reference cycle at a time.

    On each rising edge the model decides on the edge, takes the codes that the
    logic has just set and runs to the next edge, and its fb edges are driven
    onto the fb pin in time. The decision goes to early on the falling edge, as
    the retiming flop does. reg_addr rests on the status register, so the
    status word is traced on every cycle that carries no write.

    shift is the DCO's relative frequency change from outside (supply or
    temperature), and ramp is added to it every cycle.
    """

    def __init__(self, dut, params: Parameters, seed: int = 1):
        self.dut = dut
        self.params = params
        self.model = None
        self.seed = seed
        self.shift = 0.0
        self.ramp = 0.0
        self.tuned = 0.0
        self.cycle = 0
        self.trace = {key: [] for key in TRACE}
        self.fb_pin = None
        self.driver = None

    async def reset(self) -> None:
        dut = self.dut
        dut.rst_n.value = 0
        dut.reg_wr.value = 0
        dut.reg_addr.value = STATUS
        dut.reg_wdata.value = 0
        dut.early.value = 0
        dut.fb.value = 0
        Clock(dut.ref_clk, REF_PS, unit="ps").start(start_high=False)
        for _ in range(3):
            await RisingEdge(dut.ref_clk)
        await FallingEdge(dut.ref_clk)
        dut.rst_n.value = 1
        self.model = Model(self.params, seed=self.seed)
        self.fb_pin = FbPin(dut, self.model)
        self.driver = cocotb.start_soon(self.fb_pin.drive())

    def _retune(self) -> None:
        """Scale every band period for the outside frequency change."""
        self.model.params = self.params.faster(self.shift)
        self.tuned = self.shift

    def _step(self, clock: float) -> tuple[int, float]:
        """Decision at the reference edge clock, then the model runs to the next edge with the new codes."""
        dut = self.dut
        model = self.model
        self.shift += self.ramp
        if self.shift != self.tuned:
            self._retune()

        running = dut.ring_run.value == 1 and dut.realign.value == 0
        fine = 32 * thermometer_units(dut.fine_t.value.to_unsigned()) + dut.fine_b.value.to_unsigned()
        codes = Codes(dut.band.value.to_unsigned(), fine, thermometer_units(dut.prop.value.to_unsigned()),
                      dut.ratio.value.to_unsigned())
        change = clock + self.params.code_delay
        model.run_to(max(change, model.now))
        early = model.decide(clock) if model.running or model.fb_rises else 0
        phase = model.phase_error(clock) if model.running else math.nan
        if running and not model.running:
            model.release(clock + self.params.release_delay, codes)
        elif not running and model.running:
            model.stop(change)
        else:
            model.apply(codes, change)
        model.run_to(clock + REF_PERIOD)

        self.fb_pin.update()

        trace = self.trace
        trace["time"].append(clock)
        trace["early"].append(early)
        trace["phase"].append(phase)
        trace["band"].append(codes.band)
        trace["fine"].append(codes.fine)
        trace["units"].append(codes.units)
        trace["ratio"].append(16 + dut.ratio.value.to_unsigned())
        trace["running"].append(int(running))
        trace["lock"].append(int(dut.lock.value))
        trace["loss"].append(int(dut.loss_of_lock.value))
        trace["status"].append(dut.reg_rdata.value.to_unsigned() if dut.reg_wr.value == 0 else None)
        trace["integ"].append(dut.u_filter.integ.value.to_unsigned() / (1 << FRAC_BITS))
        trace["fb_count"].append(len(model.fb_rises))
        return early, phase

    async def run(self, cycles: int, writes: dict | None = None) -> None:
        """Run reference cycles; writes maps a cycle of this run to (address, data)."""
        dut = self.dut
        writes = dict(writes or {})
        for offset in range(cycles):
            await RisingEdge(dut.ref_clk)
            await ReadOnly()
            early, _ = self._step(get_sim_time("ps") * 1e-12)
            await FallingEdge(dut.ref_clk)
            dut.early.value = early
            drive_register(dut, writes.pop(offset, None))
            self.cycle += 1
        if writes:
            raise ValueError(f"writes beyond the run: {sorted(writes)}")

    async def write(self, address: int, data: int) -> int:
        """One write, taken on the next rising edge; returns the cycle that carries it."""
        at = self.cycle
        await self.run(1, {0: (address, data)})
        return at

    async def read(self, address: int) -> int:
        """A register read between cycles, the address put back on the status register."""
        dut = self.dut
        dut.reg_addr.value = address
        await Timer(1, unit="ps")
        value = dut.reg_rdata.value.to_unsigned()
        dut.reg_addr.value = STATUS
        await Timer(1, unit="ps")
        return value

    def arrays(self) -> dict:
        return {key: np.asarray([math.nan if value is None else value for value in values], dtype=float)
                for key, values in self.trace.items()}

    def status_bit(self, bit: int) -> np.ndarray:
        """A status bit per cycle; cycles that carried a write read as the cycle before."""
        return held_bits(self.trace["status"], bit)

    def output_periods(self, start: int, end: int | None = None) -> np.ndarray:
        """Divide-by-2 output cycles between two traced reference edges. The ring stops between
        trials and on every restart, and such a gap (longer than two of the slowest band's
        output cycles) is no output cycle."""
        times = self.trace["time"]
        finish = times[end] if end is not None and end < len(times) else self.model.now
        longest = 4 * self.model.params.dco.periods[-1]
        return cycle_lengths(self.model.output_edges(), times[start], finish, longest)


# shared checks

def output_period(ratio: int) -> float:
    return 2 * REF_PERIOD / ratio


def frequency_error(bench: Bench, ratio: int) -> float:
    """Output frequency over the last 64 cycles against N x 125 MHz, positive when fast; inf with no cycle."""
    end = len(bench.trace["time"])
    periods = bench.output_periods(end - WINDOW, end)
    if periods.size == 0:
        return math.inf
    return relative_frequency_error(periods, output_period(ratio))


def check_frequency(case: Case, name: str, bench: Bench, ratio: int) -> bool:
    error = frequency_error(bench, ratio)
    return case.check(name, abs(error) <= FREQUENCY_TOLERANCE,
                      f"output {error * 1e6:+.0f} ppm from {ratio} x 125 MHz over the last {WINDOW} cycles")


def check_locked(case: Case, bench: Bench, prefix: str, ratio: int, since: int, limit: int = LOCK_LIMIT) -> bool:
    """Lock within limit cycles of since and held to the end, at the right frequency and phase, no flag raised."""
    trace = bench.arrays()
    lock = first(trace["lock"], since)
    ok = case.check(f"{prefix}.lock_in_time", lock is not None and lock - since <= limit,
                    when("lock", lock, since, "the start") + f", limit {limit}")
    if lock is not None:
        dropped = first(trace["lock"] == 0, lock)
        ok &= case.check(f"{prefix}.lock_held", dropped is None,
                         when("lock fell", dropped, lock, "it rose"))
    ok &= check_frequency(case, f"{prefix}.frequency", bench, ratio)
    phase = np.abs(trace["phase"][-WINDOW:]) * 1e12
    ok &= case.check(f"{prefix}.phase", np.all(phase <= PHASE_BOUND * 1e12),
                     f"largest phase error {np.nanmax(phase) if np.isfinite(phase).any() else math.nan:.1f} ps "
                     f"over the last {WINDOW} cycles")
    ok &= case.check(f"{prefix}.mmd_ratio", trace["ratio"][-1] == ratio, f"MMD at N = {trace['ratio'][-1]:.0f}")
    loss = int(trace["loss"][since:].sum())
    ok &= case.check(f"{prefix}.no_loss_of_lock", loss == 0, f"loss_of_lock high on {loss} cycles")
    cal_fail = int(bench.status_bit(CAL_FAIL)[since:].sum())
    ok &= case.check(f"{prefix}.no_cal_fail", cal_fail == 0, f"cal_fail high on {cal_fail} cycles")
    return ok


async def cold_start(bench: Bench, ratio: int, cycles: int = LOCK_LIMIT + 150) -> int:
    """Reset, the ratio, then enable without preset, so the band search runs."""
    await bench.reset()
    await bench.write(RATIO, ratio)
    start = await bench.write(CTRL, ENABLE)
    await bench.run(cycles)
    return start


async def preset_start(bench: Bench, ratio: int, gear: int = ACQUISITION, cycles: int = LOCK_LIMIT + 150) -> int:
    """Reset and start from the model's own band and fine code for N, with no band search."""
    band, fine = bench.params.dco.band_for(REF_PERIOD / ratio)
    await bench.reset()
    for address, data in ((RATIO, ratio), (PRESET_BAND, band), (PRESET_FINE, round(fine)), (PRESET_GEAR, gear)):
        await bench.write(address, data)
    start = await bench.write(CTRL, ENABLE | PRESET)
    await bench.run(cycles)
    return start


async def running_case(dut, name: str, body, params: Parameters | None = None, seed: int = 1) -> None:
    """Run one case; an exception is a failed check of its own, so the case still reports."""
    case = Case(name)
    bench = Bench(dut, params or parameters(), seed)
    try:
        await body(case, bench)
    except Exception:
        case.check("completed", False, traceback.format_exc(limit=6).replace("\n", " | "))
    if bench.driver is not None:
        bench.driver.cancel()
    if bench.trace["time"]:
        np.savez(Path(os.environ["LOGIC_RESULTS"]).parent / f"{name}.npz", **bench.arrays())
    case.save()


# cold start

async def cold_start_case(dut, ratio: int, seed: int) -> None:
    async def body(case, bench):
        start = await cold_start(bench, ratio)
        check_locked(case, bench, "cold", ratio, start)

    await running_case(dut, f"cold_start_n{ratio}", body, seed=seed)


@cocotb.test()
async def cold_start_n16(dut):
    await cold_start_case(dut, 16, 11)


@cocotb.test()
async def cold_start_n20(dut):
    await cold_start_case(dut, 20, 12)


@cocotb.test()
async def cold_start_n24(dut):
    await cold_start_case(dut, 24, 13)


# ratio steps

def check_step(case: Case, bench: Bench, prefix: str, old: int, new: int, write_at: int) -> None:
    """A commanded step: lock kept, settling bounded, relock and shortest cycle from the model's edges."""
    trace = bench.arrays()
    taken = write_at + 1
    fell = first(trace["lock"] == 0, taken)
    case.check(f"{prefix}.lock_kept", fell is None, when("lock fell", fell, taken, "the write"))
    settling = bench.status_bit(SETTLING)
    raised = first(settling, taken)
    # The MMD takes a new ratio at the end of its cycle, so the step reaches the DCO's period up to one
    # reference cycle after the ratio output moves.
    moved = first((trace["ratio"] != old) | (trace["band"] != trace["band"][write_at]), taken)
    case.check(f"{prefix}.settling_raised", raised is not None and moved is not None and raised <= moved + 1,
               when("settling set", raised, taken, "the write") + ", " + when("ratio or band moved", moved, taken,
                                                                               "the write"))
    if raised is not None:
        ends = first(~settling, raised)
        case.check(f"{prefix}.settling_ends", ends is not None and ends - taken <= SETTLE_LIMIT + 4,
                   when("settling cleared", ends, taken, "the write") + f", limit {SETTLE_LIMIT}")
    settled = settled_from(trace["phase"], trace["integ"], taken, PHASE_BOUND, INTEG_BOUND, WINDOW)
    case.check(f"{prefix}.relock", settled is not None and settled - taken <= RELOCK_LIMIT,
               when("phase within 10 ps and integrator within 2 LSB to the end", settled, taken, "the write")
               + f", limit {RELOCK_LIMIT}")
    periods = bench.output_periods(taken)
    bound = min(output_period(old), output_period(new))
    shortest = np.min(periods) / bound if periods.size else 0.0
    case.check(f"{prefix}.min_cycle", shortest >= MIN_CYCLE_SHARE,
               f"shortest output cycle {shortest * 100:.2f}% of the shorter period")
    check_frequency(case, f"{prefix}.frequency", bench, new)
    case.check(f"{prefix}.mmd_ratio", trace["ratio"][-1] == new, f"MMD at N = {trace['ratio'][-1]:.0f}")
    loss = int(trace["loss"][taken:].sum())
    case.check(f"{prefix}.no_loss_of_lock", loss == 0, f"loss_of_lock high on {loss} cycles")


async def steps_case(dut, name: str, start_ratio: int, ratios, seed: int) -> None:
    async def body(case, bench):
        start = await cold_start(bench, start_ratio)
        if not check_locked(case, bench, "start", start_ratio, start):
            return
        old = start_ratio
        for new in ratios:
            write_at = await bench.write(RATIO, new)
            await bench.run(SETTLE_LIMIT + 100)
            check_step(case, bench, f"{old}_to_{new}", old, new, write_at)
            old = new

    await running_case(dut, name, body, seed=seed)


@cocotb.test()
async def ratio_steps(dut):
    await steps_case(dut, "ratio_steps", 20, (21, 20), 21)


@cocotb.test()
async def ratio_steps_ends(dut):
    await steps_case(dut, "ratio_steps_ends", 24, (23, 24), 22)


@cocotb.test()
async def ratio_burst(dut):
    """Five writes 40 cycles apart keep loss of lock disarmed no longer than 200 cycles from the first."""
    async def body(case, bench):
        start = await cold_start(bench, 20)
        if not check_locked(case, bench, "start", 20, start):
            return
        first_write = bench.cycle + 1
        ratios = (21, 22, 21, 22, 23)
        await bench.run(len(ratios) * 40 + 400, {40 * k: (RATIO, ratio) for k, ratio in enumerate(ratios)})
        trace = bench.arrays()
        settling = bench.status_bit(SETTLING)
        last = np.flatnonzero(settling[first_write:])
        span = int(last[-1]) + 1 if last.size else 0
        case.check("settling_bounded", span <= SETTLE_LIMIT + 4,
                   f"settling set until {span} cycles after the first write, limit {SETTLE_LIMIT}")
        case.check("ratio_register", await bench.read(RATIO) == 23, f"RATIO reads {await bench.read(RATIO)}")
        case.check("mmd_ratio", trace["ratio"][-1] == 23, f"MMD at N = {trace['ratio'][-1]:.0f}")
        case.check("lock_at_end", trace["lock"][-1] == 1, f"lock {trace['lock'][-1]:.0f} at the end")
        check_frequency(case, "frequency", bench, 23)
        cal_fail = int(bench.status_bit(CAL_FAIL)[first_write:].sum())
        case.check("no_cal_fail", cal_fail == 0, f"cal_fail high on {cal_fail} cycles")

    await running_case(dut, "ratio_burst", body, seed=23)


# preset start

@cocotb.test()
async def preset_start_n20(dut):
    """The preset registers hold the model's own codes for N = 20, so the loop starts in acquisition
    with no band search and must lock as from a search."""
    async def body(case, bench):
        start = await preset_start(bench, 20)
        check_locked(case, bench, "preset", 20, start)

    await running_case(dut, "preset_start_n20", body, seed=14)


# loss of lock

def check_loss_and_relock(case: Case, bench: Bench, ratio: int, since: int, loss_limit: int,
                          relock_limit: int) -> None:
    trace = bench.arrays()
    loss = first(trace["loss"], since)
    case.check("loss_of_lock", loss is not None and loss - since <= loss_limit,
               when("loss_of_lock", loss, since, "the shift") + f", limit {loss_limit}")
    dropped = first(trace["lock"] == 0, since)
    case.check("lock_drops", dropped is not None and dropped - since <= loss_limit + 2,
               when("lock fell", dropped, since, "the shift"))
    if dropped is None:
        return
    again = first(trace["lock"], dropped)
    case.check("relock", again is not None and again - dropped <= relock_limit,
               when("lock again", again, dropped, "it fell") + f", limit {relock_limit}")
    if again is not None:
        fell = first(trace["lock"] == 0, again)
        case.check("relock_held", fell is None, when("lock fell again", fell, again, "it rose"))
    check_frequency(case, "frequency", bench, ratio)
    cal_fail = int(bench.status_bit(CAL_FAIL)[since:].sum())
    case.check("no_cal_fail", cal_fail == 0, f"cal_fail high on {cal_fail} cycles")
    case.check("loss_sticky", trace["loss"][-1] == 1, f"loss_of_lock {trace['loss'][-1]:.0f} at the end")


async def shift_case(dut, name: str, shift: float, seed: int) -> None:
    """A step of the DCO's frequency in lock. It walks the phase by shift x T a cycle, so two cycles
    slip within 2 / shift cycles, and the slip count must fire by then with 16 cycles for the
    synchroniser and the count's own delay. The loop must then acquire again."""
    loss_limit = round(2 / shift) + 16
    relock_limit = 2 * LOCK_LIMIT

    async def body(case, bench):
        start = await cold_start(bench, 20)
        if not check_locked(case, bench, "start", 20, start):
            return
        since = bench.cycle
        bench.shift = shift
        await bench.run(loss_limit + relock_limit + 150)
        check_loss_and_relock(case, bench, 20, since, loss_limit, relock_limit)

    await running_case(dut, name, body, seed=seed)


@cocotb.test()
async def shift_2pct(dut):
    await shift_case(dut, "shift_2pct", 0.02, 31)


@cocotb.test()
async def shift_0p8pct(dut):
    """No tracking kick holds a 0.8% step, so the decision sum may fire ahead of the slip count."""
    await shift_case(dut, "shift_0p8pct", 0.008, 32)


@cocotb.test()
async def slow_ramp(dut):
    """A ramp that the tracking gain cannot follow, from matched codes in the tracking gear.

    The integrator moves less than 2 LSB in a lock window whatever the phase,
    so lock must wait for the phase, which runs away here.
    """
    async def body(case, bench):
        bench.ramp = 7.5e-6
        start = await preset_start(bench, 20, gear=TRACKING, cycles=450)
        trace = bench.arrays()
        phase = np.abs(trace["phase"][start:])
        reached = np.nanmax(phase) * 1e12 if np.isfinite(phase).any() else 0.0
        case.check("phase_runs_away", reached >= 100, f"phase error reached {reached:.0f} ps")
        wide = (trace["lock"][start:] == 1) & ~(phase <= 2 * PHASE_BOUND)
        case.check("no_lock_off_phase", not wide.any(),
                   f"lock high on {int(wide.sum())} cycles with the phase error beyond 20 ps")

    await running_case(dut, "slow_ramp", body, seed=41)


# register errors and enable

@cocotb.test()
async def bad_writes(dut):
    """Ratios outside 16..24 and writes to read-only or reserved addresses change nothing and set
    bad_write, which clears on a one."""
    async def body(case, bench):
        start = await cold_start(bench, 20)
        if not check_locked(case, bench, "start", 20, start):
            return
        since = bench.cycle
        writes = [("ratio_15", RATIO, 15), ("ratio_25", RATIO, 25), ("ratio_31", RATIO, 31)]
        writes += [(f"address_{address:x}", address, 0x0015) for address in (*READ_ONLY, *RESERVED)]
        for name, address, data in writes:
            await bench.write(address, data)
            await bench.run(2)
            status = await bench.read(STATUS)
            case.check(f"{name}.flagged", status & BAD_WRITE, f"status {status:#06x}")
            ratio = await bench.read(RATIO)
            case.check(f"{name}.ratio_kept", ratio == 20 and bench.trace["ratio"][-1] == 20,
                       f"RATIO reads {ratio}, MMD at N = {bench.trace['ratio'][-1]}")
            await bench.write(STATUS, BAD_WRITE)
            await bench.run(2)
            status = await bench.read(STATUS)
            case.check(f"{name}.cleared", not status & BAD_WRITE, f"status {status:#06x} after a one to bad_write")
        await bench.run(WINDOW + 36)
        trace = bench.arrays()
        fell = first(trace["lock"] == 0, since)
        case.check("lock_kept", fell is None, when("lock fell", fell, since, "the first bad write"))
        loss = int(trace["loss"][since:].sum())
        case.check("no_loss_of_lock", loss == 0, f"loss_of_lock high on {loss} cycles")
        check_frequency(case, "frequency", bench, 20)

    await running_case(dut, "bad_writes", body, seed=51)


@cocotb.test()
async def enable_low(dut):
    """Enable low stops the ring, holds the MMD and clears lock; enable high again searches and locks again."""
    async def body(case, bench):
        start = await cold_start(bench, 20)
        if not check_locked(case, bench, "start", 20, start):
            return
        since = await bench.write(CTRL, 0)
        await bench.run(50)
        trace = bench.arrays()
        taken = since + 1
        stopped = first(trace["running"] == 0, taken)
        case.check("ring_stopped", stopped is not None and stopped - taken <= 2,
                   when("ring stopped", stopped, taken, "the write"))
        case.check("mmd_held", stopped is not None and trace["running"][stopped:].sum() == 0,
                   "ring_run low and realign high" if stopped is not None and not trace["running"][stopped:].any()
                   else "the ring ran again")
        cleared = first(trace["lock"] == 0, taken)
        case.check("lock_cleared", cleared is not None and cleared - taken <= 2,
                   when("lock fell", cleared, taken, "the write"))
        edges = int(trace["fb_count"][-1] - trace["fb_count"][stopped + 1]) if stopped is not None else -1
        case.check("no_fb_edges", edges == 0, f"{edges} fb edges once the ring had stopped")
        again = await bench.write(CTRL, ENABLE)
        await bench.run(LOCK_LIMIT + 150)
        check_locked(case, bench, "again", 20, again)

    await running_case(dut, "enable_low", body, seed=61)


# calibration that cannot succeed

def slowed(params: Parameters, factor: float) -> Parameters:
    dco = params.dco
    return replace(params, dco=replace(dco, periods=tuple(period * factor for period in dco.periods)))


@cocotb.test()
async def cal_fail_out_of_range(dut):
    """A DCO whose fastest band stays under 6.0 GHz cannot reach N = 24: cal_fail, lock low, the ring left safe."""
    params = parameters()
    factor = 1.1 * REF_PERIOD / 24 / params.dco.periods[0]

    async def body(case, bench):
        start = await cold_start(bench, 24, cycles=3000)
        trace = bench.arrays()
        cal_fail = bench.status_bit(CAL_FAIL)
        raised = first(cal_fail, start)
        case.check("cal_fail_set", raised is not None, when("cal_fail set", raised, start, "the enable"))
        locked = int(trace["lock"][start:].sum())
        case.check("lock_never", locked == 0, f"lock high on {locked} cycles")
        loss = int(trace["loss"][start:].sum())
        case.check("no_loss_of_lock", loss == 0, f"loss_of_lock high on {loss} cycles")
        if raised is None:
            return
        after = slice(raised + 2, None)
        running = int(trace["running"][after].sum())
        moves = {key: int(np.ptp(trace[key][after])) for key in ("band", "fine")}
        case.check("left_safe", running == 0 or not any(moves.values()),
                   f"ring running on {running} cycles after cal_fail, band and fine moving by {moves}")
        case.check("cal_fail_sticky", cal_fail[after].all(), "cal_fail held" if cal_fail[after].all()
                   else "cal_fail cleared by itself")

    await running_case(dut, "cal_fail_out_of_range", body, slowed(params, factor), seed=71)
