"""Figures of one noise1 bench run: the first amplifier's noise at its own input, the noise gain from the
extracted capacitors, the amplifier's noise referred to VIN, and the switched loop's own gain as its second
opinion.

amp_inband_uv is the amplifier's noise from 152.6 Hz to 39.0625 kHz at its input; amp_sampled_uv is its noise on
the summing node from fs/2 up, which the end of each transfer holds, over sqrt(OSR): the part of the held noise
that folds into the band. noise_gain is (Cs + Cdac1 + Cp) / Cs from the extracted netlists: Cs the cap_cmim from
TOP to BOT in cs_array with the wiring between them, Cdac1 the cap_cmim from integrator1's near plate to its far
plate, and Cp every other extracted capacitance on BOT and on the near plate, except to SUM and between the
two, which the transfer joins. vin_noise_uv is noise_gain times the two parts in power. loop_gain is the change
of state that a step on the amplifier's non-inverting input in the moved transfers gives, over the change that
the same step on VIN in their track phases gives, both against the copy without a step; noise_opinion is 1 when
it lies within AGREEMENT of noise_gain.
"""
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from segprim import kit, sim
from segprim.sampler import measure
from segprim.sim import MeasureError
from segprim.modulator import noisebench
from segprim.modulator.intpost import capacitor, quantity, subcircuit

FIGURES = ("amp_inband_uv", "sum_broadband_uv")
AGREEMENT = 0.3
COPIES = 3


def read_figures(path):
    """The figures that the deck printed to its file, by name; each line must be 'plot.name = number'."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing {path.name}, the deck's noise figures")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(?:\w+\.)*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise MeasureError(f"{path.name}:{number}: cannot read {line.strip()!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path.name}:{number}: {match.group(2)!r} is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"{path.name}:{number}: {match.group(1)} = {value!r} is not a noise")
        found[match.group(1)] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise MeasureError(f"{path.name} has no {missing[0]}")
    return found


def net(name):
    """An extracted net's name without Magic's suffixes for its pieces and labels."""
    return name.split("__")[0].upper()


def elements(path, cell):
    """(first net, second net, capacitance in F, kind) of every cap_cmim and every extracted capacitor of cell."""
    found = []
    for where, fields in subcircuit(path, cell, "the noise gain"):
        keyword = fields[0].lower()
        if keyword.startswith("x") and "cap_cmim" in [field.lower() for field in fields]:
            sizes = dict(field.lower().split("=", 1) for field in fields if "=" in field)
            if "w" not in sizes or "l" not in sizes or len(fields) < 4:
                raise MeasureError(f"{where}: a cap_cmim without its nets, w and l")
            width, length = (quantity(sizes[key], where) * 1e6 for key in ("w", "l"))
            found.append((net(fields[1]), net(fields[2]), kit.mim_capacitance(width, length) * 1e-15, "mim"))
        elif keyword.startswith("c"):
            one, other, value = capacitor(where, fields)
            found.append((net(one), net(other), value, "wire"))
    return found


def noise_gain(path):
    """(Cs + Cdac1 + Cp) / Cs from the extracted cs_array and integrator1 in one netlist file, with the parts."""
    sampler = elements(path, "cs_array")
    first = elements(path, "integrator1")
    cs = sum(value for a, b, value, _ in sampler if {a, b} == {"TOP", "BOT"})
    # every cap_cmim but the dummies on VDD, Cf1 and the amplifier's compensation, both on OUT
    dac = [(a, b, value) for a, b, value, kind in first if kind == "mim" and not {a, b} & {"VDD", "OUT"}]
    if not cs > 0:
        raise MeasureError("no capacitance from TOP to BOT in cs_array")
    plates = {(a, b) for a, b, _ in dac}
    if len(plates) != 1:
        raise MeasureError(f"integrator1's DAC capacitor should join one pair of nets, not {sorted(plates)}")
    near, far = next(iter(plates))
    cdac = sum(value for _, _, value in dac)
    joined = {"SUM", "BOT", near}
    plate = 0.0
    for a, b, value, kind in sampler + first:
        ends = {a, b}
        if kind == "mim" and ends in ({"TOP", "BOT"}, {near, far}):
            continue
        if kind == "wire" and ends == {"TOP", "BOT"}:
            continue
        touches = ends & {"BOT", near}
        if touches and not ends <= joined:
            plate += value
    return {"cs": cs, "cdac1": cdac, "plate": plate, "gain": (cs + cdac + plate) / cs}


def states(path, bench):
    """The state of each copy, OUT less SUM, at the reads before the first moved transfer and after the last."""
    waves = measure.read_waves(path)
    time = waves["time"]
    instants = np.array(noisebench.reads(bench)) * 1e-9
    if time[0] > instants[0] or time[-1] < instants[-1]:
        raise MeasureError(f"{Path(path).name} does not cover the reads at {instants * 1e9} ns")
    found = []
    for index in range(COPIES):
        names = (f"v(out{index})", f"v(sum{index})")
        for name in names:
            if name not in waves:
                raise MeasureError(f"{Path(path).name} has no vector {name}")
        found.append(np.interp(instants, time, waves[names[0]] - waves[names[1]]))
    return found


def loop_gain(found, bench):
    """The changes of state of the stepped copies against the plain one, and their ratio."""
    base, amplifier, vin = (reads[1] - reads[0] for reads in found)
    by_amplifier, by_vin = amplifier - base, vin - base
    # the step on VIN must show at least half the change that Cs / Cf1 gives it
    expected = bench["delta"] * len(bench["moved"]) * bench["cs"] / bench["cf"]
    if not abs(by_vin) > 0.5 * expected:
        raise MeasureError(f"the step on VIN moved the state by {by_vin * 1e3:.4g} mV, not about "
                           f"{expected * 1e3:.3g} mV")
    return by_amplifier, by_vin, abs(by_amplifier / by_vin)


def agrees(loop, arithmetic):
    return abs(loop - arithmetic) <= AGREEMENT * arithmetic


def figures(folder):
    folder = Path(folder)
    bench = noisebench.settings()
    noise = read_figures(folder / "noise_figures.txt")
    inband = noise["amp_inband_uv"]
    sampled = noise["sum_broadband_uv"] / math.sqrt(bench["osr"])
    parts = noise_gain(folder / "cells.spice")
    by_amplifier, by_vin, loop = loop_gain(states(folder / "noise1.raw", bench), bench)
    amplifier = math.hypot(inband, sampled)
    return {"amp_inband_uv": inband, "amp_sampled_uv": sampled, "amp_total_uv": amplifier,
            "cs_ff": parts["cs"] * 1e15, "cdac1_ff": parts["cdac1"] * 1e15, "plate_ff": parts["plate"] * 1e15,
            "noise_gain": parts["gain"], "vin_noise_uv": parts["gain"] * amplifier,
            "step_amp_mv": by_amplifier * 1e3, "step_vin_mv": by_vin * 1e3, "loop_gain": loop,
            "loop_vin_noise_uv": loop * amplifier, "noise_opinion": float(agrees(loop, parts["gain"]))}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m segprim.modulator.noisepost")
    parser.add_argument("folder", nargs="?", type=Path, help="run folder, else $SIGNOFF_DIR")
    arguments = parser.parse_args(argv)
    folder = sim.run_folder(arguments.folder, "noisepost")
    if folder is None:
        return 2
    return sim.report_figures("noisepost", lambda: figures(folder))


if __name__ == "__main__":
    sys.exit(main())
