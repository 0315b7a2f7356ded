"""Deck pieces that the benches share: code lines, the loop's DCO decks, operating points and the bias check."""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from nookclock import measure, spice
from nookclock.fit import FitError
from nookclock.measure import MeasureError
from nookclock.spice import SimulationError, say

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "loop"

REF_PERIOD = 4e-9
REF_T0 = 1e-9
REF_EDGE = 30e-12
LINE_EDGE = 20e-12
LOGIC_DELAY = 10e-12
RATIO_N = 24
TARGET_PERIOD = REF_PERIOD / RATIO_N

# A run that continues from an earlier one holds its codes for the first few picoseconds
CONTINUE_AT = 20e-12
# the ring starts here in the DCO-alone decks of the power and noise runs
DCO_START = 0.1e-9
# the ring starts here in the oscillator's decks, and the MMD's hold is released
RING_START = 0.5e-9

# rshunt gives the held dynamic nodes a path at ss and ff, and moves the tt period by 0.0002 ps
OPTIONS = ".option method=trap reltol=1e-4 chgtol=1e-16 itl1=2000 rshunt=1e10 klu"
OP_OPTIONS = ".option method=trap reltol=1e-3 chgtol=1e-16 itl1=2000 rshunt=1e10"
# KLU took the whole top's operating point from 49 to 18 CPU s at tt, every node within
# 9 uV, but diverged on the band run's cold start at ss. The decks that start from a
# running ring try it first and fall back to Sparse.
OP_OPTIONS_KLU = OP_OPTIONS + " klu"
# At ss and -40 C the default operating point (Newton, then gmin and source stepping) failed on the DCO
# decks' cold start, with the MMD held or not. Source stepping without gmin steps, and rshunt=1e9 for the
# held dynamic nodes, found both in about a CPU second, so the decks try it last.
SOURCE_OP_OPTIONS = ".option method=trap reltol=1e-3 chgtol=1e-16 itl1=50 gminsteps=0 rshunt=1e9"
MAX_STEP = "100p"
# The power and noise decks' operating points go straight to source stepping. Newton and gmin
# stepping first, as in the loop decks, took 9 CPU s on each deck at tt and found the same bias. With the
# gated band banks this alone found no operating point for the noise estimate's ring deck at tt, so those
# decks try Newton and gmin stepping and then source stepping at rshunt=1e9 after it.
STEPPED_OP_OPTIONS = ".option method=trap reltol=1e-3 chgtol=1e-16 itl1=50 gminsteps=0 rshunt=1e10"

# Start-up: the supply ramps with every logic line following it and the reference disabled, then the
# reference is enabled, as the chip starts, and the reference must have settled to SETTLED_VBP
RAMP = 5e-9
ENABLE = 6e-9
SETTLE_LENGTH = 100e-9
SETTLED_SPAN = 10e-9
SETTLED_VBP = 5e-6

# Expected period at band 0 and 255 with fine 0 (s), and the fine range as a share of it, at each corner.
# They only size the windows, and a window that holds too few periods fails.
EXPECTED = {"tt": (104e-12, 427e-12, 0.057), "ss": (137e-12, 671e-12, 0.08), "ff": (81e-12, 260e-12, 0.05)}

# code and control lines, in the order of nookclock's ports and of the logic's output vector
LINES = (["iref_en", "ring_run", "realign"]
         + [f"ratio{k}" for k in range(3, -1, -1)]
         + [f"band{k}" for k in range(7, -1, -1)]
         + [f"fine_t{k}" for k in range(14, -1, -1)]
         + [f"fine_b{k}" for k in range(4, -1, -1)]
         + [f"prop{k}" for k in range(14, -1, -1)])

# the same in the oscillator's decks, which have no MMD ratio and no realign
OSC_LINES = (["iref_en", "ring_run"]
             + [f"band{k}" for k in range(7, -1, -1)]
             + [f"fine_t{k}" for k in range(14, -1, -1)]
             + [f"fine_b{k}" for k in range(4, -1, -1)]
             + [f"prop{k}" for k in range(14, -1, -1)])
# the band lines carry their wire load inside nc_dco
LOADED_LINES = tuple(f"band{k}" for k in range(8))
HOLD = "mmd_hold"


class DesignFailure(Exception):
    """A run that completed and measured, but missed what the bench requires."""


