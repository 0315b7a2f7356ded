"""Lock transient of one cold start in the loop model: output timing error, codes, gear and lock."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from nookclock import model, model_cocotb, modelbench, tracking  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="model parameters written by the model bench (model_CORNER.json)")
    parser.add_argument("--ratio", type=int, default=16)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--gear", type=int, nargs=2, default=tracking.reset_gear(), metavar=("KICK", "SHIFT"),
                        help="GEAR_TRACK setting, the reset value unless given")
    parser.add_argument("--folder", required=True, help="run folder for the Icarus build and the trace")
    parser.add_argument("--out", default="doc/plots/cold_start.png")
    arguments = parser.parse_args(argv)

    params = model.Parameters.load(arguments.params)
    case = [case for case in modelbench.cold_cases(params, arguments.seed, tuple(arguments.gear))
            if case.name == f"cold_{arguments.ratio}"][0]
    trace = model_cocotb.run(params, [case], arguments.folder)[0]
    enable = modelbench.enable_cycle(case)
    zero = modelbench.write_time(trace, enable)
    times = trace.time - trace.shift
    edges, error = modelbench.output_tie(trace.out_edges, arguments.ratio, times[0],
                                         times[enable] + 0.75 * (times[-1] - times[enable]))

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(8, 7))
    axes[0].plot((edges - zero) * 1e6, error * 1e12, ",", color="tab:blue")
    axes[0].axhspan(-10, 10, color="tab:green", alpha=0.2, label="±10 ps")
    axes[0].set_ylabel("output timing error (ps)")
    axes[0].legend(loc="upper right")
    axes[1].plot((times - zero) * 1e6, trace.fine, color="tab:orange", label="fine code")
    axes[1].plot((times - zero) * 1e6, trace.integ, color="black", linewidth=0.8, label="integrator")
    axes[1].set_ylabel("fine code (LSB)")
    axes[1].legend(loc="upper right")
    axes[2].step((times - zero) * 1e6, trace.gear, where="post", label="gear (0 acquisition, 2 tracking)")
    axes[2].step((times - zero) * 1e6, trace.lock, where="post", label="lock")
    axes[2].set_ylabel("state")
    axes[2].set_xlabel("time after enable (us)")
    axes[2].legend(loc="center right")
    axes[0].set_title(f"Loop model at {params.corner}, start at N = {arguments.ratio} from a preset band, "
                      f"tracking kick {arguments.gear[0]} shift {arguments.gear[1]},\ndevice noise on (seed "
                      f"{arguments.seed}), blocks fitted on the schematic", fontsize=10)
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=110)
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
