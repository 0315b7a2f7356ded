"""Fine DAC bench: monotonicity and bit weights of nc_fine_load from one DC sweep of its codes."""

import sys
from pathlib import Path

import numpy as np

from nookclock import spice
from nookclock.deck import (ENABLE, LINE_EDGE, RAMP, SETTLE_LENGTH, SETTLED_VBP, DesignFailure, bias_windows,
                            reference_state, settled_change)
from nookclock.measure import MeasureError
from nookclock.spice import SimulationError, say

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "dac" / "sweep.sp"

CODES = 512
UNITS = 15
FINE_AT = 256
UNITS_AT = 8
STEP = 0.125
# At ff the prop lines' ramps over an eighth of a count still sent Newton back to source stepping at
# most prop switchings, and one of those failed, so the short prop sweep runs in 32nds.
PROP_STEP = 0.03125
BITS = 5
UNIT = 1 << BITS
BEND_ORDER = 6

# rshunt gives the start-up a path at every node at -40 C
OPTIONS = ".option method=trap reltol=1e-4 chgtol=1e-16 rshunt=1e10"
SWEEP_OPTIONS = ".option rshunt=1e10"
STARTUP_STEP = "100p"
STARTUP_STOP = ENABLE + SETTLE_LENGTH


# code lines

def binary_bit(k):
    return lambda code: f"(floor({code}/{2 ** k})-2*floor({code}/{2 ** (k + 1)}))"


def thermometer_bit(k, divide):
    return lambda code: f"u(floor({code}/{divide})-{k}-0.5)"


def ramp_level(variable, bit):
    """Line level that is bit(c) at every whole c and changes linearly over the middle half between.

    A code line that jumps by the full supply at one sweep point left Newton
    without a solution, so each line moves over a few sweep points instead.
    """
    low = bit(f"floor({variable})")
    high = bit(f"(floor({variable})+1)")
    ramp = f"min(max(({variable}-floor({variable})-0.25)*2,0),1)"
    return f"v(vdd)*({low}+({high}-{low})*{ramp})"


def line_expressions():
    """Level of every code line as a function of v(code) and v(units), in the logic's code meaning."""
    lines = {}
    for k in range(15):
        lines[f"fine_t{k}"] = ramp_level("v(code)", thermometer_bit(k, UNIT))
    for k in range(BITS):
        lines[f"fine_b{k}"] = ramp_level("v(code)", binary_bit(k))
    for k in range(15):
        lines[f"prop{k}"] = ramp_level("v(units)", thermometer_bit(k, 1))
    return lines


def line_sources():
    """Code lines through their source impedance, each at the supply's level, so they follow a ramp."""
    out = []
    for name, expression in line_expressions().items():
        out.append(f"B_{name} s_{name} vss V={expression}")
        out.append(f"R_{name} s_{name} {name} {{1k*rfac}}")
        out.append(f"Cw_{name} {name} vss {{0.5f*cfac}}")
    return "\n".join(out)


def code_ports():
    return " ".join([f"fine_t{k}" for k in range(14, -1, -1)] + [f"fine_b{k}" for k in range(BITS - 1, -1, -1)]
                    + [f"prop{k}" for k in range(14, -1, -1)])


# measurement

def at_whole_codes(sweep, values, count):
    """Values at the sweep points 0, 1, ... count-1, which must all be there and in order."""
    sweep = np.asarray(sweep, dtype=float)
    values = np.asarray(values, dtype=float)
    if sweep.ndim != 1 or sweep.shape != values.shape:
        raise MeasureError("sweep and values must be flat and of equal length")
    if not (np.all(np.isfinite(sweep)) and np.all(np.isfinite(values))):
        raise MeasureError("sweep points or values that are not finite")
    whole = np.abs(sweep - np.round(sweep)) < 1e-6
    codes = np.round(sweep[whole]).astype(int)
    if codes.size != count or np.any(codes != np.arange(count)):
        raise MeasureError(f"the sweep does not hold every code from 0 to {count - 1} once and in order")
    return values[whole]


def step_ratios(current):
    """Each code step as a share of the mean step, positive when the current falls as the code rises.

    A higher code slows the DCO, so the helper current must fall. A step the
    other way is negative, and a DAC that runs backwards gives negative shares.
    """
    current = np.asarray(current, dtype=float)
    if current.ndim != 1 or current.size < 2:
        raise MeasureError("need at least two codes")
    if not np.all(np.isfinite(current)):
        raise MeasureError("currents that are not finite")
    mean = (current[0] - current[-1]) / (current.size - 1)
    if mean == 0:
        raise MeasureError("the DAC current does not move over the codes")
    return (current[:-1] - current[1:]) / abs(mean)


