#!/usr/bin/env python3
"""Plot the DCO's phase noise by source and its impulse sensitivity from a jitter estimate's record."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from nookclock import jitter  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plot_phase_noise")
    parser.add_argument("record", help="phase_noise_CORNER.json written by python -m nookclock.jitter")
    parser.add_argument("--run", required=True, help="name of the run, printed on the plot")
    parser.add_argument("--out", default="doc/plots/phase_noise.png")
    arguments = parser.parse_args(argv)

    noise = jitter.PhaseNoise.from_json(Path(arguments.record).read_text())
    offsets = np.geomspace(1e5, 1e9, 200)
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6), gridspec_kw={"width_ratios": [3, 2]})

    ranked = sorted(noise.sources, key=lambda name: -noise.sources[name].psd(1e6))
    for name in ranked:
        level = jitter.dbc(noise.psd(offsets, name))
        if level.max() > -180:
            left.semilogx(offsets, level, label=name.replace("_", " "))
    left.semilogx(offsets, jitter.dbc(noise.psd(offsets)), "k", linewidth=2, label="total")
    left.axvspan(jitter.BAND_LOW, jitter.BAND_HIGH, color="0.92", zorder=0)
    left.set_xlabel("offset from the DCO (Hz)")
    left.set_ylabel("L(f) (dBc/Hz)")
    left.set_ylim(-170, -50)
    left.grid(True, which="both", alpha=0.3)
    left.legend(fontsize=7)
    left.set_title(f"DCO at {noise.frequency * 1e-9:.3f} GHz, {noise.corner}", fontsize=9)

    if noise.isf:
        for node, (phases, values) in noise.isf.items():
            right.plot(phases, values, ".-", label=node.split(".")[-1])
        right.axhline(0, color="0.5", linewidth=0.5)
        right.set_xlabel("phase from n1 rising")
        right.set_ylabel("edge shift per charge (s/C = fs/fC)")
        right.legend(fontsize=7)
        right.grid(True, alpha=0.3)
        right.set_title("impulse sensitivity", fontsize=9)

    figure.text(0.01, 0.01, f"{jitter.LABEL}; run {arguments.run}; made by tools/plot_phase_noise.py",
                fontsize=7, color="0.3")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=80)
    print(f"plot_phase_noise: wrote {out} ({out.stat().st_size} bytes) from {arguments.record}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