def code_levels(band, fine, units):
    """Levels (0 or 1) of the band, fine and prop lines for one set of codes."""
    value = {}
    for k in range(8):
        value[f"band{k}"] = band >> k & 1
    for k in range(15):
        value[f"fine_t{k}"] = int((fine >> 5) > k)
        value[f"prop{k}"] = int(units > k)
    for k in range(5):
        value[f"fine_b{k}"] = fine >> k & 1
    return value


@dataclass
class Codes:
    band: int
    fine: int
    units: int = 8
    ratio: int = RATIO_N
    iref_en: int = 1
    ring_run: int = 1
    realign: int = 0

    def levels(self):
        if not (0 <= self.band <= 255 and 0 <= self.fine <= 511 and 0 <= self.units <= 15):
            raise FitError(f"codes out of range: band {self.band} fine {self.fine} prop {self.units}")
        value = {"iref_en": self.iref_en, "ring_run": self.ring_run, "realign": self.realign}
        for k in range(4):
            value[f"ratio{k}"] = (self.ratio - 16) >> k & 1
        value.update(code_levels(self.band, self.fine, self.units))
        return value


@dataclass
class Bench:
    corner: str
    vdd: float
    folder: Path
    header: Path
    netlist: Path
    cpu_start: float = field(default_factory=spice.child_cpu_seconds)

    def run_folder(self, name):
        folder = self.folder / name
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        return folder


# deck pieces

def reference_pwl(edges, vdd, first_width=REF_PERIOD / 2):
    """PWL points of a reference with rising edges centred on edges and a 50% duty cycle,
    but for the first pulse, which lasts first_width."""
    points = ["+ 0 0"]
    half = REF_EDGE / 2
    for index, edge in enumerate(edges):
        fall = edge + (first_width if index == 0 else REF_PERIOD / 2)
        if index + 1 < len(edges) and edges[index + 1] - fall < REF_EDGE:
            raise SimulationError("reference edges too close for the falling edge")
        for time, level in ((edge - half, 0), (edge + half, vdd), (fall - half, vdd), (fall + half, 0)):
            points.append(f"+ {time:.9e} {level:.6g}")
    return "\n".join(points)


def line_sources(schedule, vdd):
    return spice.line_sources(schedule, vdd, LINES, LINE_EDGE)


def wire_loads():
    return "\n".join(f"Cw_{name} {name} vss {{0.5f*cfac}}" for name in [*OSC_LINES, HOLD] if name not in LOADED_LINES)


def hold_source(level):
    return f"Vl_{HOLD} s_{HOLD} vss {level}\nRl_{HOLD} s_{HOLD} {HOLD} {{1k*rfac}}"


def osc_line_sources(changes, vdd):
    """Code lines, and the MMD hold, which is released as the ring starts."""
    release = f"PWL(0 {vdd:.6g} {RING_START:.9e} {vdd:.6g} {RING_START + LINE_EDGE:.9e} 0)"
    return "\n".join((spice.line_sources(changes, vdd, OSC_LINES, LINE_EDGE), hold_source(release), wire_loads()))


def top_instance():
    return "Xtop vdd vss ref_in ref_clk early fb tile_clk " + " ".join(LINES) + " nookclock"


def div2_nodeset(vdd, state=0, instance="xdiv2"):
    """A .nodeset on one of the two states (0 or 1) that nc_div2 holds while the ring stands still.
    Some DCO decks at ff found no operating point without one, each deck with its own of the two, and
    none with the outputs set as well."""
    low = ["m", "nmb", "s", "nsb"]
    high = ["mb", "nm", "sb", "ns"]
    if state:
        low, high = high, low
    values = [f"v({instance}.{node})=0" for node in low] + [f"v({instance}.{node})={vdd:.6g}" for node in high]
    return ".nodeset " + " ".join(values)


def div2_nodesets(vdd):
    return (div2_nodeset(vdd, 0), div2_nodeset(vdd, 1))


def common_values(bench, name, stop, ref_edges, first_width=REF_PERIOD / 2):
    return {
        "DIV2_NODESET": "", "DIV2_NODESET_TRY": div2_nodesets(bench.vdd),
        "CORNER": bench.corner,
        "HEADER": bench.header, "NETLIST": bench.netlist, "ROOT": ROOT,
        "OPTIONS": OPTIONS, "MAX_STEP": MAX_STEP, "STEP": "1p", "STOP": f"{stop:.9e}",
        "RAW": f"{name}.raw", "VDD": f"{bench.vdd:.6g}", "HALF_VDD": f"{bench.vdd / 2:.6g}",
        "REF_PWL": reference_pwl(ref_edges, bench.vdd, first_width), "LOGIC_DELAY": f"{LOGIC_DELAY:.3g}",
        "TOP": top_instance(),
    }


