"""Lock detector thresholds from long noisy tracking runs of the model, and their record (make tune)."""

import argparse
import json
import math
import os
import re
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from nookclock import model, model_cocotb, modelbench, spice, tracking
from nookclock.measure import MeasureError
from nookclock.model import REF_PERIOD
from nookclock.spice import SimulationError, say

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "doc" / "lock-thresholds.md"

CORNERS = ("tt", "ss", "ff")
# (ratio, seed) of each run at a corner; the model bench's runs use seeds below 1000
RUNS = ((24, 7001), (24, 7002), (24, 7003), (24, 7004), (16, 7011), (16, 7012))
CYCLES = 150_000
SETTLE = 1000
WINDOWS = (32, 64)
LOSS_WINDOW = tracking.LOSS_WINDOW

# A loss of lock in tracking is a false alarm, and the design allows fewer than one in 1 ms. Each of the
# two loss tests is set for a hundredth of that, because the longest runs of equal decisions come from
# rare slew-limited swings of the phase, fewer than the tuning runs can show. A failed lock window only
# delays the lock flag, so its bound is set for one window in a hundred.
ALARM_RATE = 0.01
LOCK_FAILURE = 0.01
CYCLES_PER_MS = 1e-3 / REF_PERIOD

OPEN = tracking.open_thresholds(max(WINDOWS))


@dataclass
class Run:
    corner: str
    ratio: int
    seed: int
    cycles: int
    folder: str
    cpu: float = 0.0
    phase_rms: float = math.nan
    restarts: int = 0
    band: int = 0
    lock: dict = field(default_factory=dict)
    loss: list = field(default_factory=list)
    slew: list = field(default_factory=list)
    reused: bool = False


def cpu_now():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def track(params_path, run: Run, reuse=False):
    """One tracking run with the thresholds open, reduced to its window statistics, which are
    kept in the run's folder. With reuse, the statistics kept by an earlier run of the same case
    are read instead."""
    saved = Path(run.folder) / "windows.json"
    if reuse and saved.exists():
        kept = Run(**json.loads(saved.read_text()))
        if (kept.corner, kept.ratio, kept.seed, kept.cycles) == (run.corner, run.ratio, run.seed, run.cycles):
            kept.lock = {int(window): values for window, values in kept.lock.items()}
            kept.reused = True
            return kept
    start = cpu_now()
    params = model.Parameters.load(params_path)
    case = modelbench.tracking_case(params, "track", run.cycles, run.seed, ratio=run.ratio)
    trace = model_cocotb.run(params, [case], run.folder, logic=OPEN)[0]
    release = int(np.argmax(trace.running > 0))
    run.restarts = int(np.count_nonzero(np.diff(trace.running[release:]) > 0))
    begin = release + 1 + SETTLE
    run.band = int(trace.band[begin])
    run.phase_rms = float(np.nanstd(trace.phase_error[begin:]))
    if run.restarts == 0:
        for window in WINDOWS:
            found = tracking.window_statistics(trace.early[begin:], trace.integ[begin:], trace.band[begin:], window)
            run.lock[window] = found.lock.tolist()
            run.loss, run.slew = found.loss.tolist(), found.slew.tolist()
    run.cpu = cpu_now() - start
    saved.write_text(json.dumps({key: value for key, value in asdict(run).items() if key != "reused"}))
    return run


@dataclass
class Choice:
    name: str
    value: int
    corner: str
    tails: dict
    chance: float
    rule: str


def choose(runs, lock_window):
    """Each threshold at the worst corner's fitted level, from the tails pooled over a corner's runs."""
    choices = {}
    plan = [("LOCK_DSUM", lambda run: run.lock[lock_window], 2, LOCK_FAILURE,
             f"one failed {lock_window}-cycle lock window in {round(1 / LOCK_FAILURE)}"),
            ("DSUM_LIMIT", lambda run: run.loss, 1, ALARM_RATE * LOSS_WINDOW / CYCLES_PER_MS,
             f"{ALARM_RATE} false alarms in 1 ms"),
            ("SLEW_LIMIT", lambda run: run.slew, 1, ALARM_RATE * LOSS_WINDOW / CYCLES_PER_MS,
             f"{ALARM_RATE} false alarms in 1 ms")]
    for name, pick, step, chance, rule in plan:
        tails = {}
        for corner in CORNERS:
            values = [value for run in runs if run.corner == corner for value in pick(run)]
            if values:
                tails[corner] = tracking.fit_tail(values, step)
        if not tails:
            raise MeasureError(f"no tracking windows to set {name} from")
        levels = {corner: tail.level(chance) for corner, tail in tails.items()}
        corner = max(levels, key=levels.get)
        choices[name] = Choice(name, levels[corner], corner, tails, chance, rule)
    return choices


