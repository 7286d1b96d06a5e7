"""The integrator benches: each integrator in its two phases, on the clock plan of the system design, over a
fixed-seed pseudo-random sequence of input levels and DAC bits, then its largest step with a transfer phase
300 ns long. `python3 -m segprim.modulator.intbench FOLDER` writes integrator1.sp and
integrator2.sp for signoff; the post script is segprim.modulator.intpost.

integrator1 takes the drawn cs_array on TOP and BOT, with the sampler's two switches as bench fixtures (VIN to
TOP while CLK is high, BOT to VSS while CLKP is high); integrator2 takes its input IN from a source.
"""
import argparse
import math
from pathlib import Path

import numpy as np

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
SEED = 24
JUDGED = 64


def settings(name, **changes):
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
        # trtol 30 against ngspice's 7 ran integrator1 a fifth to a third faster and integrator2 a fifth, and moved
        # no coefficient by more than half its standard error at tt and ss 125 C after extraction
        "trtol": 30,
        # a 1 ns largest step runs the bench 12% faster than 0.5 ns and moved the extracted integrator1's
        # nonlinearity at ss 125 C by 4% and its memory by a third of its standard error
        "step": 1e-9,
        "tmax": 1e-9,
        "reset": 40e-9,
        "edge": EDGE * 1e-9,
        "long": 300.0,
        "seed": SEED,
        "judged": JUDGED,
        "levels": {"VX": levels["vx"], "VMID": levels["vmid"], "VREFP": levels["vrefp"], "VREFN": levels["vrefn"]},
        "cdac": caps[("NEAR", "FAR")],
        "cf": caps[("SUM", "OUT")],
        "mid": levels["vmid"],
        # the far plate's level in track
        "dac_mid": levels["vmid"],
        # the ideal state stays within twice this of mid
        "window": 0.12,
        # input moves: "loop" where the loop moves it, "held" in the track phase after the read
        "move": "loop",
        # the change of state that each bit adds to the ideal one, as the plan of bits takes it, V (bit 1, bit 0)
        "offsets": (0.0, 0.0),
        "read": READ,
    }
    if name == "integrator1":
        bench["levels"]["VCM"] = levels["vcm"]
        # VIN moves while the sampler holds, in the transfer
        bench.update({"cs": kit.mim_total(SIZES["cs"]), "reference": system.INPUT_MID, "range": (0.2, 1.0),
                      "follow": 0.0, "at": 75.0})
    else:
        # IN is the first integrator's output, which settles through the transfer in the loop
        # its DAC moves the state 4.8 to 5.6 mV more on bit 0 than the ideal change at the six corners after
        # extraction, which would walk the state out of the amplifier's range in 70 periods if the plan of bits
        # did not take it (the sign-off run of the commit that adds this line)
        # a largest step of 2 ns read every coefficient within a third of its standard error of 1 ns at tt and ss
        # 125 C after extraction and ran a fifth to a third faster; integrator1's did not
        bench.update({"cs": caps[("B", "A")], "reference": levels["vmid"], "range": (0.25, 0.85),
                      "follow": system.transfer_time() / 5.7, "at": PHASES["T"][0] + EDGE,
                      "offsets": (0.0, 5.3e-3), "step": 2e-9, "tmax": 2e-9})
    bench.update(changes)
    if bench["move"] == "held":
        # the level moves 2 ns after an early read and has 16 ns to settle on Cs before CLKP falls
        bench.update({"read": 30.0, "at": PERIOD + 32.0, "follow": 0.0})
    elif bench["move"] != "loop":
        raise ValueError(f"input move {bench['move']!r} is neither loop nor held")
    return bench


def dac(bench, bit):
    """Ideal change of the output in one transfer from the DAC alone, V."""
    reference = bench["levels"]["VREFP"] if bit else bench["levels"]["VREFN"]
    return -bench["cdac"] * (reference - bench["dac_mid"]) / bench["cf"]


def step(bench, level, bit):
    """Ideal change of the output in one transfer, V."""
    return bench["cs"] * (level - bench["reference"]) / bench["cf"] + dac(bench, bit)


def planned(bench, level, bit):
    """The change of state that the plan of bits takes for one transfer, V."""
    return step(bench, level, bit) + bench["offsets"][0 if bit else 1]


def sequence(bench):
    """(input level, bit) of every period: a first period at the input's reference level, whose transfer
    follows the reset and is not judged, the pseudo-random part of JUDGED transfers, steps down until the largest
    upward step fits under mid plus twice the window, and that step with a long transfer.

    The input holds each level for one to three periods, drawn uniformly over the range, and the bit is the one
    that keeps the planned state nearest mid, as a loop's comparator gives it, except that one transfer in three
    takes the other bit where the state stays in its window; so the record holds runs of equal bits beside
    alternations, and neither bit follows from the state alone."""
    rng = np.random.default_rng(bench["seed"])
    low, high = bench["range"]
    limit = 2 * bench["window"]
    first = bench["reference"]
    cycles = [(first, 1)]
    state = bench["mid"] + planned(bench, first, 1)
    level, hold = first, 0
    while len(cycles) < 1 + bench["judged"]:
        if hold == 0:
            level, hold = round(float(rng.uniform(low, high)), 3), int(rng.integers(1, 4))
        hold -= 1
        after = {bit: state + planned(bench, level, bit) - bench["mid"] for bit in (1, 0)}
        nearest = min(after, key=lambda bit: abs(after[bit]))
        other = 1 - nearest
        bit = other if rng.random() < 1 / 3 and abs(after[other]) <= limit else nearest
        cycles.append((level, bit))
        state += planned(bench, level, bit)
    largest = planned(bench, high, 0)
    while state + largest > bench["mid"] + limit:
        cycles.append((low, 1))
        state += planned(bench, low, 1)
        if len(cycles) > bench["judged"] + 20:
            raise ValueError("the sequence cannot bring the state down for the final step")
    return cycles + [(high, 0)]


