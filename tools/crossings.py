#!/usr/bin/env python3
"""Run the block benches at both crossings of the specification's ranges and write doc/crossings.md."""

import argparse
import ast
import hashlib
import json
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/nookclock.toml"

# The two points where the ranges cross away from the corners: the slow process cold and the fast
# process hot at the lowest supply, each with its corner's passives.
CROSSINGS = {
    "ss_cold": ("slow process at -40 C, 0.665 V, R and C +20%", ["--corner", "ss", "--at", "temp=-40"]),
    "ff_hot": ("fast process at 125 C, 0.665 V, R and C -20%", ["--corner", "ff", "--at", "temp=125",
                                                               "--at", "vdd=0.665"]),
}
# longest first, so that the two loop runs share the machine with the short benches
BENCHES = ("loop", "osc", "band_switch", "pd", "duty", "iref", "dac")
# files every bench reads besides its own Python, decks and netlists
COMMON = ("spice/*", "signoff/nookclock*.toml", "benches/iref/enable.sp")
CPU_LINE = re.compile(r"(?m)^cpu_s = ([-+0-9.eE]+)\s*$")


def config_tables():
    """Bench entries and spec rows of the configuration and the file it includes."""
    main = tomllib.loads((ROOT / CONFIG).read_text())
    limits = tomllib.loads((ROOT / main["include"]).read_text())
    benches = {entry["name"]: entry for entry in main.get("bench", [])}
    rows = limits.get("spec", []) + main.get("spec", [])
    return benches, rows


def entry_file(command):
    """The Python file that a bench's command runs."""
    module = re.search(r"-m (nookclock\.\w+)", command)
    if module:
        return ROOT / "nookclock" / f"{module.group(1).split('.')[1]}.py"
    script = re.search(r"(\S+\.py)\b", command)
    if not script:
        raise ValueError(f"no Python file in the command {command!r}")
    return ROOT / script.group(1)


def python_closure(entry):
    """The bench's file and every nookclock module it imports, directly or not."""
    seen, todo = set(), [entry]
    while todo:
        path = todo.pop()
        if path in seen or not path.exists():
            continue
        seen.add(path)
        for node in ast.walk(ast.parse(path.read_text())):
            names = []
            if isinstance(node, ast.ImportFrom) and node.module and node.module.split(".")[0] == "nookclock":
                parts = node.module.split(".")
                names = [alias.name for alias in node.names] if len(parts) == 1 else [parts[1]]
            elif isinstance(node, ast.Import):
                names = [alias.name.split(".")[1] for alias in node.names if alias.name.startswith("nookclock.")]
            todo += [ROOT / "nookclock" / f"{name}.py" for name in names]
    return seen


def bench_inputs(bench, entry):
    """Files a bench's run reads: its Python, its own decks, the shared ones, the logic for the loop
    bench, and its cells' netlists."""
    code = python_closure(ROOT / entry_file(entry["command"]))
    decks = {path for path in (ROOT / "benches" / bench).rglob("*") if path.is_file()}
    if ROOT / "nookclock" / "deck.py" in code:
        decks |= {path for path in (ROOT / "benches" / "loop").rglob("*") if path.is_file()}
    if ROOT / "nookclock" / "loopbench.py" in code:
        decks |= set((ROOT / "rtl").glob("*.sv"))
    common = {path for pattern in COMMON for path in ROOT.glob(pattern) if path.is_file()}
    cells = entry.get("cell", [])
    netlists = {ROOT / "build" / "netlist" / f"{cell}.spice" for cell in ([cells] if isinstance(cells, str) else cells)}
    return sorted(path for path in code | decks | common | netlists if "__pycache__" not in path.parts)


def inputs_digest(bench, benches, crossing):
    """Digest of everything a run reads, and of the point it runs at."""
    digest = hashlib.sha256(json.dumps([bench, CROSSINGS[crossing][1]]).encode())
    for path in bench_inputs(bench, benches[bench]):
        digest.update(str(path.relative_to(ROOT)).encode())
        digest.update(path.read_bytes() if path.exists() else b"missing")
    return digest.hexdigest()