# The band banks' gate control (nc_band_bank) while the ring stands still: run low holds every bank's
# transmission gates open, enb low and en high, and each switch gate g0 to g7 follows its band line. At ff
# and -40 C the DCO decks found no operating point with those nodes free, by any solver or with nodesets on
# them; with them held by .ic in the operating point of a transient of 1 fs they found it, with the
# reference and the ring where the decks without the control have them. The nodes are released after the
# operating point and stay put. With a wire load on each of the banks' local nets no solver found the model's
# DCO deck at ff with rb free either; holding rb, the inverted run, at vdd found it. Before those loads holding rb
# made the matrix singular at ff, so the solvers try each attempt with rb held first and then free.
BANK_GATE_NOTE = "* band gates held open for the operating point: the ring stands still"
BANK_GATE_LEVELS = {"enb": 0.0, "en": 1.0}
BANKS = ("xbank1", "xbank2", "xbank3")
BAND_BITS = 8


def hold_bank_gates(text, vdd, hold_run=False):
    """The operating-point deck text with the band banks' gate control held at its levels for a stopped ring
    and each switch gate at its band line's level, if the deck's analysis is an op, its ring stands still at
    time zero and it holds the DCO (as Xdco, or inside Xtop); otherwise the text unchanged. hold_run holds
    each bank's rb (run inverted) at vdd too. vdd is the supply (V), a number or its text."""
    analysis = re.search(r"(?m)^op$", text)
    run = re.search(r"(?m)^Vl_ring_run s_ring_run vss PWL\(0 (\S+)[ )]", text)
    if analysis is None or run is None or float(run.group(1)) != 0.0:
        return text
    if re.search(r"(?m)^Xtop ", text):
        scope = "xtop.xdco."
    elif re.search(r"(?m)^Xdco ", text):
        scope = "xdco."
    else:
        return text
    if vdd is None:
        raise SimulationError("hold_bank_gates: no supply given for a deck with the DCO")
    level = float(vdd)
    held = {node: share * level for node, share in BANK_GATE_LEVELS.items()}
    if hold_run:
        held["rb"] = level
    for bit in range(BAND_BITS):
        line = re.search(rf"(?m)^Vl_band{bit} s_band{bit} vss PWL\(0 ([0-9.eE+-]+)[ )]", text)
        if line is None:
            raise SimulationError(f"hold_bank_gates: no level at time zero for band line {bit}")
        held[f"g{bit}"] = float(line.group(1))
    lines = [BANK_GATE_NOTE] + [f".ic v({scope}{bank}.{node})={value:.6g}" for bank in BANKS
                                for node, value in held.items()]
    text = re.sub(r"(?m)^op$", "tran 1f 1f", text)
    return re.sub(r"(?m)^\.control$", "\n".join(lines) + "\n.control", text, count=1)


def solve_operating_point(folder, op_name, op_text, values, op_options, initial):
    """Run the operating-point deck with each solver in turn until one converges, and then, for a
    deck with the divider, with each of its two nodesets; a deck whose ring stands still has its band
    gates held (hold_bank_gates) in every attempt, first with rb held as well and then with it free. Returns
    the solver that converged."""
    attempts = [(options, "") for options in op_options]
    if values.get("DIV2_NODESET_TRY") and "@DIV2_NODESET@" in op_text:
        attempts += [(options, nodeset) for nodeset in values["DIV2_NODESET_TRY"] for options in op_options]
    attempts = [(options, nodeset, True) for options, nodeset in attempts] + \
               [(options, nodeset, False) for options, nodeset in attempts]
    for attempt, (options, nodeset, hold_run) in enumerate(attempts):
        op_values = dict(values, OPTIONS=options, INITIAL=initial, DIV2_NODESET=nodeset)
        full = spice.fill(op_text, op_values)
        text = hold_bank_gates(full, values.get("VDD"), hold_run)
        if hold_run and text == hold_bank_gates(full, values.get("VDD")):
            continue
        (folder / f"{op_name}.sp").write_text(text)
        say(f"# run {op_name} starts" + (" from the divider's nodeset" if nodeset else "")
            + (" with the band gates held open" if BANK_GATE_NOTE in text else "")
            + (" and rb held" if hold_run else ""))
        try:
            spice.run_ngspice(folder / f"{op_name}.sp", folder)
            return options
        except SimulationError as fault:
            if attempt + 1 == len(attempts):
                raise
            say(f"# run {op_name}: no operating point with {options.split()[-1]} ({fault}), trying the next")


