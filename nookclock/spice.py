"""Running ngspice and Icarus, and reading what they write."""

import argparse
import os
import re
import resource
import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
NGSPICE = os.environ.get("NGSPICE", "ngspice")
IVERILOG = os.environ.get("IVERILOG", "iverilog")

CORNERS = {
    "tt": {"models": "7nm_TT.pm", "vdd": 0.70, "temp": 25, "rfac": 1.0, "cfac": 1.0},
    "ss": {"models": "7nm_SS.pm", "vdd": 0.665, "temp": 125, "rfac": 1.2, "cfac": 1.2},
    "ff": {"models": "7nm_FF.pm", "vdd": 0.735, "temp": -40, "rfac": 0.8, "cfac": 0.8},
}
MODEL_DIR = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/ngspice"
OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"

# ngspice reports trouble in many words, and some aborted runs still exit 0
TROUBLE = re.compile(
    r"(?i)^.*(\berror\b|aborted|timestep too small|simulation interrupted|singular matrix"
    r"|unknown subckt|could not find|cannot open|no such vector|simulation\(s\) aborted"
    r"|failed to load|d_cosim failed|time reversal|event queue overflow|warning simulated event"
    r"|unable to open|mismatched xspice/co-simulator).*$",
    re.MULTILINE)


STOPPED = re.compile(r"^(doAnalyses: Too many iterations without convergence|tran simulation interrupted)\s*$",
                     re.MULTILINE)


def say(text=""):
    """A line of a bench's output, flushed so that a long run shows its progress."""
    print(text, flush=True)


def say_cpu(start):
    say(f"cpu_s = {child_cpu_seconds() - start:.1f}")


def stopped(text, start):
    """Print why a bench stopped and its CPU seconds, and give the exit code."""
    say(f"# {text}")
    say_cpu(start)
    return 1


class SimulationError(RuntimeError):
    """A simulation that failed, stopped early or left output that cannot be read."""


