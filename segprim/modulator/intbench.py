"""The integrator benches: each integrator in its two phases, the clock plan of the system design, over a staircase
of input levels with the DAC bit that keeps the output near its mid level, then two equal largest steps, the
second with a transfer phase 400 ns long. `python3 -m segprim.modulator.intbench FOLDER` writes
integrator1.sp and integrator2.sp for signoff; the post script is segprim.modulator.intpost.

integrator1 takes the drawn cs_array on TOP and BOT, with the sampler's two switches as bench fixtures (VIN to
TOP while CLK is high, BOT to VSS while CLKP is high); integrator2 takes its input IN from a source.
"""
import argparse
from pathlib import Path

from segprim import kit, sim
from segprim.modulator import integrator, ota, system
from segprim.sampler.sizing import SIZES

PERIOD = system.PERIOD
EDGE = system.EDGE
# phases of the system design's clock plan in ns from the start of a period: (rise, fall), each edge EDGE long
PLAN = {name: (rise, fall) for name, rise, fall, _ in system.CLOCKS}
PHASES = {"C": PLAN["CLK"], "CP": PLAN["CLKP"], "TE": PLAN["transfer_early"], "T": PLAN["transfer"]}
# the state is read here in each period, in the track phase after the transfer before it
READ = 45.0
# the input moves here in each period, after CLKP has fallen and before the next track
MOVE = 75.0


def settings(name):
    found = system.design()
    levels = found["levels"]
    design = integrator.designs()[name]
    caps = integrator.capacitance(design)
    bench = {
        "name": name,
        "ibias": ota.IBIAS,
        "source_resistance": 200.0,
        # trapezoidal integration moved settling_pct by 0.0007 points against gear at the same reltol on the
        # extracted integrator1 at tt, and ran 1.3 times faster (modulator document, section Integrators)
        "reltol": 1e-5,
        "method": "trap",
        "step": 0.5e-9,
        "tmax": 0.5e-9,
        "reset": 40e-9,
        "edge": EDGE * 1e-9,
        "long": 400.0,
        "levels": {"VX": levels["vx"], "VMID": levels["vmid"], "VREFP": levels["vrefp"], "VREFN": levels["vrefn"]},
        "cdac": caps[("NEAR", "FAR")],
        "cf": caps[("SUM", "OUT")],
        "mid": levels["vmid"],
        # the output stays within this of mid on the staircase
        "window": 0.12,
    }
    if name == "integrator1":
        bench["levels"]["VCM"] = levels["vcm"]
        bench.update({"cs": kit.mim_total(SIZES["cs"]), "reference": system.INPUT_MID,
                      "inputs": [round(0.2 + 0.1 * index, 6) for index in range(9)]})
    else:
        bench.update({"cs": caps[("B", "A")], "reference": levels["vmid"],
                      "inputs": [round(0.3 + 0.05 * index, 6) for index in range(11)]})
    return bench


def step(bench, level, bit):
    """Ideal change of the output in one transfer, V."""
    reference = bench["levels"]["VREFP"] if bit else bench["levels"]["VREFN"]
    charge = bench["cs"] * (level - bench["reference"]) - bench["cdac"] * (reference - bench["levels"]["VMID"])
    return charge / bench["cf"]


