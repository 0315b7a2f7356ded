"""iref bench: nc_iref into the stopped DCO, after its operating point, a supply dip, a low-supply enable and a supply ramp."""

import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from nookclock import measure, spice
from nookclock.measure import MeasureError
from nookclock.spice import SimulationError, say

ROOT = Path(__file__).resolve().parents[2]
DECK = Path(__file__).resolve().parent / "iref.sp"

NS = 1e-9
EDGE = 20e-12
LOW_SUPPLY = 0.665
DIP_SUPPLY = 0.60
RAMP = 1e-6
WINDOW = 10 * NS
TOLERANCE = 0.02
SWEEP_START = 0.05
WARM_TEMP = 25
TEMP_STEP = 5
SWEEP_STEP = 0.005
PROBES = ("i(vprobe_p)", "i(vprobe_n)")
SAVED = "v(vdd) v(en) v(vbp) v(vbn) i(vprobe_p) i(vprobe_n)"

# schedule
DISABLE = 5 * NS
CLEAN_ENABLE = 55 * NS
LOW_REFERENCE = 155 * NS
DIP = 205 * NS
DIP_RETURN = 265 * NS
LOW_DISABLE = 385 * NS
LOW_ENABLE = 435 * NS
LOW_RETURN = 535 * NS
COLLAPSE = 585 * NS
RAMP_START = 645 * NS
STOP = RAMP_START + RAMP + 100 * NS





def window_mean(time, value, end, width=WINDOW):
    """Mean of value over the width that ends at end."""
    return measure.window_mean(time, value, end - width, end)


