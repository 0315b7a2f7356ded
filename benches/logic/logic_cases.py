"""Closed-loop cases of nc_ctrl around the loop model, each judged by its own checks."""

import json
import os
import traceback

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, RisingEdge, Timer

import plant as model

REF_PERIOD_PS = 4000
LOCK_LIMIT = 500
RELOCK_LIMIT = 100
SETTLE_LIMIT = 200
PHASE_BOUND_PS = 10.0
FREQUENCY_TOLERANCE = 3e-4
MIN_CYCLE_SHARE = 0.97

CTRL, RATIO, GEAR_ACQ, GEAR_MID, GEAR_TRACK = range(5)
PRESET_BAND, PRESET_FINE, PRESET_GEAR, STATUS, BAND, FINE = range(5, 11)
RESERVED = range(0xB, 0x10)
LOCK, LOSS, SETTLING, CAL_FAIL, BAD_WRITE = (1 << bit for bit in range(5))
TRACKING = 2


class Case:
    """Named checks of one case, appended to the results file when the case ends."""

    def __init__(self, name: str):
        self.name = name
        self.checks = []

    def check(self, name: str, passed, detail: str = "") -> bool:
        self.checks.append({"check": name, "passed": bool(passed), "detail": detail})
        return bool(passed)

    def save(self) -> None:
        with open(os.environ["LOGIC_RESULTS"], "a") as out:
            out.write(json.dumps({"case": self.name, "checks": self.checks}) + "\n")


def first(flags, start: int = 0):
    """First index at or after start where flags is true, or None."""
    hits = np.flatnonzero(np.asarray(flags[start:], dtype=bool))
    return start + int(hits[0]) if hits.size else None


class Bench:
    """nc_ctrl and the model, run one reference cycle at a time from the case's coroutine.

    reg_addr rests on the status register, so the status word is traced on
    every cycle that carries no write. Each trace entry is taken on the
    falling edge, after the codes of the rising edge have settled.
    """

    def __init__(self, dut, params):
        self.dut = dut
        self.params = params
        self.plant = None
        self.cycle = 0
        self.trace = {key: [] for key in ("lock", "loss", "status", "ring_run", "realign", "band", "fine",
                                          "ratio", "period", "phase", "edges")}

    async def reset(self) -> None:
        dut = self.dut
        dut.rst_n.value = 0
        dut.reg_wr.value = 0
        dut.reg_addr.value = STATUS
        dut.reg_wdata.value = 0
        dut.early.value = 0
        dut.fb.value = 0
        Clock(dut.ref_clk, REF_PERIOD_PS, unit="ps").start(start_high=False)
        for _ in range(3):
            await RisingEdge(dut.ref_clk)
        await FallingEdge(dut.ref_clk)
        dut.rst_n.value = 1
        self.plant = model.Plant(dut, self.params)

    async def run(self, cycles: int, writes: dict | None = None) -> None:
        """Run cycles reference cycles; writes maps a cycle offset to (address, data)."""
        dut = self.dut
        writes = dict(writes or {})
        for offset in range(cycles):
            await FallingEdge(dut.ref_clk)
            plant = self.plant
            edge = get_sim_time("ps") - REF_PERIOD_PS / 2
            dut.early.value = plant.decide(edge)
            trace = self.trace
            trace["lock"].append(int(dut.lock.value))
            trace["loss"].append(int(dut.loss_of_lock.value))
            trace["status"].append(dut.reg_rdata.value.to_unsigned() if dut.reg_wr.value == 0 else None)
            trace["ring_run"].append(int(dut.ring_run.value))
            trace["realign"].append(int(dut.realign.value))
            trace["band"].append(dut.band.value.to_unsigned())
            trace["fine"].append(32 * model.units(dut.fine_t.value.to_unsigned()) + dut.fine_b.value.to_unsigned())
            trace["ratio"].append(16 + dut.ratio.value.to_unsigned())
            running = plant.running()
            trace["period"].append(plant.dco_period_ps() if running else np.nan)
            trace["phase"].append(plant.phase_ps(edge) if running else np.nan)
            trace["edges"].append(len(plant.periods))
            plant.cycle_end()

            if offset in writes:
                address, data = writes.pop(offset)
                dut.reg_wr.value = 1
                dut.reg_addr.value = address
                dut.reg_wdata.value = data
            else:
                dut.reg_wr.value = 0
                dut.reg_addr.value = STATUS
                dut.reg_wdata.value = 0
            self.cycle += 1
        await FallingEdge(dut.ref_clk)
        dut.reg_wr.value = 0
        dut.reg_addr.value = STATUS
        self.cycle += 1
        self._pad()

    def _pad(self) -> None:
        """The closing falling edge of run() counts as a cycle with the last trace values."""
        for values in self.trace.values():
            values.append(values[-1])

    async def write(self, address: int, data: int) -> None:
        await self.run(1, {0: (address, data)})

    async def read(self, address: int) -> int:
        dut = self.dut
        dut.reg_addr.value = address
        await Timer(1, unit="ps")
        value = dut.reg_rdata.value.to_unsigned()
        dut.reg_addr.value = STATUS
        await Timer(1, unit="ps")
        return value

    def arrays(self) -> dict:
        return {key: np.asarray([np.nan if value is None else value for value in values], dtype=float)
                for key, values in self.trace.items()}

    def status_bit(self, bit: int) -> np.ndarray:
        status = self.arrays()["status"]
        known = np.where(np.isnan(status), 0, status).astype(int)
        return (known & bit) != 0


