"""Threshold mismatch of the transistors below a cell: seeded delvtrand shifts and their readback."""

import re

import numpy as np

from nookclock.spice import SimulationError

SIGMA_VT = 0.025


def subcircuits(text):
    """Body lines of every subcircuit, split into words, by lower-case name."""
    text = re.sub(r"\n\+", " ", text)
    bodies = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            if len(words) < 2:
                raise SimulationError(f"netlist: unnamed subcircuit: {line!r}")
            current = words[1].lower()
            bodies[current] = []
        elif key == ".ends":
            current = None
        elif current is not None:
            bodies[current].append(words)
    return bodies


def transistors(bodies, cell, path=()):
    """Every transistor below one instance of cell: its flat ngspice name and fin count."""
    if cell not in bodies:
        raise SimulationError(f"netlist: no subcircuit {cell}")
    found = []
    for words in bodies[cell]:
        name = words[0].lower()
        if name.startswith("n"):
            fins = [word for word in words if word.lower().startswith("nfin=")]
            if len(fins) != 1:
                raise SimulationError(f"netlist: {cell}.{name} has no single nfin")
            nfin = float(fins[0].split("=", 1)[1])
            if nfin < 1 or nfin != int(nfin):
                raise SimulationError(f"netlist: {cell}.{name} has nfin={nfin}")
            found.append((".".join(("n",) + path + (name,)), int(nfin)))
        elif name.startswith("x"):
            parts = [word for word in words[1:] if "=" not in word]
            if not parts:
                raise SimulationError(f"netlist: {cell}.{name} names no subcircuit")
            found += transistors(bodies, parts[-1].lower(), path + (name,))
    return found


def threshold_shifts(devices, seed, sigma=SIGMA_VT):
    """delvtrand for each device, sigma / sqrt(nfin), from one fixed seed.

    The draw follows the device order alone, so a seed gives the same shifts in
    whichever copy of a cell it lands.
    """
    rng = np.random.default_rng(seed)
    return {name: sigma / np.sqrt(nfin) * rng.standard_normal() for name, nfin in devices}


def check_values(log, expected):
    """Fail unless the log prints each device's delvtrand as set ({device: value})."""
    for device, value in expected.items():
        found = re.search(rf"^@{re.escape(device)}\[delvtrand\]\s*=\s*(\S+)", log, re.MULTILINE | re.IGNORECASE)
        if not found:
            raise SimulationError(f"no delvtrand read back for {device}")
        if abs(float(found.group(1)) - value) > 1e-12 + 1e-5 * abs(value):
            raise SimulationError(f"{device}: delvtrand reads {found.group(1)}, set {value:.9e}")
