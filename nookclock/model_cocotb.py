"""The loop logic (rtl/nc_ctrl.sv in Icarus) closed around the loop model under cocotb."""

import json
import math
import os
import sys
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from nookclock import model
from nookclock.model import Codes, Model, ModelError, Parameters

ROOT = Path(__file__).resolve().parent.parent
REF_PS = 4000
FRAC_BITS = 12

CTRL = 0x0
RATIO = 0x1
GEAR_TRACK = 0x4
PRESET_BAND = 0x5
PRESET_FINE = 0x6
PRESET_GEAR = 0x7
STATUS = 0x8

TRACE = ("time", "shift", "early", "band", "fine", "units", "ratio", "running", "lock", "loss_of_lock",
         "settling", "cal_fail", "gear", "integ", "phase_error", "fb_count", "loss_event", "fb_pin", "fb_model",
         "fb_near", "cal_fail_reg", "gear_index")


@dataclass
class Case:
    """One run of the logic around the model, from reset.

    writes are (cycle, address, data) register writes, set up on the falling edge ahead of
    that reference cycle; writes for one cycle go out on successive cycles. ref_steps move the
    reference edge at the detector by shift (s) from their cycle on, and ref_jitter adds a
    seeded white timing sequence of that rms (s) to every reference edge. drift raises the DCO's
    frequency by that share every reference cycle from cycle drift_from on, as a supply or
    temperature ramp would. preset is
    (band, fine, fraction, gear): the preset registers and the integrator's fraction. With a
    preset, the ring is released so that the first fb rise comes phase (s) after the next
    reference edge, as the loop bench places its transistor run; without one, the ring starts
    release_delay after the reference edge on which the logic raises ring_run.
    """

    name: str
    cycles: int
    writes: list = field(default_factory=list)
    seed: int = 1
    noise: bool = True
    ref_steps: list = field(default_factory=list)
    ref_jitter: float = 0.0
    preset: tuple = None
    phase: float = 0.0
    drift: float = 0.0
    drift_from: int = 0


@dataclass
class Trace:
    name: str
    arrays: dict
    out_edges: np.ndarray
    dco_edges: np.ndarray

    def __getattr__(self, name):
        arrays = self.__dict__.get("arrays", {})
        if name in arrays:
            return arrays[name]
        raise AttributeError(name)


# runner side


def drive_register(dut, write):
    """Register port for the next rising edge: a write (address, data), or None for a read of STATUS."""
    address, data = write if write is not None else (STATUS, 0)
    dut.reg_wr.value = int(write is not None)
    dut.reg_addr.value = address
    dut.reg_wdata.value = data

def run(params: Parameters, cases, folder, keep_dco=False, logic=None):
    """Run every case in one Icarus simulation and return their traces. logic overrides
    parameters of nc_ctrl in this build."""
    from cocotb_tools.runner import get_results, get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    names = [case.name for case in cases]
    if len(set(names)) != len(names):
        raise ModelError(f"case names repeat: {names}")
    setup = folder / "cases.json"
    setup.write_text(json.dumps({"params": params.to_dict(), "keep_dco": keep_dco,
                                 "cases": [asdict(case) for case in cases]}))
    for name in names:
        (folder / f"{name}.npz").unlink(missing_ok=True)

    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(path.name == "nc_ctrl.sv" for path in sources):
        raise ModelError(f"no rtl/nc_ctrl.sv under {ROOT}")
    runner = get_runner("icarus")
    build = folder / "build"
    runner.build(sources=sources, hdl_toplevel="nc_ctrl", build_dir=build, timescale=("1ns", "1ps"), always=True,
                 parameters={**logic_parameters(params), **(logic or {})}, log_file=folder / "build.log")
    # the runner hands its own sys.path to the simulator as PYTHONPATH
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    results = runner.test(test_module="nookclock.model_cocotb", testcase="model_cases", hdl_toplevel="nc_ctrl",
                          build_dir=build, test_dir=folder, extra_env={"MODEL_CASES": str(setup)},
                          results_xml=str(folder / "results.xml"), log_file=folder / "cocotb.log")
    ran, failed = get_results(Path(results))
    if ran != 1 or failed:
        raise ModelError(f"the model cases ran {ran} tests with {failed} failed (see {folder})")

    traces = []
    for name in names:
        path = folder / f"{name}.npz"
        if not path.exists():
            raise ModelError(f"case {name} left no trace")
        with np.load(path) as data:
            arrays = {key: data[key] for key in TRACE}
            traces.append(Trace(name, arrays, data["out_edges"], data["dco_edges"]))
    return traces