def settling_time(time, value, start, end, final, tolerance=TOLERANCE):
    """Time from start until value last leaves final within tolerance (relative) before end.

    Zero when value stays inside from start on. A value still outside at end has
    not settled, which fails.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("settling_time: time and value must be flat, of equal length, with two samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("settling_time: samples that are not finite")
    if not final or not np.isfinite(final):
        raise MeasureError(f"settling_time: a final value of {final} gives no relative band")
    if start < time[0] or end > time[-1] or end <= start:
        raise MeasureError(f"settling_time: span {start:.6g} to {end:.6g} s lies outside the run")
    inside = (time >= start) & (time <= end)
    span_time = np.concatenate(([start], time[inside], [end]))
    span_value = np.interp(span_time, time, value)
    outside = np.abs(span_value / final - 1) > tolerance
    if outside[-1]:
        raise MeasureError(f"settling_time: still outside {tolerance:.1%} of {final:.6g} at {end:.6g} s")
    if not outside.any():
        return 0.0
    last = np.flatnonzero(outside)[-1]
    # interpolate the exit from the band between the last sample outside and the next
    low, high = span_time[last], span_time[last + 1]
    error_low = abs(span_value[last] / final - 1) - tolerance
    error_high = abs(span_value[last + 1] / final - 1) - tolerance
    leave = low + (high - low) * error_low / (error_low - error_high)
    return float(leave - start)


def relative_error(value, reference):
    if not reference or not np.isfinite(reference) or not np.isfinite(value):
        raise MeasureError(f"relative_error: cannot compare {value} with {reference}")
    return float(value / reference - 1)


def worst(errors):
    """The entry of largest magnitude, sign kept, as (name, value)."""
    if not errors:
        raise MeasureError("worst: no errors to compare")
    name = max(errors, key=lambda key: abs(errors[key]))
    return name, errors[name]


def schedules(vdd):
    """PWL points of the supply and the enable source for one run."""
    supply = [(0, vdd), (LOW_REFERENCE, vdd), (LOW_REFERENCE + 10 * NS, LOW_SUPPLY),
              (DIP, LOW_SUPPLY), (DIP + 10 * NS, DIP_SUPPLY), (DIP_RETURN - 20 * NS, DIP_SUPPLY), (DIP_RETURN, vdd),
              (LOW_DISABLE, vdd), (LOW_DISABLE + 10 * NS, LOW_SUPPLY), (LOW_RETURN, LOW_SUPPLY),
              (LOW_RETURN + 10 * NS, vdd), (COLLAPSE, vdd), (COLLAPSE + 20 * NS, 0), (RAMP_START, 0),
              (RAMP_START + RAMP, vdd), (STOP, vdd)]
    enable = [(0, vdd), (DISABLE, vdd), (DISABLE + EDGE, 0), (CLEAN_ENABLE, 0), (CLEAN_ENABLE + EDGE, vdd),
              (LOW_REFERENCE, vdd), (LOW_REFERENCE + 10 * NS, LOW_SUPPLY),
              (DIP, LOW_SUPPLY), (DIP + 10 * NS, DIP_SUPPLY), (DIP_RETURN - 20 * NS, DIP_SUPPLY), (DIP_RETURN, vdd),
              (LOW_DISABLE, vdd), (LOW_DISABLE + EDGE, 0), (LOW_ENABLE, 0), (LOW_ENABLE + EDGE, LOW_SUPPLY),
              (LOW_RETURN, LOW_SUPPLY), (LOW_RETURN + 10 * NS, vdd), (COLLAPSE, vdd), (COLLAPSE + 20 * NS, 0),
              (RAMP_START, 0), (RAMP_START + RAMP, vdd), (STOP, vdd)]
    return [pwl(points) for points in (supply, enable)]


def pwl(points):
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise SimulationError("PWL times must rise strictly")
    return "pwl(" + " ".join(f"{time:.9g} {value:.6g}" for time, value in points) + ")"


@dataclass
class Bench:
    corner: str
    vdd: float
    temp: float
    folder: Path
    header: Path
    netlist: Path


def bench_from_environment(arguments):
    run = spice.bench_setup(arguments)
    return Bench(run.corner, run.vdd, run.temp, run.folder, run.header, run.netlist)


def write_deck(bench, name, analyses, sources, nodesets=""):
    supply, enable = sources
    text = spice.fill(DECK.read_text(), {"HEADER": bench.header, "NETLIST": bench.netlist, "ROOT": ROOT,
                                         "NODESETS": nodesets, "SUPPLY": supply, "ENABLE": enable,
                                         "ANALYSES": analyses})
    path = bench.folder / f"{name}.sp"
    path.write_text(text)
    return path


# Gmin stepping warns of a singular matrix at the devices' floating thermal nodes and
# then converges, so that warning alone is not trouble here. A failed analysis still is.
TROUBLE = re.compile(spice.TROUBLE.pattern.replace("|singular matrix", ""), spice.TROUBLE.flags)


def run(deck, folder):
    """Run one deck in batch mode, and return its log text."""
    log = folder / (deck.stem + ".log")
    with open(log, "w") as handle:
        result = subprocess.run([spice.NGSPICE, "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"{deck.name}: ngspice exited with {result.returncode}, see {log}")
    trouble = TROUBLE.search(text)
    if trouble:
        raise SimulationError(f"{deck.name}: {trouble.group(0).strip()} (see {log})")
    return text


def last_point(folder, name):
    """The last point of a DC sweep as nodesets, and its sweep value."""
    point = spice.read_raw(folder / f"{name}.raw")
    if "v-sweep" in point:
        swept = point.pop("v-sweep")
    elif "temp-sweep" in point:
        swept = point.pop("temp-sweep")
    else:
        raise SimulationError(f"{name}: no sweep vector")
    nodesets = "\n".join(f".nodeset v({node})={value[-1]:.9g}" for node, value in point.items()
                         if "#" not in node and not node.startswith("i(") and node not in ("vdd", "vss", "ens"))
    return nodesets, float(swept[-1])


def operating_point(bench):
    """The corner's operating point with enable high, and the transient from it.

    Newton from a zero start, and ngspice's stepping after it, fail on this deck at
    some corners (NaN on every node, every time at -40 C). So the supply is first
    swept up from 50 mV at 25 C, then the temperature is swept to the corner's, and
    the last point is given as a nodeset to the corner's own operating point. The
    supply sweep is a slow power-up, so a cell with a stuck state lands in it.
    """
    steady = (f"dc {bench.vdd}", f"dc {bench.vdd}")
    sweep = write_deck(bench, "iref_sweep", f"option temp={WARM_TEMP}\n"
                       f"dc vsup {SWEEP_START} {bench.vdd} {SWEEP_STEP}\nwrite iref_sweep.raw", steady)
    run(sweep, bench.folder)
    nodesets, swept = last_point(bench.folder, "iref_sweep")
    if abs(swept - bench.vdd) > 1e-6:
        raise SimulationError(f"the supply sweep ended at {swept} V")
    step = TEMP_STEP if bench.temp >= WARM_TEMP else -TEMP_STEP
    cool = write_deck(bench, "iref_temp", f"dc temp {WARM_TEMP} {bench.temp} {step}\nwrite iref_temp.raw", steady, nodesets)
    run(cool, bench.folder)
    nodesets, swept = last_point(bench.folder, "iref_temp")
    if abs(swept - bench.temp) > 1e-6:
        raise SimulationError(f"the temperature sweep ended at {swept} C")
    op = write_deck(bench, "iref_op", f"op\nwrite iref_op.raw {SAVED}", steady, nodesets)
    run(op, bench.folder)
    tran = write_deck(bench, "iref", f"tran 0.1n {STOP:.9g} 0 1n\nwrite iref_tran.raw {SAVED}",
                      schedules(bench.vdd), nodesets)
    run(tran, bench.folder)
    op = spice.read_raw(bench.folder / "iref_op.raw")
    tran = spice.read_raw(bench.folder / "iref_tran.raw")
    spice.check_reached(tran, STOP, "iref transient")
    for name in (*PROBES, "vbp", "vbn"):
        if name not in op or name not in tran:
            raise SimulationError(f"no vector {name} in the iref run")
    return op, tran


def figures(op, tran, vdd):
    time = tran["time"]

    def at(name, end):
        return window_mean(time, tran[name], end)

    clean_end = LOW_REFERENCE
    low_end = LOW_RETURN
    clean = {name: at(name, clean_end) for name in PROBES}
    low_reference = {name: at(name, DIP) for name in PROBES}
    cases = {
        "op": ({name: float(op[name][0]) for name in PROBES}, clean),
        "dip": ({name: at(name, LOW_DISABLE) for name in PROBES}, clean),
        "low_enable": ({name: at(name, low_end) for name in PROBES}, low_reference),
        "ramp": ({name: at(name, STOP) for name in PROBES}, clean),
    }
    errors = {}
    for case, (values, reference) in cases.items():
        for name in PROBES:
            side = "p" if name.endswith("_p)") else "n"
            errors[f"{case}_{side}"] = relative_error(values[name], reference[name])

    settle = {}
    for label, start, end, final in (("clean", CLEAN_ENABLE, clean_end, clean),
                                     ("low_enable", LOW_ENABLE, low_end, {name: at(name, low_end) for name in PROBES})):
        settle[label] = max(settling_time(time, tran[name], start, end, final[name]) for name in PROBES)

    return {
        "clean": clean,
        "errors": errors,
        "settle": settle,
        "vbp": at("vbp", clean_end),
        "vbn": at("vbn", clean_end),
        "vsg": vdd - at("vbp", clean_end),
        "supply": relative_error(low_reference[PROBES[0]], clean[PROBES[0]]),
    }


def main(argv=None):
    arguments = spice.bench_arguments("benches/iref/iref.py", argv)

    cpu_start = spice.child_cpu_seconds()
    try:
        bench = bench_from_environment(arguments)
        say(f"# iref bench at corner {bench.corner}, vdd {bench.vdd} V, in {bench.folder}")
        op, tran = operating_point(bench)
        result = figures(op, tran, bench.vdd)
    except (SimulationError, MeasureError, OSError) as fault:
        say(f"# iref bench stopped: {fault}")
        say(f"cpu_s = {spice.child_cpu_seconds() - cpu_start:.1f}")
        return 1

    name, value = worst(result["errors"])
    for case, error in result["errors"].items():
        say(f"# {case}: {error * 100:+.3f}% against its reference")
    say(f"# bias_error_pct: worst relative error of a probe current ({name}), operating point, dip to "
        f"{DIP_SUPPLY} V, enable at {LOW_SUPPLY} V and a {RAMP * 1e6:.0f} us supply ramp")
    say(f"bias_error_pct = {abs(value) * 100:.3f}")
    say(f"# settle_ns: last exit from {TOLERANCE:.0%} of the final probe currents after enable, at "
        f"{bench.vdd} V ({result['settle']['clean'] / NS:.2f} ns) and at {LOW_SUPPLY} V "
        f"({result['settle']['low_enable'] / NS:.2f} ns)")
    say(f"settle_ns = {max(result['settle'].values()) / NS:.2f}")
    say(f"probe_p_ua = {result['clean'][PROBES[0]] * 1e6:.4f}")
    say(f"probe_n_ua = {result['clean'][PROBES[1]] * 1e6:.4f}")
    say(f"vbp_v = {result['vbp']:.4f}")
    say(f"vsg_v = {result['vsg']:.4f}")
    say(f"vbn_v = {result['vbn']:.4f}")
    say(f"# supply_pct: pmos probe current at {LOW_SUPPLY} V against {bench.vdd} V, from the running state")
    say(f"supply_pct = {result['supply'] * 100:.3f}")
    say(f"cpu_s = {spice.child_cpu_seconds() - cpu_start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