def commit():
    """The commit a run starts from, marked when the files it reads differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "nookclock", "benches", "spice", "rtl", "cells",
                            "signoff"], cwd=ROOT, capture_output=True, text=True)
    return head.stdout.strip() + ("+changes" if dirty.stdout.strip() else "")


def run_one(out, bench, crossing, benches):
    """One bench at one crossing, recorded with the digest and commit of the files it starts from."""
    folder = out / crossing / bench
    digest = inputs_digest(bench, benches, crossing)
    command = ["signoff", "sim", CONFIG, bench, *CROSSINGS[crossing][1], "-j", "1", "--out", str(folder)]
    print(f"# {crossing} {bench}: starts", flush=True)
    started, source = time.time(), commit()
    log = out / crossing / f"{bench}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    record = {"command": " ".join(command), "exit": result.returncode, "inputs": digest, "commit": source,
              "finished": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime()), "wall_s": round(time.time() - started)}
    (out / crossing / f"{bench}.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"# {crossing} {bench}: signoff sim exited with {result.returncode}", flush=True)


def run_stale(out, benches, jobs):
    """Run every bench whose inputs changed since its last run, jobs at a time."""
    stale = []
    for bench in BENCHES:
        for crossing in CROSSINGS:
            digest = inputs_digest(bench, benches, crossing)
            record = out / crossing / f"{bench}.json"
            if record.exists() and json.loads(record.read_text()).get("inputs") == digest:
                print(f"# {crossing} {bench}: inputs unchanged, run kept", flush=True)
                continue
            stale.append((bench, crossing))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for future in [pool.submit(run_one, out, bench, crossing, benches) for bench, crossing in stale]:
            future.result()


def table_rows(path):
    """Rows of a spec/table.md, as dicts by column."""
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2:
        raise ValueError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise ValueError(f"{path}: cannot read {line!r}")
        rows.append(dict(zip(header, cells)))
    return rows


def bench_output(folder, bench):
    """CPU seconds and the last comment line of the bench's own output."""
    logs = sorted(folder.glob(f"spec/{bench}/*/command.log"))
    if len(logs) != 1:
        return None, f"{len(logs)} command logs"
    text = logs[0].read_text(errors="replace")
    cpu = CPU_LINE.findall(text)
    comments = [line[2:] for line in text.splitlines() if line.startswith("# ")]
    return (float(cpu[-1]) if cpu else None), (comments[-1] if comments else "")


def row_reasons(log):
    """signoff's own words on each row that is not met, from its log of a run, by row name."""
    reasons = {}
    if log.exists():
        for line in log.read_text(errors="replace").splitlines():
            found = re.match(r"row (\w+), (.*)$", line)
            if found and not found.group(2).startswith("met "):
                reasons[found.group(1)] = re.sub(r"; see \S+$", "", found.group(2)).replace("|", "/")
    return reasons


def crossing_section(out, crossing, benches, rows):
    title, arguments = CROSSINGS[crossing]
    by_about = {row.get("about", row["name"]): row for row in rows}
    lines = [f"## {title[0].upper()}{title[1:]}", "", f"`signoff sim {CONFIG} BENCH {' '.join(arguments)}`", "",
             "| Row | Figure | Limit | Holds | Run |", "|---|---|---|---|---|"]
    cpu_lines = ["| Bench | CPU s | Exit | Made | Note |", "|---|---|---|---|---|"]
    failures = []
    for bench in BENCHES:
        folder = out / crossing / bench
        record_path = out / crossing / f"{bench}.json"
        run = f"{crossing}/{bench}"
        if not record_path.exists():
            lines.append(f"| {bench} | no run | | no | {run} |")
            continue
        record = json.loads(record_path.read_text())
        table = folder / "spec" / "table.md"
        reasons = row_reasons(out / crossing / f"{bench}.log")
        found = []
        if table.exists():
            for entry in table_rows(table):
                row = by_about.get(entry["Row"])
                name = row["name"] if row else entry["Row"]
                worst = entry.get("Worst", "")
                figure = f"{worst} {entry.get('Unit', '')}".strip() if worst else "none"
                holds = "yes" if entry["Status"].startswith("met") else f"no ({entry['Status']})"
                found.append(f"| {name} | {figure} | {entry['Limit']} | {holds} | {run} |")
                if name in reasons:
                    failures.append(f"- {name} ({run}): {reasons[name]}")
        lines += found or [f"| {bench} | no table | | no | {run} |"]
        cpu, note = bench_output(folder, bench)
        cpu_text = f"{cpu:.0f}" if cpu is not None else "none"
        made = f"{record['finished']}, {record['commit']}"
        stopped = not found or any("the command of bench" in reason for reason in reasons.values())
        note = note.replace("|", "/") if stopped else ""
        cpu_lines.append(f"| {bench} | {cpu_text} | {record['exit']} | {made} | {note} |")
    text = lines + [""]
    if failures:
        text += ["Rows that do not hold, in signoff's words:", ""] + failures + [""]
    return text + ["CPU seconds as each bench printed them, and for a bench that stopped, its last note:", ""] \
        + cpu_lines + [""]


def shown(path):
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def write_doc(out, doc, benches, rows):
    text = ["# Benches at the crossings of the specification's ranges", "",
            "This file is generated by `make crossings` (tools/crossings.py); do not edit it by hand.", "",
            f"The osc, loop, pd, duty, iref and dac benches run once at each point below, with the runs under "
            f"{shown(out)}. A row holds when signoff's own table says it is met. A bench's Run names its folder "
            "there, and Made gives the time it finished and the commit it started from.", ""]
    for crossing in CROSSINGS:
        text += crossing_section(out, crossing, benches, rows)
    doc.write_text("\n".join(text))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crossings")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--doc", default="doc/crossings.md")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--write-only", action="store_true", help="write the document from the runs there are")
    arguments = parser.parse_args(argv)
    out = (ROOT / arguments.out).resolve()
    benches, rows = config_tables()
    if not arguments.write_only:
        run_stale(out, benches, arguments.jobs)
    write_doc(out, ROOT / arguments.doc, benches, rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
