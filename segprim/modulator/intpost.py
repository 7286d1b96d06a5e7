"""Figures of one integrator bench run from the output that its deck wrote: gain_error_pct, leak_pct,
settling_pct, nonlinearity_uv and swing_v.

The state is the output read in each track phase, after the transfer before it. Each transfer's change of state is
held to the ideal change (the charge of the design's capacitors at the bench's levels over the feedback
capacitor) by least squares over the staircase, with the state before the transfer as a second term, as the
behavioural model's integrator x[n+1] = p x[n] + g u[n] has it: gain_error_pct is g less one, leak_pct is 1 - p,
and nonlinearity_uv the largest departure from the fit, referred to the input through Cf / Cs; each bit has an
offset of its own, since the DAC's two levels are its own constants. settling_pct is, in the last transfer of
the largest step, which lasts 400 ns, how far the output still moves after the instant at which a normal
transfer ends, over the whole step.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

from segprim import sim
from segprim.sim import MeasureError
from segprim.modulator import intbench


def read(path):
    if not path.exists():
        raise MeasureError(f"{path.name} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path.name} cannot be read: {error}") from None
    if table.shape[0] < 10 or table.shape[1] != 2:
        raise MeasureError(f"{path.name} has {table.shape[0]} rows of {table.shape[1]} columns, not a waveform")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path.name} holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path.name}: time does not rise")
    return table[:, 0], table[:, 1]


def figures(time, out, bench):
    reads, settle, _ = intbench.times(bench)
    instants = np.array(reads) * 1e-9
    if time[0] > instants[0] or time[-1] < instants[-1]:
        raise MeasureError(f"the record runs from {time[0]:g} to {time[-1]:g} s, not over every read instant")
    states = np.interp(instants, time, out)
    changes = np.diff(states)
    cycles = intbench.sequence(bench)
    if len(changes) != len(cycles):
        raise MeasureError(f"{len(changes)} transfers read for {len(cycles)} periods")
    ideal = np.array([intbench.step(bench, level, bit) for level, bit in cycles])
    bits = np.array([bit for _, bit in cycles], dtype=float)
    # the first transfer follows the reset and the last is the long one; each bit has its own offset, since the
    # two DAC levels are the DAC's own constants
    judged = slice(1, len(cycles) - 1)
    before = states[:-1][judged] - bench["mid"]
    design = np.column_stack([ideal[judged], bits[judged], 1 - bits[judged], before])
    if np.linalg.matrix_rank(design) < 4:
        raise MeasureError("the staircase does not hold both bits over unequal steps and states, so the fit is "
                           "undecided")
    solution, *_ = np.linalg.lstsq(design, changes[judged], rcond=None)
    slope, leak = solution[0], solution[3]
    residual = changes[judged] - design @ solution
    normal_end, long_end = np.interp(np.array(settle) * 1e-9, time, out)
    moved = long_end - states[-2]
    if abs(moved) < 1e-3:
        raise MeasureError(f"the long transfer moved the output by {moved:g} V, too little to judge settling")
    return {
        "gain_error_pct": (slope - 1) * 100,
        "leak_pct": -leak * 100,
        "settling_pct": (long_end - normal_end) / moved * 100,
        "nonlinearity_uv": float(np.max(np.abs(residual))) * bench["cf"] / bench["cs"] * 1e6,
        "swing_v": float(np.max(np.abs(states - bench["mid"]))),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m segprim.modulator.intpost")
    parser.add_argument("name", choices=["integrator1", "integrator2"])
    parser.add_argument("folder", nargs="?", type=Path, help="run folder, else $SIGNOFF_DIR")
    arguments = parser.parse_args(argv)
    folder = sim.run_folder(arguments.folder, "intpost")
    if folder is None:
        return 2
    bench = intbench.settings(arguments.name)
    try:
        time, out = read(folder / f"{arguments.name}_out.txt")
        found = figures(time, out, bench)
    except MeasureError as error:
        print(f"intpost: {error}", file=sys.stderr)
        return 2
    for key, value in found.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