# record

def table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def record(runs, choices, other, gear, lock_window, sources):
    total = sum(run.cpu for run in runs)
    text = ["# Lock detector thresholds", "",
            "Generated by `make tune` (nookclock/tune.py) from tracking runs of the loop model with its device "
            "noise on. Do not edit it by hand; run the target again after a change to the tracking gear, the "
            "lock detector or the model.", "",
            f"Every run is a preset start in the tracking gear at its reset setting (kick {gear[0]} prop units, "
            f"integral shift {gear[1]}), with fb placed on the detector's flip point and the lock detector's "
            f"thresholds held open, so that no test fires. The first {SETTLE} cycles after the release are left "
            "out. The runs took " f"{total:.0f} CPU s in all."
            + (" The statistics of the runs were read back from their folders, where an earlier run of the target "
               "with the same RTL and model kept them." if any(run.reused for run in runs) else ""), "",
            "## Model parameters", ""]
    text += table(["Corner", "Parameters"], [(corner, f"`{path}`") for corner, path in sources.items()])
    text += ["", "## Runs", ""]
    rows = []
    for run in runs:
        rows.append((run.corner, run.ratio, run.seed, run.cycles, run.band, f"{run.phase_rms * 1e12:.2f}",
                     run.restarts, max(run.lock.get(lock_window, [0])), max(run.loss, default=0),
                     max(run.slew, default=0), f"{run.cpu:.0f}", f"`{run.folder}`"))
    text += table(["Corner", "N", "Seed", "Cycles", "Band", "Phase rms (ps)", "Restarts",
                   f"Largest {lock_window}-cycle sum", "Largest 256-cycle sum", "Largest slew (LSB)", "CPU s",
                   "Folder"], rows)
    text += ["", "## Tail fits", "",
             f"Window maxima of all runs at a corner are pooled, and a geometric tail is fitted by maximum "
             f"likelihood to those above the {1 - tracking.TAIL_SHARE:.0%} quantile. The level is taken with the "
             f"tail's mean excess raised by {tracking.CONFIDENCE} standard errors (one-sided 90%), and each "
             "threshold is the worst corner's level. A Gaussian tail falls faster than a geometric one, so the "
             "extrapolation errs toward a higher threshold.", ""]
    rows = []
    named = [(f"{choice.name} ({lock_window}-cycle window)" if name == "LOCK_DSUM" else name, choice)
             for name, choice in choices.items()]
    named += [(f"LOCK_DSUM ({window}-cycle window)", choice) for window, choice in other.items()]
    for name, choice in named:
        for corner, tail in choice.tails.items():
            rows.append((name, corner, tail.count, tail.largest, tail.start, f"{tail.share:.3f}",
                         f"{tail.q:.3f}", f"{tail.q_high:.3f}", f"{choice.chance:.2e}", tail.level(choice.chance)))
    text += table(["Threshold", "Corner", "Windows", "Largest", "Tail from", "Share above", "q", "q high",
                   "Chance a window", "Level"], rows)
    text += ["", "## Chosen", ""]
    rows = []
    for choice in choices.values():
        tail = choice.tails[choice.corner]
        window = lock_window if choice.name == "LOCK_DSUM" else LOSS_WINDOW
        rate = tail.exceedance(choice.value) * CYCLES_PER_MS / window
        unit = "failed windows" if choice.name == "LOCK_DSUM" else "false alarms"
        over = sum(np.count_nonzero(np.asarray(run.lock[lock_window] if choice.name == "LOCK_DSUM"
                                               else run.loss if choice.name == "DSUM_LIMIT" else run.slew)
                                    > choice.value) for run in runs if run.restarts == 0)
        rows.append((choice.name, choice.value, choice.rule, choice.corner,
                     f"{tail.exceedance(choice.value):.2e} a window, {rate:.3g} {unit} in 1 ms", over))
    text += table(["Parameter", "Chosen", "Set for", "Worst corner", "Fitted at the chosen value",
                   "Windows over it in the runs"], rows)
    text += ["", f"LOCK_WINDOW is {lock_window} cycles in nc_ctrl. Lock is asserted at the end of the first "
             f"{lock_window}-cycle window in tracking whose decision sum stays within ±LOCK_DSUM, so it qualifies "
             f"{lock_window} cycles ({lock_window * REF_PERIOD * 1e6:.3f} us) after tracking begins unless that "
             "window fails, and each failed window adds as many cycles."]
    for window, choice in other.items():
        usable = choice.value < window
        text += ["", f"A {window}-cycle lock window would need a bound of {choice.value} for the same rule (worst "
                 f"corner {choice.corner})" + (", which still leaves a test." if usable else
                                               f", which no sum of {window} decisions can exceed, so it would not "
                                               "test the phase at all.")]
    return "\n".join(text) + "\n"