def logic_parameters(params: Parameters):
    """nc_ctrl's figures of the MMD's restart, from the model: the DCO periods from the ring's start to
    the first fb edge, and the delay from the releasing edge to the ring's start plus fb's own delay
    in 1/4096 of a reference cycle."""
    first = params.mmd.restart_edges - 1 + params.start_fraction
    delay = (params.release_delay + params.mmd.fb_delay) / model.REF_PERIOD * 4096
    return {"FIRST_EDGE": float(first), "RESTART_DELAY": int(round(delay))}


def phase_step_response(params: Parameters, band, fine, fraction=0.0, phase=0.0, steps=((8, 6e-12), (10, -6e-12)),
                        cycles=14, folder=None, seed=None, ratio=24, gear=None):
    """The model's answer to reference steps, from a start in the tracking gear.

    The logic starts from preset codes (band, fine and the integrator's fraction) in the
    tracking gear, and the first fb edge meets its reference edge phase (s) late. Each step
    (cycle, shift) moves the reference from that measured cycle on; shifts do not add up,
    as loopbench.step_shift gives them. Noiseless unless a seed is given. Returns per
    measured cycle the phase error fb minus reference (s), the decision, the prop units and
    the fb period (s). gear is a GEAR_TRACK setting (kick, shift) to write, or None for the reset value.
    """
    if folder is None:
        raise ModelError("phase_step_response needs a folder for its Icarus build")
    if not 16 <= ratio <= 24:
        raise ModelError(f"ratio {ratio} outside 16..24")
    used = params if seed is not None else params.quiet()
    writes = [(0, RATIO, ratio)]
    if gear is not None:
        writes.append((0, GEAR_TRACK, gear[1] << 8 | gear[0]))
    case = Case("step", cycles + 48, writes=writes,
                seed=seed or 1, noise=seed is not None,
                preset=(int(band), int(fine), float(fraction), 2), phase=float(phase),
                ref_steps=[("measured", int(cycle), float(shift)) for cycle, shift in steps])
    trace = run(used, [case], folder)[0]
    first = int(np.argmax(trace.running > 0)) + 1
    pick = slice(first, first + cycles)
    fb = trace.time[first:first + cycles + 1] + trace.phase_error[first:first + cycles + 1]
    return {"phase_error": trace.phase_error[pick], "early": trace.early[pick], "prop": trace.units[pick] - 8,
            "fine": trace.fine[pick], "fb_period": np.diff(fb)}


# simulator side

class FbPin:
    """The model's fb edges driven onto the fb pin at their own times.

    The model keeps its fb transitions in order. A stop can still drop transitions
    that lie ahead of the present time, so the driver looks again after every wait.
    """

    def __init__(self, dut, model_):
        from cocotb.triggers import Event
        self.dut = dut
        self.model = model_
        self.sent = 0
        self.queued = Event()

    def update(self):
        if self.sent > len(self.model.fb_events):
            raise ModelError("the model dropped an fb edge that was already on the pin")
        if self.sent < len(self.model.fb_events):
            self.queued.set()

    async def drive(self):
        from cocotb.simtime import get_sim_time
        from cocotb.triggers import Timer
        while True:
            events = self.model.fb_events
            if self.sent < len(events):
                time, level = events[self.sent]
                wait = int(round(time * 1e12)) - get_sim_time("ps")
                if wait > 0:
                    await Timer(wait, unit="ps")
                    continue
                self.dut.fb.value = level
                self.sent += 1
            else:
                self.queued.clear()
                await self.queued.wait()
                # woken from the main loop's read-only phase, so step off it before writing
                await Timer(1, unit="ps")


