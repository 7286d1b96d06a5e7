"""Figures of one integrator bench run from the raw file that its deck wrote.

The state is the voltage across the feedback capacitor, OUT less SUM (plus VX, so that it reads as the output
at a settled summing node), read in each track phase after the transfer before it: its charge is what the next
transfer adds to, while OUT alone also carries the amplifier's input transient that the far plate's return to
its reset level starts in track. Each judged transfer's change of state is fitted by least squares to named
terms, in volts at the output:

    change = g ideal + c_high [bit 1] + c_low [bit 0] - (1 - p) (state - mid) + f (next input - input)
             + m d[n-1] + h ideal[n-1] + t d[n] d[n-1] + a ideal (state - mid) + b ideal^2 + q u^2 + r u^3

where ideal is the charge of the design's capacitors at the bench's levels over the feedback capacitor and d is
the bit as +1 or -1. The first seven terms are linear in the input and the bitstream: the gain, the two DAC
levels' own offsets, the leak of the behavioural model's x[n+1] = p x[n] + g u[n], the input's feedthrough
while it moves between two reads, the DAC's memory of the previous bit, and the tail of the previous transfer
that the amplifier finishes in this one. The bit-transition term t is not linear in the bitstream. m and t are
given as percentages of the DAC's own step for one bit, f and h as percentages of the input's move and of the
previous step.

a and b are the amplifier's settling, which loses a part of each step that grows with the step and with the
output level, most at 125 C, and q and r the input's second and third order, u being the input's distance from
its reference; q and r are given referred to the input through Cf / Cs. Left out, these terms are taken up by
the transition term, whose regressor follows the size of the step and the input's level, so every coefficient
comes from the fit with them. nonlinearity_uv is the largest departure from the fit without them, referred to
the input through Cf / Cs, so that it keeps what they add; nonlinearity_rest_uv is what they leave, and
nonlinearity_committed_uv the departure from the committed fit of gain, leak and bit offsets alone. settling_pct is, in the last transfer of the largest
step, which lasts 300 ns, how far the state still moves after the instant at which a normal transfer ends,
over the whole step; strobe_error_mv is the largest distance of OUT from the state in the comparator's strobe
window.

The feedthrough's second opinion is the extracted coupling from the nets that carry the input in track to SUM,
over Cf, read from the run folder's cells.spice. The memory's is the far plate of the DAC capacitor after each
transfer, read as the near plate is let go: a far plate
left at the reset level plus delta moves Cdac delta / Cf more onto the output, so the previous bit adds
Cdac (delta_p - delta_n) / (2 Cf) d[n-1], which over the DAC's own step for one bit, -Cdac (VREFP - VREFN) /
(2 Cf), is -100 (delta_p - delta_n) / (VREFP - VREFN) percent.
"""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

from segprim import sim
from segprim.sampler import measure
from segprim.sim import MeasureError
from segprim.modulator import intbench, system

LINEAR = ("gain", "high", "low", "leak", "feedthrough", "memory", "tail")
TERMS = LINEAR + ("transition",)
# the amplifier's settling and the input's second and third order
NONLINEAR = ("step_state", "step_square", "input_square", "input_cube")
COMMITTED = ("gain", "high", "low", "leak")
# the nets that hold the input's level in track, whose coupling to SUM the transfer carries on
INPUT_NETS = {"integrator1": ("TOP",), "integrator2": ("IN", "A")}
# the fitted feedthrough agrees with the extracted coupling within this part of it, or within three standard
# errors of the fit where the coupling is too small to judge by its own size
AGREEMENT = 0.3
SPREAD = 3.0
FAR = "v(xdut.far)"
VECTORS = {"out": "v(out)", "sum": "v(sum)", "vin": "v(vin)", "far": FAR}
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def read(path):
    """Time and the vectors of VECTORS of a bench's raw file, each checked, by their short names."""
    waves = measure.read_waves(path)
    for name in VECTORS.values():
        if name not in waves:
            raise MeasureError(f"{Path(path).name} has no vector {name}")
    if waves["time"].size < 10:
        raise MeasureError(f"{Path(path).name} holds {waves['time'].size} points, not a waveform")
    return {"time": waves["time"], **{key: waves[name] for key, name in VECTORS.items()}}


def columns(bench, states):
    """The fit's columns over every transfer, by term, and the indices of the judged transfers."""
    cycles = intbench.sequence(bench)
    if len(states) != len(cycles) + 1:
        raise MeasureError(f"{len(states) - 1} transfers read for {len(cycles)} periods")
    bits = np.array([bit for _, bit in cycles], dtype=float)
    levels = np.array([level for level, _ in cycles])
    signs = 2 * bits - 1
    previous = np.concatenate([[1.0], signs[:-1]])
    reads = np.array(intbench.times(bench)[0])
    moved = np.diff(intbench.input_at(bench, reads))
    ideal = np.array([intbench.step(bench, level, bit) for level, bit in cycles])
    found = {
        "gain": ideal,
        "high": bits,
        "low": 1 - bits,
        "leak": states[:-1] - bench["mid"],
        "feedthrough": moved,
        "memory": previous,
        "tail": np.concatenate([[0.0], ideal[:-1]]),
        "transition": signs * previous,
        "step_state": ideal * (states[:-1] - bench["mid"]),
        "step_square": ideal ** 2,
        "input_square": (levels - bench["reference"]) ** 2,
        "input_cube": (levels - bench["reference"]) ** 3,
    }
    return found, intbench.judged(bench)