def child_cpu_seconds():
    """User and system CPU seconds of every finished child process so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def corner_header(corner, seed=1, temp=None):
    """The corner's header in the form signoff writes: models, temperature (the corner's, or temp in C),
    parameters and seed."""
    if corner not in CORNERS:
        raise SimulationError(f"unknown corner {corner!r}")
    entry = CORNERS[corner]
    temp = entry["temp"] if temp is None else temp
    return (f"* corner {corner}\n"
            f".include {MODEL_DIR / entry['models']}\n"
            f".temp {temp:g}\n"
            f".param vdd={entry['vdd']} rfac={entry['rfac']} cfac={entry['cfac']}\n"
            f".option seed={seed}\n")


def write_spiceinit(folder):
    Path(folder, ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
        f"osdi {OSDI}\n")


def fill(template, values):
    """Replace every @NAME@ in a deck template, and fail on any left over."""
    text = template
    for name, value in values.items():
        text = text.replace(f"@{name}@", str(value))
    left = sorted(set(re.findall(r"@([A-Z_][A-Z0-9_]*)@", text)))
    if left:
        raise SimulationError(f"deck template: no value for {', '.join(left)}")
    return text


def run_ngspice(deck, folder, env=None, reversals=False):
    """Run one deck in batch mode in folder, and return its log text.

    The log is kept beside the deck. A non-zero exit or a line of trouble in the
    log fails, except the interruption that a met stop condition reports.
    """
    folder = Path(folder)
    deck = Path(deck)
    log = folder / (deck.stem + ".log")
    run_env = dict(os.environ if env is None else env)
    run_env.setdefault("SPICE_USERINIT_DIR", str(folder))
    with open(log, "w") as handle:
        result = subprocess.run([NGSPICE, "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, env=run_env)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"{deck.name}: ngspice exited with {result.returncode}, see {log}")

    trouble = log_trouble(text, reversals)
    if trouble:
        raise SimulationError(f"{deck.name}: {trouble} (see {log})")
    return text


GMIN_STEPPING = re.compile(r"^Note: Starting dynamic gmin stepping$.*?^Note: Dynamic gmin stepping completed$",
                           re.MULTILINE | re.DOTALL)


REVERSAL = re.compile(r"(?m)^Error: time reversal \([-+.0-9e]+->[-+.0-9e]+\) in Icarus Shim VPI!$")


def log_trouble(text, reversals=False):
    """The first line of trouble in an ngspice log, or None.

    A met stop condition interrupts the transient with two messages of its own, and
    a singular matrix that gmin stepping met on its way to a converged operating
    point is part of that stepping, so neither counts. With reversals, d_cosim's
    notice that ngspice stepped back behind Icarus does not count either: the caller
    then checks the logic's edges against the waveform itself.
    """
    checked = text
    stop = re.search(r"^.*condition met: stop.*$", text, re.MULTILINE)
    if stop:
        after = STOPPED.sub("", text[stop.end():], count=2)
        checked = text[:stop.start()] + after
    checked = GMIN_STEPPING.sub(lambda found: re.sub(r"(?m)^Warning: singular matrix:.*$", "", found.group(0)),
                                checked)
    if reversals:
        checked = REVERSAL.sub("", checked)
    trouble = TROUBLE.search(checked)
    return trouble.group(0).strip() if trouble else None


def compile_verilog(sources, output, top, parameters=None, folder=None, includes=()):
    """Compile a d_cosim wrapper with Icarus, parameters given as -P top.NAME=VALUE."""
    command = [IVERILOG, "-g2012", "-o", str(output), "-s", top]
    for path in includes:
        command += ["-I", str(path)]
    for name, value in (parameters or {}).items():
        command.append(f"-P{top}.{name}={value}")
    command += [str(path) for path in sources]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError(f"iverilog failed on {top}:\n{result.stdout}{result.stderr}")
    return Path(output)


def read_raw(path):
    """Vectors of the last plot in an ngspice raw file (binary or ASCII, real data)."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"no raw file {path}")
    data = path.read_bytes()
    plots = []
    position = 0
    while position < len(data):
        header = {}
        names = []
        while True:
            end = data.find(b"\n", position)
            if end < 0:
                raise SimulationError(f"{path}: header ends early")
            line = data[position:end].decode("ascii", errors="replace")
            position = end + 1
            if line.startswith("Variables:"):
                count = int(header["no. variables"])
                for _ in range(count):
                    end = data.find(b"\n", position)
                    fields = data[position:end].decode("ascii").split()
                    position = end + 1
                    name = fields[1].lower()
                    voltage = re.fullmatch(r"v\((.*)\)", name)
                    names.append(voltage.group(1) if voltage else name)
                continue
            if line.startswith(("Binary:", "Values:")):
                kind = line.split(":")[0]
                break
            if ":" in line:
                key, value = line.split(":", 1)
                header[key.strip().lower()] = value.strip()
        if "complex" in header.get("flags", ""):
            raise SimulationError(f"{path}: complex data is not read here")
        count = len(names)
        points = int(header["no. points"])
        if kind == "Binary":
            size = count * points * 8
            if position + size > len(data):
                raise SimulationError(f"{path}: binary data cut short")
            values = np.frombuffer(data, dtype="<f8", count=count * points, offset=position)
            position += size
            values = values.reshape(points, count)
        else:
            tokens = data[position:].decode("ascii").split()
            stride = count + 1
            rows = [tokens[k * stride + 1:(k + 1) * stride] for k in range(points)]
            values = np.array(rows, dtype=float)
            position = len(data)
        plots.append({name: values[:, k].copy() for k, name in enumerate(names)})
        while position < len(data) and data[position:position + 1] in (b"\n", b"\r"):
            position += 1
    if not plots:
        raise SimulationError(f"{path}: no plot")
    return plots[-1]