def run_deck(folder, name, template, values, forced=None, bias=None, start=None, reversals=False,
             op_options=(OP_OPTIONS, SOURCE_OP_OPTIONS)):
    """Operating point at the looser tolerance, then the transient from it.

    The operating point with the MMD's held dynamic nodes does not converge at
    reltol=1e-4, so a first run finds it at 1e-3 and every node voltage is then
    pinned with .ic for the transient's own operating point. forced holds node
    voltages (a running ring) that the operating point must keep: .ic holds
    them only in a transient's own operating point, so the first run is then a
    transient of one femtosecond. bias is the path of the block that holds the
    current reference, whose state is checked before the transient. start names the .ic file of an
    earlier run of the same circuit whose operating point this run shares. op_options are
    tried in turn until one finds the operating point.
    """
    text = (BENCH / template).read_text()
    if start is not None:
        return transient(folder, name, text, values, start, reversals)
    op_name = f"{name}_op"
    analysis = "tran 1f 1f" if forced else "op"
    op_text = re.sub(r"(?ms)^\.control$.*?^\.endc$", f".control\n{analysis}\nwrite {op_name}.raw\n.endc", text)
    options = solve_operating_point(folder, op_name, op_text, values, op_options, ic_lines(forced or {}))
    point = {node: value[0] for node, value in spice.read_raw(folder / f"{op_name}.raw").items()}
    if bias is not None:
        check_bias(point, bias_windows(values["HEADER"], values["NETLIST"], folder.parent), bias, op_name)
    pins = {node: value for node, value in point.items() if "#" not in node and not node.startswith("i(")}
    (folder / f"{name}.ic").write_text(ic_lines(pins) + "\n")
    # A deck whose operating point needed the last solver keeps its shunt in the transient too: at ss and
    # -40 C the MMD run stopped 2 ns after its release with a time step too small at rshunt=1e10.
    if options is SOURCE_OP_OPTIONS and "rshunt=1e10" in values["OPTIONS"]:
        values = dict(values, OPTIONS=values["OPTIONS"].replace("rshunt=1e10", "rshunt=1e9"))
        say(f"# run {name}: rshunt=1e9 as in its operating point")
    return transient(folder, name, text, values, f"{name}.ic", reversals)


def transient(folder, name, text, values, pins, reversals=False):
    deck = folder / f"{name}.sp"
    deck.write_text(spice.fill(text, dict(values, INITIAL=f".include {pins}")))
    cpu = spice.child_cpu_seconds()
    say(f"# run {name} starts")
    log = run_split(deck, folder, reversals=reversals)
    cpu = spice.child_cpu_seconds() - cpu
    say(f"# run {name} ends after {cpu:.0f} CPU s")
    return spice.read_raw(folder / f"{name}.raw"), log, cpu


def run_split(deck, folder, reversals=False):
    """Run one deck in batch mode with its output and its messages in two files.

    ngspice buffers its output but not its messages, so in one file a message can
    land inside a line of output (at ss a notice of d_cosim's was cut into
    "Cosim  1Error: time reversal ..."), which no check can read. The log is the
    output followed by the messages, and it is checked as spice.run_ngspice does.
    """
    folder = Path(folder)
    deck = Path(deck)
    out, err = folder / f"{deck.stem}.log", folder / f"{deck.stem}.err"
    env = dict(os.environ)
    env.setdefault("SPICE_USERINIT_DIR", str(folder))
    with open(out, "w") as stdout, open(err, "w") as stderr:
        result = subprocess.run([spice.NGSPICE, "-b", deck.name], cwd=folder, stdout=stdout, stderr=stderr, env=env)
    text = out.read_text(errors="replace") + "\n" + err.read_text(errors="replace")
    trouble = spice.log_trouble(text, reversals)
    if result.returncode != 0:
        raise SimulationError(f"{deck.name}: ngspice exited with {result.returncode}"
                              + (f" after {trouble}" if trouble else "") + f", see {out} and {err}")
    if trouble:
        raise SimulationError(f"{deck.name}: {trouble} (see {out} and {err})")
    return text


