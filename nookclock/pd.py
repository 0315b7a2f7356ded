"""Detector bench: flip point of fb against the reference at nc_bbpd's inputs, over mismatch seeds."""

import sys

import numpy as np

from nookclock import spice
from nookclock.flip import (ORDER_TOLERANCE, RETIME_MARGIN, WIDE_SPAN, Bench, DesignFailure, metastability,
                            search)
from nookclock.measure import MeasureError
from nookclock.mismatch import SIGMA_VT
from nookclock.spice import SimulationError, say


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("worst: need a flat list of finite values")
    return float(values[np.argmax(np.abs(values))])


def offset_figures(nominal, seeds):
    """systematic, mismatch and offset from the nominal bracket and the seeds' brackets.

    The systematic part is the nominal flip point. Each seed's flip point counts
    with the far end of its bracket, so the resolution of the search never
    flatters the offset.
    """
    for low, high in [nominal] + list(seeds):
        if not (np.isfinite(low) and np.isfinite(high)) or high < low - ORDER_TOLERANCE:
            raise MeasureError(f"offset_figures: bracket ({low}, {high}) is not closed")
    if not seeds:
        raise MeasureError("offset_figures: no seed")
    systematic = (nominal[0] + nominal[1]) / 2
    centres = [(low + high) / 2 for low, high in seeds]
    mismatch = worst([centre - systematic for centre in centres])
    offset = max(max(abs(low), abs(high)) for low, high in seeds)
    return systematic, mismatch, offset


def bench_from_environment(arguments):
    run = spice.bench_setup(arguments, fresh=True)
    return Bench(run.corner, run.vdd, run.folder, run.header, run.netlist)


def main(argv=None):
    arguments = spice.bench_arguments("nookclock.pd", argv)

    bench = None
    try:
        bench = bench_from_environment(arguments)
        say(f"# detector bench at corner {bench.corner}, vdd {bench.vdd} V, in {bench.folder}")
        nominal, seeds, count = search(bench)
        systematic, mismatch, offset = offset_figures(nominal.bracket(), [copy.bracket() for copy in seeds])
        window, slowest, distance = metastability(nominal)
    except DesignFailure as failure:
        say(f"# detector bench: {failure}")
        say(f"# offset_ps: no valid flip point within {WIDE_SPAN * 1e12:.0f} ps either side, "
            f"so the offset is printed as that bound")
        say(f"offset_ps = {WIDE_SPAN * 1e12:.3f}")
        say(f"cpu_s = {spice.child_cpu_seconds() - bench.cpu_start:.1f}")
        return 0
    except (SimulationError, MeasureError, OSError) as fault:
        say(f"# detector bench stopped: {fault}")
        say(f"cpu_s = {spice.child_cpu_seconds() - (bench.cpu_start if bench else 0.0):.1f}")
        return 1

    for copy in seeds:
        low, high = copy.bracket()
        say(f"# seed {copy.seed}: flip point {low * 1e12:+.3f} to {high * 1e12:+.3f} ps")
    low, high = nominal.bracket()
    say(f"# nominal: flip point {low * 1e12:+.4f} to {high * 1e12:+.4f} ps")
    say(f"# flip point: fb rise minus pd_clk fall at nc_bbpd's pins, at half the supply; "
        f"{len(seeds)} seeds of delvtrand at {SIGMA_VT * 1e3:.0f} mV/sqrt(nfin) on {count} devices "
        f"of nc_bbpd and nc_refbuf; {bench.passes} passes")
    say(f"offset_ps = {offset * 1e12:.3f}")
    say(f"systematic_ps = {systematic * 1e12:.3f}")
    say(f"mismatch_ps = {mismatch * 1e12:.3f}")
    say(f"# metastable_ps bounds the fb range whose decision was not in {RETIME_MARGIN * 1e12:.0f} ps "
        f"before the retiming edge; decision_ps is the slowest in-time decision, "
        f"{distance * 1e12:+.4f} ps from the nominal flip point")
    say(f"metastable_ps = {window * 1e12:.4f}")
    say(f"decision_ps = {slowest * 1e12:.2f}")
    say(f"cpu_s = {spice.child_cpu_seconds() - bench.cpu_start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