def fit(found, judged, changes, terms):
    """Coefficients and standard errors of terms by least squares, and the residual."""
    design = np.column_stack([found[term][judged] for term in terms])
    target = changes[judged]
    if np.linalg.matrix_rank(design) < len(terms) or len(target) <= len(terms):
        raise MeasureError(f"the sequence does not tell the terms {', '.join(terms)} apart, so the fit is undecided")
    solution, *_ = np.linalg.lstsq(design, target, rcond=None)
    residual = target - design @ solution
    variance = float(residual @ residual) / (len(target) - len(terms))
    errors = np.sqrt(np.diag(np.linalg.inv(design.T @ design)) * variance)
    return dict(zip(terms, solution)), dict(zip(terms, errors)), residual


def dac_step(bench):
    """The DAC's change of the output for one bit, per unit of d = +1 or -1, V."""
    return (intbench.dac(bench, 1) - intbench.dac(bench, 0)) / 2


def scaled(bench, term, value):
    """A coefficient in the unit that it is printed in."""
    if term in ("gain", "feedthrough", "tail", "step_state", "step_square"):
        return value * 100
    if term in ("input_square", "input_cube"):
        return value * bench["cf"] / bench["cs"] * 100
    if term == "leak":
        return -value * 100
    if term in ("high", "low"):
        return value * 1e3
    return value / dac_step(bench) * 100


NAMES = {"gain": "gain_error_pct", "leak": "leak_pct", "high": "offset_high_mv", "low": "offset_low_mv",
         "feedthrough": "feedthrough_pct", "memory": "memory_pct", "tail": "tail_pct",
         "transition": "transition_pct", "step_state": "step_state_pct_v", "step_square": "step_square_pct_v",
         "input_square": "input_square_pct_v", "input_cube": "input_cube_pct_v2"}


def strobe_error(time, out, states, bench):
    """Largest distance of OUT from the state read after it in the strobe window of each period, V."""
    rise, fall = next((rise, fall) for name, rise, fall, _ in system.CLOCKS if name == "strobe")
    worst = 0.0
    for index in range(1, len(states) - 1):
        window = (index * intbench.PERIOD + np.linspace(rise, fall, 9)) * 1e-9
        worst = max(worst, float(np.max(np.abs(np.interp(window, time, out) - states[index]))))
    return worst


def error_name(name):
    """The name of a coefficient's standard error: gain_error_pct gives gain_error_se_pct."""
    for unit in ("_pct_v2", "_pct_v", "_pct", "_mv"):
        if name.endswith(unit):
            return name[: -len(unit)] + "_se" + unit
    raise ValueError(f"{name} has no unit that the figures know")


def figures(time, out, bench, summing=None, without=()):
    """The figures from OUT and SUM over time; without SUM it is taken as VX throughout. without names terms
    left out of every fit, for a record whose sequence cannot tell them apart."""
    reads, settle, _ = intbench.times(bench)
    instants = np.array(reads) * 1e-9
    if time[0] > instants[0] or time[-1] < instants[-1]:
        raise MeasureError(f"the record runs from {time[0]:g} to {time[-1]:g} s, not over every read instant")
    across = out if summing is None else out - summing + bench["levels"]["VX"]
    states = np.interp(instants, time, across)
    changes = np.diff(states)
    found, judged = columns(bench, states)
    kept = [term for term in TERMS if term not in without]
    coefficients, errors, rest = fit(found, judged, changes, kept + list(NONLINEAR))
    _, _, residual = fit(found, judged, changes, kept)
    _, _, linear = fit(found, judged, changes, [term for term in LINEAR if term not in without])
    _, _, committed = fit(found, judged, changes, COMMITTED)
    normal_end, long_end = np.interp(np.array(settle) * 1e-9, time, across)
    moved = long_end - states[-2]
    if abs(moved) < 1e-3:
        raise MeasureError(f"the long transfer moved the output by {moved:g} V, too little to judge settling")
    refer = bench["cf"] / bench["cs"] * 1e6
    result = {}
    for term in kept + list(NONLINEAR):
        value = coefficients[term] - (1.0 if term == "gain" else 0.0)
        result[NAMES[term]] = scaled(bench, term, value)
        result[error_name(NAMES[term])] = abs(scaled(bench, term, errors[term]))
    result.update({
        "settling_pct": (long_end - normal_end) / moved * 100,
        "nonlinearity_uv": float(np.max(np.abs(residual))) * refer,
        "nonlinearity_linear_uv": float(np.max(np.abs(linear))) * refer,
        "nonlinearity_committed_uv": float(np.max(np.abs(committed))) * refer,
        "nonlinearity_rest_uv": float(np.max(np.abs(rest))) * refer,
        "swing_v": float(np.max(np.abs(states - bench["mid"]))),
        "strobe_error_mv": strobe_error(time, out, states, bench) * 1e3,
        "transfers": float(len(judged)),
    })
    return result