# checks shared by the cases

def target_period_ps(ratio: int) -> float:
    return REF_PERIOD_PS / ratio


def frequency_error(bench: Bench, ratio: int, end: int | None = None, window: int = 64) -> float:
    periods = bench.arrays()["period"]
    end = len(periods) if end is None else end
    mean = np.nanmean(periods[end - window:end])
    return target_period_ps(ratio) / mean - 1


def check_locked(case: Case, bench: Bench, prefix: str, ratio: int, since: int, limit: int = LOCK_LIMIT) -> bool:
    """Lock within limit cycles of since and held to the end, at the right frequency, with no flag raised."""
    trace = bench.arrays()
    lock = first(trace["lock"], since)
    ok = case.check(f"{prefix}.lock_in_time", lock is not None and lock - since <= limit,
                    f"lock {None if lock is None else lock - since} cycles after the start, limit {limit}")
    if lock is not None:
        dropped = first(trace["lock"] == 0, lock)
        ok &= case.check(f"{prefix}.lock_held", dropped is None,
                         f"lock fell {None if dropped is None else dropped - lock} cycles after it rose")
    error = frequency_error(bench, ratio)
    ok &= case.check(f"{prefix}.frequency", abs(error) <= FREQUENCY_TOLERANCE,
                     f"DCO {error * 1e6:+.0f} ppm from {ratio} x 250 MHz over the last 64 cycles")
    ok &= case.check(f"{prefix}.mmd_ratio", trace["ratio"][-1] == ratio, f"MMD at {trace['ratio'][-1]:.0f}")
    ok &= case.check(f"{prefix}.no_loss_of_lock", not trace["loss"][since:].any(), "loss_of_lock raised")
    ok &= case.check(f"{prefix}.no_cal_fail", not bench.status_bit(CAL_FAIL)[since:].any(), "cal_fail raised")
    return ok


async def cold_start(bench: Bench, ratio: int, cycles: int = LOCK_LIMIT + 150) -> int:
    await bench.reset()
    await bench.write(RATIO, ratio)
    start = bench.cycle
    await bench.write(CTRL, 1)
    await bench.run(cycles)
    return start


async def running_case(dut, name: str, body, params=None) -> None:
    """Run one case; an exception is a failed check of its own, so the case still reports."""
    case = Case(name)
    bench = Bench(dut, params or model.nominal())
    try:
        await body(case, bench)
    except Exception:
        case.check("completed", False, traceback.format_exc(limit=4).replace("\n", " | "))
    case.save()


# cold start

async def cold_start_case(dut, ratio: int) -> None:
    async def body(case, bench):
        start = await cold_start(bench, ratio)
        check_locked(case, bench, "cold", ratio, start)

    await running_case(dut, f"cold_start_n{ratio}", body)


@cocotb.test()
async def cold_start_n16(dut):
    await cold_start_case(dut, 16)