def check_reached(vectors, stop, name):
    """Fail when a transient did not reach its stop time."""
    time = vectors.get("time")
    if time is None or time.size < 2:
        raise SimulationError(f"{name}: no time vector")
    if time[-1] < stop * (1 - 1e-9):
        raise SimulationError(f"{name}: stopped at {time[-1]:.6g} s of {stop:.6g} s")


def read_records(path, fields):
    """Lines of 'tag value value ...' written by a bench wrapper, as a list of dicts per tag.

    fields maps each tag to the names of its values. An unknown tag or a line of
    the wrong length fails, so a garbled log never passes as a short one.
    """
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"no record file {path}")
    records = {tag: [] for tag in fields}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        parts = line.split()
        if not parts:
            continue
        tag = parts[0]
        if tag not in fields or len(parts) != len(fields[tag]) + 1:
            raise SimulationError(f"{path}:{number}: cannot read {line!r}")
        try:
            values = [int(part, 0) for part in parts[1:]]
        except ValueError as fault:
            raise SimulationError(f"{path}:{number}: cannot read {line!r}") from fault
        records[tag].append(dict(zip(fields[tag], values)))
    return records


class Setup:
    """Where a bench runs and what it simulates: from signoff's environment, or a hand run."""

    def __init__(self, corner, vdd, temp, folder, header, netlist):
        self.corner, self.vdd, self.temp = corner, vdd, temp
        self.folder, self.header, self.netlist = folder, header, netlist


def bench_arguments(prog, argv=None):
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--out", help="run folder for a hand run")
    parser.add_argument("--netlists", default=str(ROOT / "build" / "netlist"),
                        help="folder of the leaf-cell netlists for a hand run")
    parser.add_argument("--temp", type=float, help="temperature (C) of a hand run in place of the corner's")
    return parser.parse_args(argv)


def bench_setup(arguments, cells=None, fresh=False):
    """The run's corner and files. A hand run writes the corner's header, the netlists
    (every one in the folder, or the named cells) and .spiceinit into its own folder."""
    if os.environ.get("SIGNOFF_DIR"):
        return Setup(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                     float(os.environ["SIGNOFF_TEMP"]), Path(os.environ["SIGNOFF_DIR"]),
                     Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]))
    if arguments.out is None:
        raise SimulationError("give --out DIR when not run by signoff")
    folder = Path(arguments.out).resolve()
    if fresh and folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.sp"
    temp = getattr(arguments, "temp", None)
    header.write_text(corner_header(arguments.corner, temp=temp))
    if cells is None:
        netlists = sorted(Path(arguments.netlists).glob("*.spice"))
        if not netlists:
            raise SimulationError(f"no netlists in {arguments.netlists}: run make netlists")
    else:
        netlists = [Path(arguments.netlists) / f"{cell}.spice" for cell in cells]
        missing = [str(path) for path in netlists if not path.exists()]
        if missing:
            raise SimulationError(f"no netlist {', '.join(missing)}: run make netlists")
    netlist = folder / "netlist.spice"
    netlist.write_text("".join(path.read_text() for path in netlists))
    write_spiceinit(folder)
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    entry = CORNERS[arguments.corner]
    return Setup(arguments.corner, entry["vdd"], entry["temp"] if temp is None else temp, folder, header, netlist)


def line_sources(schedule, vdd, lines, edge=20e-12):
    """Bench sources for code lines: PWL through 1 kohm with 20 ps edges, as the logic drives
    them. schedule holds (time, codes) pairs, each codes with a levels() of 0 and 1 by line."""
    out = []
    for name in lines:
        levels = [(time, codes.levels()[name]) for time, codes in schedule]
        present = levels[0][1]
        points = [f"0 {present * vdd:.6g}"]
        for time, level in levels[1:]:
            if level != present:
                points.append(f"{time:.9e} {present * vdd:.6g}")
                points.append(f"{time + edge:.9e} {level * vdd:.6g}")
                present = level
        out.append(f"Vl_{name} s_{name} vss PWL({' '.join(points)})")
        out.append(f"Rl_{name} s_{name} {name} {{1k*rfac}}")
    return "\n".join(out)