def sequence(bench):
    """(input level, bit) of every period: a first period whose transfer follows the reset and is not judged, the
    staircase with the bit that keeps the ideal state nearest mid, steps down until the largest upward step fits
    under mid plus twice the window, then that step, the opposite step back to the same state, and that step
    again, the last one with a long transfer."""
    state = bench["mid"]
    first = bench["inputs"][len(bench["inputs"]) // 2]
    cycles = [(first, 1)]
    state += step(bench, first, 1)
    for level in bench["inputs"]:
        bit = min((1, 0), key=lambda candidate: abs(state + step(bench, level, candidate) - bench["mid"]))
        cycles.append((level, bit))
        state += step(bench, level, bit)
    top, low = max(bench["inputs"]), min(bench["inputs"])
    largest = step(bench, top, 0)
    while state + largest > bench["mid"] + 2 * bench["window"]:
        cycles.append((low, 1))
        state += step(bench, low, 1)
        if len(cycles) > len(bench["inputs"]) + 20:
            raise ValueError("the staircase cannot bring the state down for the final steps")
    if abs(step(bench, top, 0) + step(bench, low, 1)) > 1e-9:
        raise ValueError("the largest upward and downward steps are not opposite, so the state does not return")
    cycles += [(top, 0), (low, 1), (top, 0)]
    return cycles


def times(bench):
    """Read instants (ns) of the state before each transfer and after the last one, the instants in the last
    (long) transfer at which a normal transfer would end and just before the long one ends, and the stop time."""
    count = len(sequence(bench))
    reads = [index * PERIOD + READ for index in range(count)]
    last = (count - 1) * PERIOD
    end = last + PHASES["T"][0] + bench["long"] + 2 * EDGE
    reads.append(end + 5.0)
    settle = (last + PHASES["TE"][1], last + PHASES["T"][0] + bench["long"] - 2 * EDGE)
    return reads, settle, end + 10.0


def phase_points(bench, name, high, low=0.0, invert=False, bits=None):
    """PWL points of one phase over the sequence; bits gates it by the bit (DN: bit 0, DPB: bit 1)."""
    cycles = sequence(bench)
    rise, fall = PHASES[name]
    points = []
    for index, (_, bit) in enumerate(cycles):
        start = index * PERIOD
        last = index == len(cycles) - 1
        end_fall = fall if not (last and name in ("T", "TE")) else PHASES["T"][0] + bench["long"] - (name == "TE")
        active = bits is None or bit == bits
        on, off = (low, high) if invert else (high, low)
        if not active:
            on = off
        points += [(start + rise, off), (start + rise + EDGE, on), (start + end_fall, on),
                   (start + end_fall + EDGE, off)]
    if points[0][0] == 0.0 and bits is None and rise == 0.0:
        points[0] = (0.0, points[1][1])
    return points


def clocks(bench):
    high = "{vdd}"
    found = [("C", phase_points(bench, "C", high)), ("CB", phase_points(bench, "C", high, invert=True)),
             ("CP", phase_points(bench, "CP", high)),
             ("TE", phase_points(bench, "TE", high)), ("T", phase_points(bench, "T", high)),
             ("TB", phase_points(bench, "T", high, invert=True)),
             ("DPB", phase_points(bench, "T", high, invert=True, bits=1)),
             ("DN", phase_points(bench, "T", high, bits=0))]
    return [(name, [(f"{time:g}n", value if isinstance(value, str) else f"{value:g}") for time, value in points])
            for name, points in found]


def inputs(bench):
    points = []
    for index, (level, _) in enumerate(sequence(bench)):
        start = index * PERIOD
        if index == 0:
            points.append(("0", f"{level:g}"))
        else:
            points += [(f"{start - PERIOD + MOVE:g}n", None), (f"{start - PERIOD + MOVE + EDGE:g}n", f"{level:g}")]
    # fill each move's first point with the level before it
    filled, last = [], None
    for time, value in points:
        filled.append((time, last if value is None else value))
        last = filled[-1][1]
    return filled


def render(name, standalone=False, cells=(), corner=None, **changes):
    bench = {**settings(name), **changes}
    _, _, stop = times(bench)
    bench["stop"] = stop * 1e-9
    template = sim.load("integrator.sp.j2")
    return template.render(bench=bench, levels=sorted(bench["levels"].items()), clocks=clocks(bench),
                           inputs=inputs(bench), standalone=standalone, cells=cells, corner=corner)


def write(folder, name, **options):
    return sim.write_deck(folder, name, render(name, **options), options.get("standalone", False))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m segprim.modulator.intbench")
    parser.add_argument("folder", type=Path)
    arguments = parser.parse_args(argv)
    for name in ("integrator1", "integrator2"):
        print(write(arguments.folder, name))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