@cocotb.test()
async def cold_start_n20(dut):
    await cold_start_case(dut, 20)


@cocotb.test()
async def cold_start_n24(dut):
    await cold_start_case(dut, 24)


# ratio steps

def check_step(case: Case, bench: Bench, prefix: str, old: int, new: int, write_at: int) -> None:
    trace = bench.arrays()
    after = slice(write_at, None)
    case.check(f"{prefix}.lock_kept", trace["lock"][after].all(), "lock fell during the step")
    settling = bench.status_bit(SETTLING)
    case.check(f"{prefix}.settling_raised", settling[write_at:write_at + 8].any(), "settling never set")
    ends = first(~settling, write_at + 8)
    case.check(f"{prefix}.settling_ends", ends is not None and ends - write_at <= SETTLE_LIMIT + 4,
               f"settling until {None if ends is None else ends - write_at} cycles after the write")
    outside = np.flatnonzero(~(np.abs(trace["phase"][after]) <= PHASE_BOUND_PS))
    relock = int(outside[-1]) + 1 if outside.size else 0
    case.check(f"{prefix}.relock_0p4us", relock <= RELOCK_LIMIT,
               f"phase within {PHASE_BOUND_PS:.0f} ps from {relock} cycles after the write on, limit {RELOCK_LIMIT}")
    shortest = np.nanmin(trace["period"][after])
    bound = min(target_period_ps(old), target_period_ps(new))
    case.check(f"{prefix}.min_cycle", shortest >= MIN_CYCLE_SHARE * bound,
               f"shortest DCO cycle {shortest / bound * 100:.2f}% of the shorter period")
    error = frequency_error(bench, new)
    case.check(f"{prefix}.frequency", abs(error) <= FREQUENCY_TOLERANCE,
               f"DCO {error * 1e6:+.0f} ppm from {new} x 250 MHz at the end")
    case.check(f"{prefix}.no_loss_of_lock", not trace["loss"][after].any(), "loss_of_lock raised")


@cocotb.test()
async def ratio_steps(dut):
    async def body(case, bench):
        start = await cold_start(bench, 20)
        if not check_locked(case, bench, "start", 20, start):
            return
        for prefix, old, new in (("up", 20, 21), ("down", 21, 20)):
            write_at = bench.cycle
            await bench.write(RATIO, new)
            await bench.run(SETTLE_LIMIT + 50)
            check_step(case, bench, prefix, old, new, write_at)

    await running_case(dut, "ratio_steps", body)


@cocotb.test()
async def ratio_burst(dut):
    """Five writes 40 cycles apart keep loss of lock disarmed for no more than 200 cycles from the first."""
    async def body(case, bench):
        start = await cold_start(bench, 20)
        if not check_locked(case, bench, "start", 20, start):
            return
        first_write = bench.cycle
        ratios = (21, 22, 21, 22, 23)
        await bench.run(len(ratios) * 40 + 300, {40 * k: (RATIO, ratio) for k, ratio in enumerate(ratios)})
        trace = bench.arrays()
        settling = bench.status_bit(SETTLING)
        late = np.flatnonzero(settling[first_write + SETTLE_LIMIT + 4:])
        case.check("settling_bounded", late.size == 0,
                   f"settling still set {SETTLE_LIMIT + 4 + int(late[0]) if late.size else 0} cycles "
                   f"after the first write")
        case.check("ratio_register", await bench.read(RATIO) == 23, "RATIO does not read 23")
        case.check("mmd_ratio", trace["ratio"][-1] == 23, f"MMD at {trace['ratio'][-1]:.0f}")
        case.check("lock_at_end", trace["lock"][-1] == 1, "lock low at the end")
        error = frequency_error(bench, 23)
        case.check("frequency", abs(error) <= FREQUENCY_TOLERANCE,
                   f"DCO {error * 1e6:+.0f} ppm from 23 x 250 MHz at the end")
        case.check("no_cal_fail", not bench.status_bit(CAL_FAIL).any(), "cal_fail raised")

    await running_case(dut, "ratio_burst", body)


# preset starts, for the cases that judge something other than the band search