def quantity(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not match:
        raise MeasureError(f"{where}: cannot parse the capacitance {text!r}")
    number, suffix = float(match.group(1)), match.group(2).lower()
    if suffix and suffix[0] not in UNITS:
        raise MeasureError(f"{where}: unknown unit {suffix!r} on {text!r}")
    return number * (UNITS[suffix[0]] if suffix else 1.0)


def net(name):
    return re.sub(r"__\d+$", "", name).upper()


def subcircuit(path, cell, purpose):
    """(where, fields) of each line of cell's subcircuit in a netlist file; a missing file or cell is an error,
    which names the purpose of the netlist."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing {path}, the extracted netlist for {purpose}")
    inside, seen, found = False, False, []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
            seen = seen or inside
        elif keyword == ".ends":
            inside = False
        elif inside:
            found.append((f"{path.name}:{number}", fields))
    if not seen:
        raise MeasureError(f"{path.name} holds no subcircuit {cell}")
    return found


def capacitor(where, fields):
    """The two nets and the value in F of an extracted capacitor's line."""
    if len(fields) < 4:
        raise MeasureError(f"{where}: a capacitor line with {len(fields)} fields")
    return fields[1], fields[2], quantity(fields[3], where)


def coupling(path, cell, sources, target="SUM"):
    """Total capacitance in F between any net of sources and target in cell's subcircuit of an extracted
    netlist; a missing file or cell is an error."""
    total = 0.0
    sources = {name.upper() for name in sources}
    for where, fields in subcircuit(path, cell, "the feedthrough's second opinion"):
        keyword = fields[0].lower()
        if keyword.startswith("c") and not keyword.startswith("c_"):
            one, other, value = capacitor(where, fields)
            ends = {net(one), net(other)}
            if target in ends and ends & sources and len(ends) == 2:
                total += value
    return total


def agrees(fitted, spread, expected):
    """The fitted coefficient within AGREEMENT of the expected one, sign included, or within SPREAD standard
    errors of it."""
    return abs(fitted - expected) <= max(AGREEMENT * abs(expected), SPREAD * spread)


def far_plate(time, far, bench):
    """The far plate's mean distance from its reset level where it is let go, after a transfer to VREFP and
    after one to VREFN (V), and the memory in percent that they give."""
    reads = intbench.far_reads(bench)
    instants = np.array([instant for instant, _ in reads]) * 1e-9
    if time[0] > instants[0] or time[-1] < instants[-1]:
        raise MeasureError("the record does not cover the reads of the far plate")
    left = np.interp(instants, time, far) - bench["dac_mid"]
    after_p = [delta for delta, (_, bit) in zip(left, reads) if bit == 1]
    after_n = [delta for delta, (_, bit) in zip(left, reads) if bit == 0]
    if not after_p or not after_n:
        raise MeasureError("the sequence does not let the far plate go after each reference")
    delta_p, delta_n = float(np.mean(after_p)), float(np.mean(after_n))
    span = bench["levels"]["VREFP"] - bench["levels"]["VREFN"]
    return delta_p, delta_n, -100 * (delta_p - delta_n) / span


def second_opinion(found, bench, netlist, time, far):
    capacitance = coupling(netlist, bench["name"], INPUT_NETS[bench["name"]])
    expected = -capacitance / bench["cf"] * 100
    delta_p, delta_n, memory = far_plate(time, far, bench)
    return {"feedthrough_extracted_pct": expected, "coupling_ff": capacitance * 1e15,
            "feedthrough_agrees": float(agrees(found["feedthrough_pct"], found["feedthrough_se_pct"], expected)),
            "far_after_p_uv": delta_p * 1e6, "far_after_n_uv": delta_n * 1e6, "memory_far_pct": memory,
            "memory_agrees": float(agrees(found["memory_pct"], found["memory_se_pct"], memory))}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m segprim.modulator.intpost")
    parser.add_argument("name", choices=["integrator1", "integrator2"])
    parser.add_argument("folder", nargs="?", type=Path, help="run folder, else $SIGNOFF_DIR")
    arguments = parser.parse_args(argv)
    folder = sim.run_folder(arguments.folder, "intpost")
    if folder is None:
        return 2
    bench = intbench.settings(arguments.name)

    def compute():
        record = read(folder / f"{arguments.name}.raw")
        found = figures(record["time"], record["out"], bench, record["sum"])
        found.update(second_opinion(found, bench, folder / "cells.spice", record["time"], record["far"]))
        return found

    return sim.report_figures("intpost", compute)


if __name__ == "__main__":
    sys.exit(main())