def ic_lines(voltages):
    return "\n".join(f".ic v({node})={value:.9g}" for node, value in voltages.items())


# Bias check. nc_iref is enabled alone after a supply ramp, at the run's own supply, temperature and
# passives, and a deck's reference must then sit within BIAS_SPAN of it on vbp and vbn, with the
# start-up sense node sn low. The window follows the run's conditions, since vbp alone moves from
# 0.25 to 0.34 V over the specification's ranges. A stuck reference sat 90 mV off on vbp, a dead one
# sits near vdd, and a start-up kick left on lifts sn.
ENABLE_DECK = ROOT / "benches" / "iref" / "enable.sp"
ENABLE_STEP = "25p"
BIAS_SPAN = 0.010
SENSE_WINDOW = (-0.05, 0.10)
BIAS_NODES = ("vbp", "vbn", "xiref.sn")
CLEAN_BIAS = {}


def settled_bias(vectors, stop):
    """vbp, vbn and sn at the end of a clean enable, which must have reached stop and settled."""
    missing = [node for node in (*BIAS_NODES, "time") if node not in vectors]
    if missing:
        raise SimulationError(f"no vector {', '.join(missing)} in the clean enable of nc_iref")
    spice.check_reached(vectors, stop, "clean enable of nc_iref")
    change = settled_change(vectors["time"], vectors["vbp"], stop)
    if not abs(change) <= SETTLED_VBP:
        raise DesignFailure(f"the clean enable of nc_iref has not settled: vbp moves {change * 1e6:+.1f} uV "
                            f"in its last {SETTLED_SPAN * 1e9:g} ns")
    bias = {node: float(vectors[node][-1]) for node in BIAS_NODES}
    if not all(np.isfinite(value) for value in bias.values()):
        raise SimulationError(f"the clean enable of nc_iref ends at {bias}")
    return bias


def enable_bias(header, netlist, folder):
    """vbp, vbn and sn of nc_iref enabled alone under the header's conditions. One run serves every
    deck with that header and netlist, in folder/iref_enable, and its figures go to its log."""
    key = (str(header), str(netlist))
    if key not in CLEAN_BIAS:
        run = Path(folder) / "iref_enable"
        run.mkdir(parents=True, exist_ok=True)
        stop = ENABLE + SETTLE_LENGTH
        (run / "enable.sp").write_text(spice.fill(ENABLE_DECK.read_text(), {
            "HEADER": header, "NETLIST": netlist, "RAMP": f"{RAMP:.9g}", "ENABLE": f"{ENABLE:.9g}",
            "ENABLE_END": f"{ENABLE + LINE_EDGE:.9g}", "STOP": f"{stop:.9g}", "STEP": ENABLE_STEP,
            "RAW": "enable.raw"}))
        spice.run_ngspice(run / "enable.sp", run)
        CLEAN_BIAS[key] = settled_bias(spice.read_raw(run / "enable.raw"), stop)
        say(f"# clean enable of nc_iref alone in {run}: "
            + ", ".join(f"{node} {value * 1e3:.2f} mV" for node, value in CLEAN_BIAS[key].items()))
    return CLEAN_BIAS[key]


def windows_around(bias):
    """Windows of the running state about a clean enable's vbp and vbn."""
    return {"vbp": (bias["vbp"] - BIAS_SPAN, bias["vbp"] + BIAS_SPAN),
            "vbn": (bias["vbn"] - BIAS_SPAN, bias["vbn"] + BIAS_SPAN), "xiref.sn": SENSE_WINDOW}


def bias_windows(header, netlist, folder):
    return windows_around(enable_bias(header, netlist, folder))


def check_bias(point, windows, scope, name):
    """Fail when the current reference's operating point is not its running state.

    scope is the path of the block that holds the reference ("" or "xtop.").
    """
    for node, (low, high) in windows.items():
        key = f"{scope}{node}"
        if key not in point:
            raise SimulationError(f"{name}: no node {key} in the operating point")
        value = float(point[key])
        if not low <= value <= high:
            raise DesignFailure(f"{name}: current reference in a wrong state, {key} = {value:.4f} V "
                                f"outside {low:.4f} .. {high:.4f} V")