def worst_step(currents):
    """Worst step share over several helpers: (share, lower code of the step, helper name)."""
    if not currents:
        raise MeasureError("no helper currents")
    found = []
    for name, current in currents.items():
        ratios = step_ratios(current)
        code = int(np.argmin(ratios))
        found.append((float(ratios[code]), code, name))
    return min(found)


def bit_weights(current, order=BEND_ORDER):
    """Current step of bit 0 to bit 4 and of a thermometer unit, from a least-squares fit over every code.

    The helpers bend the DAC sum smoothly (a helper gains less per microamp at
    high current), so a polynomial in the code of the given order takes the bend
    out and leaves the weights of the DAC itself.
    """
    current = np.asarray(current, dtype=float)
    if current.shape != (CODES,):
        raise MeasureError(f"need {CODES} codes, got {current.size}")
    if not np.all(np.isfinite(current)):
        raise MeasureError("currents that are not finite")
    codes = np.arange(CODES)
    columns = [-(codes >> k & 1).astype(float) for k in range(BITS)] + [-(codes >> BITS).astype(float)]
    position = (codes - (CODES - 1) / 2) / ((CODES - 1) / 2)
    columns += [np.ones(CODES)] + [position ** power for power in range(2, order + 1)]
    solution, *_ = np.linalg.lstsq(np.array(columns).T, current, rcond=None)
    return [float(weight) for weight in solution[:BITS + 1]]


def local_bit0(current, code):
    """Mean bit-0 step over the 64 codes around code."""
    current = np.asarray(current, dtype=float)
    start = max(0, min(code - UNIT, CODES - 2 * UNIT))
    low = np.arange(start, start + 2 * UNIT, 2)
    return float(np.mean(current[low] - current[low + 1]))


def prop_unit(current):
    """Mean current step of one prop unit over the 15 units."""
    current = np.asarray(current, dtype=float)
    if current.size != UNITS + 1:
        raise MeasureError(f"need {UNITS + 1} prop counts, got {current.size}")
    return float((current[0] - current[-1]) / UNITS)


def helper_currents(vectors):
    """Falling- and rising-edge helper currents, each positive when the helper drives node."""
    for name in ("v-sweep", "i(vfall)", "i(vrise)"):
        if name not in vectors:
            raise SimulationError(f"no vector {name} in the sweep")
    return vectors["v-sweep"], {"fall": -vectors["i(vfall)"], "rise": vectors["i(vrise)"]}


def figures(fine_vectors, prop_vectors):
    sweep, raw = helper_currents(fine_vectors)
    currents = {name: at_whole_codes(sweep, value, CODES) for name, value in raw.items()}
    for name, current in currents.items():
        if current[0] <= 0:
            raise MeasureError(f"the {name} helper does not drive node at code 0")
    units_sweep, raw_prop = helper_currents(prop_vectors)
    prop_currents = {name: at_whole_codes(units_sweep, value, UNITS + 1) for name, value in raw_prop.items()}

    ratio, code, edge = worst_step(currents)
    total = currents["fall"] + currents["rise"]
    weights = bit_weights(total)
    prop_total = prop_currents["fall"] + prop_currents["rise"]
    wrong = max(int(np.sum(step_ratios(current) < 0)) for current in currents.values())
    result = {
        "worst_step_ratio": ratio,
        "worst_step_code": code,
        "wrong_way_steps": wrong,
        "max_step_ratio": max(float(np.max(step_ratios(current))) for current in currents.values()),
    }
    for k in range(1, BITS):
        result[f"bit{k}"] = weights[k] / weights[0]
    result["unit"] = weights[BITS] / weights[0]
    result["prop_unit"] = prop_unit(prop_total) / local_bit0(total, FINE_AT)
    result["helper_ua"] = float(total[0] * 1e6)
    result["lsb_na"] = float((total[0] - total[-1]) / (CODES - 1) * 1e9)
    return result, edge


# bench

def run_deck(name, folder, values):
    deck = folder / f"{name}.sp"
    deck.write_text(spice.fill(TEMPLATE.read_text(), values))
    (folder / f"{name}.raw").unlink(missing_ok=True)
    spice.run_ngspice(deck, folder)
    return spice.read_raw(folder / f"{name}.raw")