def status_word(reg_wr, reg_addr, reg_rdata, last):
    """STATUS as read on this edge: rdata on a read of STATUS, otherwise the last word read,
    since on a write cycle reg_rdata shows the written register."""
    if not reg_wr and reg_addr == STATUS:
        return reg_rdata
    return last


def _thermometer(value):
    if value < 0 or value >> 15 or value & (value + 1):
        raise ModelError(f"{value:#x} is not a thermometer code")
    return bin(value).count("1")


class Harness:
    def __init__(self, dut, params: Parameters, case: dict, keep_dco):
        self.dut = dut
        self.case = case
        used = params if case["noise"] else params.quiet()
        self.model = Model(used, seed=case["seed"], keep_edges=True)
        self.keep_dco = keep_dco
        self.params = used
        self.fb_pin = FbPin(dut, self.model)
        self.status = 0
        self.trace = {key: [] for key in TRACE}
        jitter_rng = np.random.default_rng(case["seed"] + 7919)
        self.ref_noise = case["ref_jitter"] * jitter_rng.standard_normal(case["cycles"])
        self.writes = {}
        for cycle, address, data in case["writes"]:
            at = cycle
            while at in self.writes:
                at += 1
            self.writes[at] = (address, data)
        self.release_cycle = None

    def shift(self, cycle):
        """Reference displacement at the detector: the seeded jitter, steps by cycle of the run,
        and steps by measured cycle after the release, of which the latest holds."""
        total = self.ref_noise[cycle] if cycle < self.ref_noise.size else 0.0
        latest = 0.0
        for step in self.case["ref_steps"]:
            if step[0] == "measured":
                if self.release_cycle is not None and cycle - self.release_cycle - 1 >= step[1]:
                    latest = step[2]
            elif cycle >= step[0]:
                total += step[1]
        return total + latest

    def read(self):
        dut = self.dut
        fine = 32 * _thermometer(dut.fine_t.value.to_unsigned()) + dut.fine_b.value.to_unsigned()
        self.status = status_word(int(dut.reg_wr.value), dut.reg_addr.value.to_unsigned(),
                                  dut.reg_rdata.value.to_unsigned(), self.status)
        status = self.status
        return {
            "band": dut.band.value.to_unsigned(), "fine": fine, "units": _thermometer(dut.prop.value.to_unsigned()),
            "ratio": dut.ratio.value.to_unsigned(),
            "running": int(dut.ring_run.value == 1 and dut.realign.value == 0),
            "lock": int(dut.lock.value), "loss_of_lock": int(dut.loss_of_lock.value),
            "settling": status >> 2 & 1, "cal_fail": status >> 3 & 1,
            "gear": status >> 6 & 3, "gear_index": status >> 8 & 7,
            "integ": dut.u_filter.integ.value.to_unsigned() / (1 << FRAC_BITS),
            "loss_event": int(dut.u_lockdet.loss_event.value),
            "fb_pin": int(dut.fb.value), "cal_fail_reg": int(dut.u_regs.cal_fail.value),
        }

    async def run(self):
        import cocotb
        from cocotb.simtime import get_sim_time
        from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

        dut = self.dut
        case = self.case
        params = self.params
        driver = cocotb.start_soon(self.fb_pin.drive())
        preset = case["preset"]
        fraction_due = False
        early = 0
        for cycle in range(case["cycles"]):
            await RisingEdge(dut.ref_clk)
            await ReadOnly()
            clock = get_sim_time("ps") * 1e-12
            codes = self.read()
            shift = self.shift(cycle)
            reference = clock + shift
            change = clock + params.code_delay
            if case["drift"] and cycle >= case["drift_from"]:
                self.model.params = params.faster(case["drift"] * (cycle - case["drift_from"]))

            self.model.run_to(max(change, self.model.now))
            early = self.model.decide(reference) if self.model.running or self.model.fb_rises else 0
            phase = self.model.phase_error(reference) if self.model.running else math.nan
            new = Codes(codes["band"], codes["fine"], codes["units"], codes["ratio"])
            if codes["running"] and not self.model.running:
                if self.release_cycle is None:
                    self.release_cycle = cycle
                    if preset is not None:
                        fraction_due = True
                release = clock + params.release_delay
                if preset is not None and case["phase"] is not None:
                    release = self.placed_release(clock, new)
                self.model.release(release, new)
            elif not codes["running"] and self.model.running:
                self.model.stop(change)
            else:
                self.model.apply(new, change)
            self.model.run_to(clock + REF_PS * 1e-12)
            self.fb_pin.update()

            codes.update({"time": reference, "shift": shift, "early": early, "phase_error": phase,
                          "fb_count": len(self.model.fb_rises), "fb_model": int(self.model.fb_high(clock)),
                          "fb_near": int(self.model.near_edge(clock) < 1e-12)})
            for key in TRACE:
                self.trace[key].append(codes[key])

            await FallingEdge(dut.ref_clk)
            dut.early.value = early
            if fraction_due:
                fine, fraction = preset[1], preset[2]
                dut.u_filter.integ.value = (fine << FRAC_BITS) + int(round(fraction * (1 << FRAC_BITS)))
                fraction_due = False
            drive_register(dut, self.writes.get(cycle))
        driver.cancel()

    def placed_release(self, clock, codes):
        """Release time that puts the first fb rise phase late of the next reference edge."""
        params = self.params
        period = params.dco.period(codes.band, codes.fine, codes.units)
        first = (params.mmd.restart_edges - 1 + params.start_fraction) * period + params.mmd.fb_delay
        release = clock + REF_PS * 1e-12 + self.case["phase"] - first
        if release < self.model.now:
            raise ModelError("the placed release falls before the model's present time")
        return release

    def save(self, folder):
        arrays = {key: np.asarray(values, dtype=float) for key, values in self.trace.items()}
        dco = self.model.all_dco_edges() if self.keep_dco else np.zeros(0)
        np.savez(Path(folder) / f"{self.case['name']}.npz", out_edges=self.model.output_edges(), dco_edges=dco,
                 **arrays)