async def preset_lock(case: Case, bench: Bench, ratio: int, gear: int = 0) -> bool:
    """Start from the model's own codes for N, then lock."""
    band, fine = model.matched_codes(bench.params, ratio)
    await bench.reset()
    for address, data in ((RATIO, ratio), (PRESET_BAND, band), (PRESET_FINE, fine), (PRESET_GEAR, gear)):
        await bench.write(address, data)
    start = bench.cycle
    await bench.write(CTRL, 0b11)
    await bench.run(LOCK_LIMIT + 150)
    return check_locked(case, bench, "start", ratio, start)


def check_loss_and_relock(case: Case, bench: Bench, ratio: int, since: int, loss_limit: int,
                          relock_limit: int) -> None:
    trace = bench.arrays()
    loss = first(trace["loss"], since)
    case.check("loss_of_lock", loss is not None and loss - since <= loss_limit,
               f"loss_of_lock {None if loss is None else loss - since} cycles after the shift, limit {loss_limit}")
    dropped = first(trace["lock"] == 0, since)
    case.check("lock_drops", dropped is not None and dropped - since <= loss_limit + 2,
               f"lock fell {None if dropped is None else dropped - since} cycles after the shift")
    if dropped is None:
        return
    again = first(trace["lock"], dropped)
    case.check("relock", again is not None and again - dropped <= relock_limit,
               f"lock again {None if again is None else again - dropped} cycles after it fell, limit {relock_limit}")
    if again is not None:
        fell = first(trace["lock"] == 0, again)
        case.check("relock_held", fell is None, "lock fell again")
    error = frequency_error(bench, ratio)
    case.check("frequency", abs(error) <= FREQUENCY_TOLERANCE,
               f"DCO {error * 1e6:+.0f} ppm from {ratio} x 250 MHz at the end")
    case.check("no_cal_fail", not bench.status_bit(CAL_FAIL)[since:].any(), "cal_fail raised")
    case.check("loss_sticky", trace["loss"][-1] == 1, "loss_of_lock did not stay set")


# loss of lock

async def shift_case(dut, name: str, shift: float, loss_limit: int, relock_limit: int) -> None:
    async def body(case, bench):
        if not await preset_lock(case, bench, 20):
            return
        since = bench.cycle
        bench.plant.shift = shift
        await bench.run(loss_limit + relock_limit + 200)
        check_loss_and_relock(case, bench, 20, since, loss_limit, relock_limit)
        if os.environ.get("LOGIC_DEBUG"):
            trace = bench.arrays()
            for k in range(since - 5, since + 80):
                print("DBG", name, k - since, trace["lock"][k], trace["loss"][k], trace["fine"][k], trace["band"][k], trace["phase"][k], trace["period"][k])

    await running_case(dut, name, body)


@cocotb.test()
async def shift_2pct(dut):
    """A 2% step of the DCO's frequency slips at once, and the loop must acquire again."""
    await shift_case(dut, "shift_2pct", 0.02, 100, 2 * LOCK_LIMIT)


@cocotb.test()
async def shift_0p8pct(dut):
    """A 0.8% step is held by no tracking kick, so the decision sum or the slip count fires."""
    await shift_case(dut, "shift_0p8pct", 0.008, 300, 2 * LOCK_LIMIT)


@cocotb.test()
async def slow_ramp(dut):
    """A ramp that the tracking gain cannot follow, from matched codes in the tracking gear: the
    integrator barely moves, so lock must wait for the phase, which runs away."""
    async def body(case, bench):
        band, fine = model.matched_codes(bench.params, 20)
        await bench.reset()
        for address, data in ((RATIO, 20), (PRESET_BAND, band), (PRESET_FINE, fine), (PRESET_GEAR, TRACKING)):
            await bench.write(address, data)
        since = bench.cycle
        bench.plant.ramp = 7.5e-6
        await bench.write(CTRL, 0b11)
        await bench.run(450)
        trace = bench.arrays()
        phase = np.abs(trace["phase"][since:])
        case.check("phase_runs_away", np.nanmax(phase) >= 100, f"phase reached only {np.nanmax(phase):.0f} ps")
        locked = trace["lock"][since:] == 1
        wide = locked & ~(phase <= 2 * PHASE_BOUND_PS)
        case.check("no_lock_off_phase", not wide.any(),
                   f"lock high on {int(wide.sum())} cycles with the phase beyond {2 * PHASE_BOUND_PS:.0f} ps")

    await running_case(dut, "slow_ramp", body)


