#!/usr/bin/env python3
"""Copy one ASAP7 standard cell and its parasitic subcircuits out of the kit's SPICE netlist, as ngspice runs it."""

import os
import re
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/netlist/asap7sc7p5t_28_L.sp"


def cell_text(name, text, done=None):
    done = set() if done is None else done
    done.add(name)
    match = re.search(rf"(?ims)^\.subckt {re.escape(name)}\s.*?^\.ends\b[^\n]*", text)
    if not match:
        raise SystemExit(f"kitcell: no cell {name} in {KIT}")
    lines, parts = [], []
    for line in match[0].replace("\n+", " ").split("\n"):
        if line.startswith("*") or not line.strip():
            continue
        line = re.sub(r"\s\$[XY]=\S+", "", line)
        if line[:1] in "Mm":
            line = "N" + line[1:]
            line = re.sub(r"(?i)\sW=\S+", "", line)
        if line[:1] in "Xx":
            part = line.split()[-1]
            if part not in done:
                parts.append(cell_text(part, text, done))
        lines.append(line)
    return "".join(parts) + "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: kitcell.py CELL")
    sys.stdout.write(f"* {sys.argv[1]} from the ASAP7 kit netlist, written by tools/kitcell.py\n")
    sys.stdout.write(cell_text(sys.argv[1], KIT.read_text()))