def _case_preset_writes(case):
    preset = case["preset"]
    if preset is None:
        return []
    band, fine, _, gear = preset
    return [(PRESET_BAND, band), (PRESET_FINE, fine), (PRESET_GEAR, gear)]


try:
    import cocotb

    @cocotb.test()
    async def model_cases(dut):
        """Every case of MODEL_CASES from reset, its trace written beside the case file."""
        from cocotb.clock import Clock
        from cocotb.triggers import FallingEdge, RisingEdge

        setup = Path(os.environ["MODEL_CASES"])
        data = json.loads(setup.read_text())
        params = Parameters.from_dict(data["params"])
        Clock(dut.ref_clk, REF_PS, unit="ps").start(start_high=False)
        for case in data["cases"]:
            dut.rst_n.value = 0
            dut.reg_wr.value = 0
            dut.reg_addr.value = STATUS
            dut.reg_wdata.value = 0
            dut.early.value = 0
            dut.fb.value = 0
            for _ in range(3):
                await RisingEdge(dut.ref_clk)
            await FallingEdge(dut.ref_clk)
            dut.rst_n.value = 1

            # preset registers ahead of the case's own writes, and enable last
            writes = [(0, address, value) for address, value in _case_preset_writes(case)]
            for cycle, address, value in case["writes"]:
                writes.append((cycle, address, value))
            if case["preset"] is not None:
                writes.append((0, CTRL, 0b11))
            case = dict(case, writes=writes)
            harness = Harness(dut, params, case, data["keep_dco"])
            await harness.run()
            harness.save(setup.parent)
except ImportError:
    pass