# register errors and enable

@cocotb.test()
async def bad_writes(dut):
    """Ratios outside 16..24 and reserved addresses change nothing and set bad_write, which clears on a one."""
    async def body(case, bench):
        if not await preset_lock(case, bench, 20):
            return
        since = bench.cycle
        writes = [("ratio_15", RATIO, 15), ("ratio_25", RATIO, 25), ("ratio_31", RATIO, 31)]
        writes += [(f"address_{address:x}", address, 0x0015) for address in RESERVED]
        for name, address, data in writes:
            await bench.write(address, data)
            await bench.run(2)
            case.check(f"{name}.flagged", await bench.read(STATUS) & BAD_WRITE, "bad_write not set")
            case.check(f"{name}.ratio_kept", await bench.read(RATIO) == 20 and bench.trace["ratio"][-1] == 20,
                       "the ratio moved")
            await bench.write(STATUS, BAD_WRITE)
            await bench.run(2)
            case.check(f"{name}.cleared", not await bench.read(STATUS) & BAD_WRITE, "bad_write did not clear")
        await bench.run(100)
        trace = bench.arrays()
        case.check("lock_kept", trace["lock"][since:].all(), "lock fell")
        case.check("no_loss_of_lock", not trace["loss"][since:].any(), "loss_of_lock raised")
        error = frequency_error(bench, 20)
        case.check("frequency", abs(error) <= FREQUENCY_TOLERANCE, f"DCO {error * 1e6:+.0f} ppm from 20 x 250 MHz")

    await running_case(dut, "bad_writes", body)


@cocotb.test()
async def enable_low(dut):
    """Enable low stops the ring, holds the MMD and clears lock; enable high again locks again."""
    async def body(case, bench):
        if not await preset_lock(case, bench, 20):
            return
        since = bench.cycle
        await bench.write(CTRL, 0)
        await bench.run(3)
        case.check("ring_stopped", bench.trace["ring_run"][-1] == 0, "ring_run still high")
        case.check("mmd_held", bench.trace["realign"][-1] == 1, "realign low")
        case.check("lock_cleared", bench.trace["lock"][-1] == 0, "lock still high")
        await bench.run(50)
        trace = bench.arrays()
        case.check("stays_stopped", not trace["ring_run"][since + 4:].any(), "the ring ran again")
        stopped = first(trace["ring_run"] == 0, since)
        edges = int(trace["edges"][-1] - trace["edges"][stopped + 1])
        case.check("no_fb_edges", edges == 0, f"{edges} fb edges once the ring had stopped")
        start = bench.cycle
        await bench.write(CTRL, 0b11)
        await bench.run(LOCK_LIMIT + 150)
        check_locked(case, bench, "again", 20, start)

    await running_case(dut, "enable_low", body)


# calibration that cannot succeed

@cocotb.test()
async def cal_fail_out_of_range(dut):
    """A DCO whose fastest band stays under 6.0 GHz cannot reach N = 24: cal_fail, lock low, the ring left safe."""
    async def body(case, bench):
        start = await cold_start(bench, 24, cycles=3000)
        trace = bench.arrays()
        cal_fail = bench.status_bit(CAL_FAIL)
        raised = first(cal_fail, start)
        case.check("cal_fail_set", raised is not None, "cal_fail never set")
        case.check("lock_never", not trace["lock"][start:].any(), "lock rose")
        case.check("no_loss_of_lock", not trace["loss"][start:].any(), "loss_of_lock raised without a lock")
        if raised is None:
            return
        after = slice(raised + 2, None)
        stopped = not trace["ring_run"][after].any()
        held = all(np.ptp(trace[key][after]) == 0 for key in ("band", "fine"))
        case.check("left_safe", stopped or held, "the ring runs on with its codes moving")
        case.check("cal_fail_sticky", cal_fail[after].all(), "cal_fail cleared by itself")

    await running_case(dut, "cal_fail_out_of_range", body, model.narrowed(model.nominal(), 5.5))