def judged(bench):
    """Indices of the judged transfers: all but the first, which follows the reset, and the last, long one."""
    return np.arange(1, len(sequence(bench)) - 1)


def times(bench):
    """Read instants (ns) of the state before each transfer and after the last one, the instants in the last
    (long) transfer at which a normal transfer would end and just before the long one ends, and the stop time."""
    count = len(sequence(bench))
    reads = [index * PERIOD + bench["read"] for index in range(count)]
    last = (count - 1) * PERIOD
    end = last + PHASES["T"][0] + bench["long"] + 2 * EDGE
    reads.append(end + 5.0)
    settle = (last + PHASES["TE"][1], last + PHASES["T"][0] + bench["long"] - 2 * EDGE)
    return reads, settle, end + 10.0


def phase_points(cycles, name, high, low=0.0, invert=False, bits=None, long=None):
    """PWL points of one phase over the cycles; bits gates it by the bit (DN: bit 0, DPB: bit 1)."""
    rise, fall = PHASES[name]
    points = []
    for index, (_, bit) in enumerate(cycles):
        start = index * PERIOD
        last = index == len(cycles) - 1
        end_fall = fall if not (last and long and name in ("T", "TE")) else PHASES["T"][0] + long - (name == "TE")
        active = bits is None or bit == bits
        on, off = (low, high) if invert else (high, low)
        if not active:
            on = off
        points += [(start + rise, off), (start + rise + EDGE, on), (start + end_fall, on),
                   (start + end_fall + EDGE, off)]
    if points[0][0] == 0.0 and bits is None and rise == 0.0:
        points[0] = (0.0, points[1][1])
    return points


def clocks(cycles, long=None):
    high = "{vdd}"
    found = [("C", phase_points(cycles, "C", high)), ("CB", phase_points(cycles, "C", high, invert=True)),
             ("CP", phase_points(cycles, "CP", high)),
             ("TE", phase_points(cycles, "TE", high, long=long)), ("T", phase_points(cycles, "T", high, long=long)),
             ("TB", phase_points(cycles, "T", high, invert=True, long=long)),
             ("DPB", phase_points(cycles, "T", high, invert=True, bits=1, long=long)),
             ("DN", phase_points(cycles, "T", high, bits=0, long=long))]
    return [(name, [(f"{time:g}n", value if isinstance(value, str) else f"{value:g}") for time, value in points])
            for name, points in found]


def arrival(bench, index):
    """Instant (ns) at which the input starts to move to the level of period index."""
    return (index - 1) * PERIOD + bench["at"]


def input_points(bench):
    """(time in ns, value) of the input: each level reached before its own track phase ends, moving at the
    bench's instant, in one edge or on an exponential of time constant follow."""
    cycles = sequence(bench)
    points = [(0.0, cycles[0][0])]
    for index in range(1, len(cycles)):
        before, level = cycles[index - 1][0], cycles[index][0]
        start = arrival(bench, index)
        if level == before:
            continue
        points.append((start, before))
        if bench["follow"]:
            for step_ns in range(4, 41, 4):
                fraction = 1 - math.exp(-step_ns / bench["follow"])
                points.append((start + step_ns, before + (level - before) * fraction))
            points.append((start + 41.0, level))
        else:
            points.append((start + EDGE, level))
    return points


def input_at(bench, instants):
    """The input's value at instants (ns), from its PWL points."""
    points = input_points(bench)
    return np.interp(instants, [time for time, _ in points], [value for _, value in points])


def inputs(bench):
    return [(f"{time:g}n" if time else "0", f"{value:.9g}") for time, value in input_points(bench)]


def render(name, standalone=False, cells=(), corner=None, **changes):
    bench = settings(name, **changes)
    _, _, stop = times(bench)
    bench["stop"] = stop * 1e-9
    template = sim.load("integrator.sp.j2")
    return template.render(bench=bench, levels=sorted(bench["levels"].items()),
                           clocks=clocks(sequence(bench), bench["long"]), inputs=inputs(bench),
                           standalone=standalone, cells=cells, corner=corner)


def far_reads(bench):
    """Instants (ns) at which the far plate is read, as CLKP starts to fall and the near plate is let go, and
    the bit of the transfer before each: every period after the first but the last."""
    cycles = sequence(bench)
    return [(index * PERIOD + PHASES["CP"][1], cycles[index - 1][1]) for index in range(1, len(cycles))]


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