def reference_state(point, windows, scope="xiref."):
    """Fail when nc_iref is not in its running state: vbp, vbn and its start-up sense node in their windows."""
    for node, (low, high) in windows.items():
        key = node.replace("xiref.", scope)
        if key not in point:
            raise SimulationError(f"no node {key} in the start-up run")
        value = float(point[key])
        if not (np.isfinite(value) and low <= value <= high):
            raise DesignFailure(f"current reference in a wrong state: {key} = {value:.4f} V "
                                f"outside {low:.4f} .. {high:.4f} V")


def settled_change(time, level, stop, span=SETTLED_SPAN):
    """Change of level over the last span before stop, which must lie inside the run."""
    time = np.asarray(time, dtype=float)
    level = np.asarray(level, dtype=float)
    if time.size < 2 or time[0] > stop - span or time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"no samples over the last {span * 1e9:g} ns before {stop * 1e9:g} ns")
    return float(level[-1] - np.interp(stop - span, time, level))


def crossings(vectors, node, level, direction):
    if node not in vectors:
        raise SimulationError(f"no vector {node} in the raw file")
    return measure.crossings(vectors["time"], vectors[node], level, direction)


# DCO decks

DCO_SAVE = "save clk_fb ring_run realign fb"

# The whole MMD, its fb into the detector's input stage at rest (clock low) and the
# slip counter's buffer. Held or not, its devices cost every time point, so the decks
# that need no fb load the DCO with the MMD's clock gate and first cell alone, which is
# what clk_fb drives.
MMD_WHOLE = """Xmmd vdd vss clk_fb ratio3 ratio2 ratio1 ratio0 realign fb nc_mmd
Cw_fb fb vss {0.5f*cfac}
Xfbload vdd vss vss fb vss fbload_p fbload_n nc_strongarm
Xslip vdd vss fb nc_slip_load"""
MMD_INPUT = """Xgate vdd vss clk_fb realign ck nc_mmd_gate
Xdiv23 vdd vss ck fo1 vss mo1 vss realign nc_div23
Cw_ck ck vss {0.5f*cfac}
Cw_fo1 fo1 vss {0.5f*cfac}
Cw_mo1 mo1 vss {0.5f*cfac}"""


CPU_LINE = re.compile(r"(?m)^\s*Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)\s*$")


def window_cpu(log):
    """CPU seconds of the analysis between the pause at the window's start and its end,
    from the two rusage reports in the log."""
    marks = [float(value) for value in CPU_LINE.findall(log)]
    if len(marks) != 2:
        raise SimulationError(f"expected two CPU reports in the run's log, found {len(marks)}")
    if not marks[1] > marks[0]:
        raise SimulationError(f"the CPU reports do not rise: {marks[0]} then {marks[1]} s")
    return marks[1] - marks[0]


def run_fit(bench, name, windows, mmd=MMD_INPUT, *, options=OPTIONS, state=None, held=None, keep_state=False,
            cpu_from=None):
    """One transient of the DCO deck with bench-driven codes, a window of codes after another.

    From a cold start the ring and the MMD start together at the first window. With
    state (node voltages of a running DCO deck) the run continues that ring instead:
    held gives the codes it ran at, which stand for the first picoseconds. keep_state
    saves every node, so that a later run can continue from the last point. With
    cpu_from the run pauses there and reports its CPU per simulated ns from there to the
    end. Returns the vectors, one row (band, fine, prop units, period) a window, the start
    time, the middle of each window's measurement and the CPU per ns (or None).
    """
    folder = bench.run_folder(name)
    if state is None:
        start = REF_T0 + LOGIC_DELAY
        first = windows[0][2]
        held = Codes(first.band, first.fine, first.units, ring_run=0, realign=1)
    else:
        start = CONTINUE_AT
    schedule, spans, stop = window_schedule(windows, start, held)

    values = common_values(bench, name, stop, [REF_T0])
    if keep_state:
        save, write = "", f"write {name}.raw"
    else:
        save = DCO_SAVE if mmd is MMD_WHOLE else "save clk_fb ring_run realign"
        write = f"write {name}.raw {save.split(' ', 1)[1]}"
    if cpu_from is not None:
        save += f"\nstop when time gt {cpu_from:.9e}"
        write = "rusage time\ndelete all\nresume\nrusage time\n" + write
    values.update({"LINES": line_sources(schedule, bench.vdd), "SAVE": save, "MMD": mmd, "WRITE": write,
                   "OPTIONS": options})
    solvers = (OP_OPTIONS, SOURCE_OP_OPTIONS) if state is None else (OP_OPTIONS_KLU, OP_OPTIONS, SOURCE_OP_OPTIONS)
    vectors, log, cpu = run_deck(folder, name, "band.sp", values, forced=state, bias="", op_options=solvers)
    spice.check_reached(vectors, stop, name)
    cpu_per_ns = None if cpu_from is None else window_cpu(log) / ((stop - cpu_from) * 1e9)

    dco = crossings(vectors, "clk_fb", bench.vdd / 2, "rise")
    rows = []
    for begin, end, codes in spans:
        period = measure.mean_period(dco[(dco > begin) & (dco < end)])
        rows.append((codes.band, codes.fine, codes.units, period))
    return vectors, rows, start, [(begin + end) / 2 for begin, end, _ in spans], cpu_per_ns