def start_up(name, folder, values, code, units):
    """Supply ramp with the lines following it, then enable, at the first point of a sweep.

    The DC sweep finds no operating point of its own at ff, where the reference's
    core folds back under gmin stepping, so each sweep starts from this state.
    """
    values = dict(values, OPTIONS=OPTIONS, NODESETS="", SUPPLY=f"PWL(0 0 {RAMP:.9g} {{vdd}})",
                  HALF=f"PWL(0 0 {RAMP:.9g} {{vdd/2}})", FINE_AT=code, UNITS_AT=units,
                  ENABLE=f"PWL(0 0 {ENABLE:.9g} 0 {ENABLE + LINE_EDGE:.9g} {{vdd}})",
                  ANALYSES=f"tran 0.1n {STARTUP_STOP:.9g} 0 {STARTUP_STEP}\nwrite {name}.raw")
    vectors = run_deck(name, folder, values)
    spice.check_reached(vectors, STARTUP_STOP, name)
    point = {node: float(value[-1]) for node, value in vectors.items() if node != "time"}
    reference_state(point, bias_windows(values["HEADER"], values["NETLIST"], folder))
    change = settled_change(vectors["time"], vectors["vbp"], STARTUP_STOP)
    if abs(change) > SETTLED_VBP:
        raise DesignFailure(f"{name}: vbp still moves {change * 1e6:+.1f} uV at the end of the start-up")
    held = ("vdd", "vss", "code", "units", "node_fall", "node_rise")
    return {node: value for node, value in point.items()
            if "#" not in node and not node.startswith(("i(", "s_")) and node not in held}


def sweep(name, folder, values, code, units, swept, count, step):
    """One DC sweep from the start-up state of its first point, checked for the reference's state there."""
    start = start_up(f"{name}_start", folder, values, code, units)
    saved = "i(vfall) i(vrise) v(vbp) v(vbn) v(xiref.sn)"
    values = dict(values, OPTIONS=SWEEP_OPTIONS, SUPPLY="{vdd}", HALF="{vdd/2}", ENABLE="{vdd}",
                  FINE_AT=code, UNITS_AT=units,
                  NODESETS="\n".join(f".nodeset v({node})={value:.9g}" for node, value in start.items()),
                  ANALYSES=f"dc {swept} 0 {count - 1} {step}\nwrite {name}.raw {saved}")
    vectors = run_deck(name, folder, values)
    reference_held(vectors, bias_windows(values["HEADER"], values["NETLIST"], folder))
    return vectors, start


def reference_held(vectors, windows):
    """Fail unless nc_iref stays in its running state at every point of a sweep.

    A point that falls back to source stepping could land the reference in another state.
    """
    nodes = list(windows)
    missing = [node for node in nodes if node not in vectors]
    if missing or not nodes or vectors[nodes[0]].size == 0:
        raise SimulationError(f"no reference nodes {', '.join(missing) or 'at all'} in the sweep")
    for index in range(vectors[nodes[0]].size):
        reference_state({node: vectors[node][index] for node in nodes}, windows)


def run_sweep(corner, folder, header, netlist):
    """The fine sweep at the rest prop count, and the prop sweep at FINE_AT."""
    values = {"HEADER": header, "NETLIST": netlist, "LINES": line_sources(), "CODE_PORTS": code_ports()}
    fine, start = sweep(f"dac_fine_{corner}", folder, values, 0, UNITS_AT, "Vcode", CODES, STEP)
    prop, _ = sweep(f"dac_prop_{corner}", folder, values, FINE_AT, 0, "Vunits", UNITS + 1, PROP_STEP)
    return fine, prop, start


def setup(arguments):
    run = spice.bench_setup(arguments, cells=("nc_fine_load", "nc_iref"))
    return run.corner, run.folder, run.header, run.netlist


def main(argv=None):
    arguments = spice.bench_arguments("nookclock.dac", argv)

    start_cpu = spice.child_cpu_seconds()
    try:
        corner, folder, header, netlist = setup(arguments)
        fine_vectors, prop_vectors, start = run_sweep(corner, folder, header, netlist)
        say(f"# reference after the start-up at code 0: vbp {start['vbp'] * 1e3:.2f} mV, "
            f"vbn {start['vbn'] * 1e3:.2f} mV, sense node {start['xiref.sn'] * 1e3:.2f} mV")
        result, edge = figures(fine_vectors, prop_vectors)
    except DesignFailure as failure:
        return spice.stopped(f"dac bench: {failure}", start_cpu)
    except (SimulationError, MeasureError, OSError) as fault:
        return spice.stopped(f"dac bench stopped: {fault}", start_cpu)

    say(f"# dac at {corner}: worst step on the {edge} helper, code {result['worst_step_code']} to "
        f"{result['worst_step_code'] + 1}")
    say(f"# weights relative to bit 0 from the sum of both helpers, prop unit against bit 0 near code {FINE_AT}")
    for name, value in result.items():
        say(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    spice.say_cpu(start_cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())