def recorded(path=RECORD):
    """The reset setting and the chosen thresholds that a record states."""
    text = Path(path).read_text()
    gear = re.search(r"reset setting \(kick (\d+) prop units, integral shift (\d+)\)", text)
    window = re.search(r"LOCK_WINDOW is (\d+) cycles", text)
    chosen = dict(re.findall(r"^\| (LOCK_DSUM|DSUM_LIMIT|SLEW_LIMIT) \| (\d+) \|", text, flags=re.MULTILINE))
    if gear is None or window is None or len(chosen) != 3:
        raise MeasureError(f"{path} is not a record of nookclock.tune")
    values = {name: int(value) for name, value in chosen.items()}
    values["LOCK_WINDOW"] = int(window.group(1))
    return (int(gear.group(1)), int(gear.group(2))), values


# target

def corner_parameters(corner, given, out, netlists):
    if corner in given:
        return given[corner]
    arguments = argparse.Namespace(corner=corner, out=str(out / f"fits_{corner}"), netlists=netlists)
    setup = spice.bench_setup(arguments)
    params = modelbench.fit_corner(setup)
    path = setup.folder / f"model_{corner}.json"
    params.save(path)
    return str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nookclock.tune")
    parser.add_argument("--out", required=True, help="folder of the runs")
    parser.add_argument("--params", action="append", default=[], metavar="CORNER=FILE",
                        help="model parameters saved by the model bench, instead of fitting them here")
    parser.add_argument("--netlists", default=str(ROOT / "build" / "netlist"))
    parser.add_argument("--jobs", type=int, default=2, help="runs at a time, one thread each")
    parser.add_argument("--record", default=str(RECORD))
    parser.add_argument("--reuse", action="store_true", help="read the statistics that earlier runs in --out kept, for the same RTL and model")
    arguments = parser.parse_args(argv)
    for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
        os.environ[name] = "1"
    out = Path(arguments.out).resolve()
    start = cpu_now()
    try:
        given = dict(item.split("=", 1) for item in arguments.params)
        if set(given) - set(CORNERS):
            raise SimulationError(f"--params names a corner outside {CORNERS}")
        sources = {corner: corner_parameters(corner, given, out, arguments.netlists) for corner in CORNERS}
        gear = tracking.reset_gear()
        found = tracking.lock_thresholds()
        runs = [Run(corner, ratio, seed, CYCLES, str(out / f"{corner}_{ratio}_{seed}"))
                for corner in CORNERS for ratio, seed in RUNS]
        with ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
            runs = list(pool.map(track, [sources[run.corner] for run in runs], runs, [arguments.reuse] * len(runs)))
        for run in runs:
            say(f"# {run.corner} N = {run.ratio} seed {run.seed}: {run.restarts} restarts, phase "
                f"{run.phase_rms * 1e12:.2f} ps rms, {run.cpu:.0f} CPU s")
        slipped = [f"{run.corner} N = {run.ratio} seed {run.seed}" for run in runs if run.restarts]
        if slipped:
            raise MeasureError(f"the tracking gear restarted the ring with the thresholds open ({', '.join(slipped)})")
        lock_window = found["LOCK_WINDOW"]
        choices = choose(runs, lock_window)
        other = {window: choose(runs, window)["LOCK_DSUM"] for window in WINDOWS if window != lock_window}
        text = record(runs, choices, other, gear, lock_window, sources)
    except (SimulationError, MeasureError, model.ModelError, OSError, RuntimeError) as fault:
        return spice.stopped(f"tune stopped: {fault}", start)
    Path(arguments.record).write_text(text)
    for choice in choices.values():
        say(f"{choice.name} = {choice.value}")
    mismatched = [name for name, choice in choices.items() if found[name] != choice.value]
    say(f"# record in {arguments.record}" + (f"; nc_ctrl differs in {', '.join(mismatched)}" if mismatched else ""))
    say(f"cpu_s = {cpu_now() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