def operating_point(corner, folder, name, text, values, scope):
    """Operating point of a deck template, checked for the current reference's running state
    and written as .ic lines to NAME.ic, whose file name is returned.

    scope is the path of the block that holds the reference ("" or "xtop.").
    """
    op_name = f"{name}_op"
    op_text = re.sub(r"(?ms)^\.control$.*?^\.endc$", f".control\nop\nwrite {op_name}.raw\n.endc", text)
    solve_operating_point(folder, op_name, op_text, values, (STEPPED_OP_OPTIONS, OP_OPTIONS, SOURCE_OP_OPTIONS), "")
    point = {node: value[0] for node, value in spice.read_raw(folder / f"{op_name}.raw").items()}
    check_bias(point, bias_windows(values["HEADER"], values["NETLIST"], folder.parent), scope, f"{op_name} at {corner}")
    pins = {node: value for node, value in point.items() if "#" not in node and not node.startswith("i(")}
    (folder / f"{name}.ic").write_text(ic_lines(pins) + "\n")
    return f"{name}.ic"


def run_pinned(bench, folder, name, template, values, scope):
    """Operating point, then the transient pinned to it."""
    text = template.read_text()
    pins = operating_point(bench.corner, folder, name, text, values, scope)
    return transient(folder, name, text, values, pins)


def dco_schedule(windows):
    """Code changes and measurement spans for windows of (length, settle, codes), the ring
    starting at DCO_START in the first window's codes, and the stop time."""
    first = windows[0][2]
    return window_schedule(windows, DCO_START, Codes(first.band, first.fine, first.units, ring_run=0, realign=1))


def window_schedule(windows, start, held):
    """Code changes [(time, Codes)] from held at zero and the windows from start on, the
    measurement span (begin, end, codes) of each window after its settling, and the stop time."""
    schedule = [(0.0, held)]
    spans = []
    time = start
    for length, settle, codes in windows:
        schedule.append((time, codes))
        spans.append((time + settle, time + length, codes))
        time += length
    return schedule, spans, time


def dco_periods(bench, name, windows, options):
    """Period of the DCO with its loads in each window of (length, settle, codes), from one run of
    the loop's DCO deck with the step control `options`. Returns rows of (band, fine, prop
    units, period) and the run's CPU seconds, operating point included."""
    folder = bench.run_folder(name)
    schedule, spans, stop = dco_schedule(windows)
    save = "clk_fb ring_run realign"
    values = common_values(bench, name, stop, [REF_T0])
    values.update({"LINES": line_sources(schedule, bench.vdd), "SAVE": f"save {save}",
                   "MMD": MMD_INPUT, "WRITE": f"write {name}.raw {save}", "OPTIONS": options})
    cpu = spice.child_cpu_seconds()
    vectors, _, _ = run_pinned(bench, folder, name, BENCH / "band.sp", values, "")
    cpu = spice.child_cpu_seconds() - cpu
    spice.check_reached(vectors, stop, name)

    dco = measure.crossings(vectors["time"], vectors["clk_fb"], bench.vdd / 2, "rise")
    rows = [(codes.band, codes.fine, codes.units, measure.mean_period(dco[(dco > begin) & (dco < end)]))
            for begin, end, codes in spans]
    return rows, cpu

