import argparse
import math
import sys
from pathlib import Path

import jinja2

from segprim import kit, sim
from segprim.sampler.sizing import SIZES, TIMING

# the sampler bench's own settings in place of some of sim.SIMULATION, from the study in the yield document
SAMPLER_SETTINGS = {"save": "written", "trtol": 1.5, "step": 1e-9, "method": "trap", "reltol": 5e-6}

# bench timing and stimulus
SAMPLER = {
    "period": 100e-9,
    "edge": 1e-9,
    "early": TIMING["early"],
    # longest delay from the fall of CLK to the charge transfer
    "gap": 20e-9,
    # the short form of the form study in the yield document; Ron rises and Vgs falls with the input over the
    # nine levels of the long form, so the ends and the middle of the range hold both rows
    "levels": [0.2, 0.6, 1.0],
    "current": 20e-6,
    "record": 23,
    "cycles": 11,
    "offset": 0.6,
    "amplitude": 0.4,
    "cs": kit.mim_total(SIZES["cs"]),
    "gain": 1e6,
    "conductance": 1e-3,
    "source_resistance": 10.0,
    "bleed": 1e12,
    "bleed_top": 1e9,
    "settle": 10e-9,
    "grid": 0.5e-9,
}

# standalone runs
STANDALONE = {
    "vdd": 1.08,
    "temp": 27,
    "process": "tt",
    "cap": "typ",
}


def timing(bench):
    period = bench["period"]
    edge = bench["edge"]
    early = bench["early"]
    levels = len(bench["levels"])
    track = period / 2

    # points within a period, counted from the fall of CLK
    return {
        "levels": levels,
        "start": levels * period,
        "stop": (levels + bench["record"]) * period + track,
        "frequency": bench["cycles"] / bench["record"] / period,
        "current_on": track + 5e-9,
        "current_off": period - early - 2e-9,
        "ron_read": period - early - 3e-9,
        "transfer_width": track - 3e-9 - bench["gap"] - edge,
        "held_read": track - 4e-9,
        "edge_window": edge + 2e-9,
    }


def staircase(bench, derived):
    period = bench["period"]
    edge = bench["edge"]
    # levels change in mid-hold, away from both clock edges
    step = period / 4
    points = [(0.0, bench["levels"][0])]
    for index, level in enumerate(bench["levels"][1:], start=1):
        points.append((index * period + step, bench["levels"][index - 1]))
        points.append((index * period + step + edge, level))
    points.append((derived["start"], bench["levels"][-1]))
    points.append((derived["start"] + edge, bench["offset"]))
    return points


def current_steps(bench, derived):
    period = bench["period"]
    edge = bench["edge"]
    points = [(0.0, 0.0)]
    for index in range(derived["levels"]):
        begin = index * period
        points.append((begin + derived["current_on"], 0.0))
        points.append((begin + derived["current_on"] + edge, bench["current"]))
        points.append((begin + derived["current_off"], bench["current"]))
        points.append((begin + derived["current_off"] + edge, 0.0))
    return points


def check(bench):
    record = bench["record"]
    cycles = bench["cycles"]
    if cycles % 2 == 0 or math.gcd(record, cycles) != 1 or not 0 < cycles < record / 2:
        raise ValueError(f"cycles {cycles} must be odd, coprime with record {record} and below record/2")
    if not 0 < bench["gap"] < bench["period"] / 2 - 20e-9:
        raise ValueError(f"gap {bench['gap']} must leave the transfer inside the hold phase")
    if not 0 <= bench["early"] < bench["period"] / 2 - bench["settle"] - 5e-9:
        raise ValueError(f"early {bench['early']} leaves no settled track phase")


SUPPLIES = ("vsupply", "vclk", "vclkp")


def written(ideal=False, probes=()):
    """Vectors that the sampler deck writes to its raw file."""
    found = ["v(vin)", "v(top)", "v(out)", "v(vdd)", "v(clk)"] + ([] if ideal else ["v(xdut.gate)"])
    return found + ["charge_supply", "charge_clk", "charge_clkp"] + list(probes)


def saved(ideal=False):
    """Vectors that the simulator must keep for the raw file: the written nodes and the supply branches."""
    return [name for name in written(ideal) if name.startswith("v(")] + [f"{name}#branch" for name in SUPPLIES]


def settings_of(settings=None):
    """The simulator settings with the given ones in place of those of SIMULATION; None gives the sampler
    bench's own."""
    return sim.settings(SAMPLER_SETTINGS if settings is None else settings, SAMPLER["period"])


def view_cells():
    return {name: sim.ROOT / "views" / f"{name}.spice" for name in ("bootswitch", "cs_array")}


def render(ideal=False, standalone=False, cells=None, corner=None, probes=(), linear=True, uncharged=False,
           seed=None, draws=(), settings=None, **changes):
    """The sampler deck; linear=False keeps every time step of the simulator in the raw file, and uncharged
    starts the transient from an operating point with both plates of Cb at 0 V. A seed makes a standalone deck
    one mismatch sample, draws are device parameters that it prints after the transient, and settings replace
    some of the simulator settings."""
    if seed is not None and not (standalone and not ideal):
        raise ValueError("a mismatch seed needs a standalone deck of the drawn cells")
    if seed is not None and (isinstance(seed, bool) or not isinstance(seed, int) or seed < 1):
        raise ValueError(f"seed {seed!r} is not a positive whole number")
    simulation = settings_of(settings)
    unknown = set(changes) - set(SAMPLER)
    if unknown:
        raise ValueError(f"unknown bench parameters: {', '.join(sorted(unknown))}")
    bench = {**SAMPLER, **changes}
    check(bench)
    derived = timing(bench)

    template = sim.load("sampler.sp.j2")
    return template.render(
        bench=bench,
        derived=derived,
        simulation=simulation,
        staircase=staircase(bench, derived),
        current=current_steps(bench, derived),
        ideal=ideal,
        standalone=standalone or ideal,
        cells=cells or view_cells(),
        corner={**STANDALONE, **(corner or {})},
        probes=list(probes),
        vectors=" ".join(written(ideal, probes)),
        saved=" ".join(saved(ideal)),
        linear=linear,
        uncharged=uncharged,
        seed=seed,
        draws=list(draws),
    )


def write(folder, name="sampler", **options):
    return sim.write_deck(folder, name, render(**options), options.get("standalone", False))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m segprim.sampler.bench")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--standalone", action="store_true", help="add models, cells, vdd and temperature")
    parser.add_argument("--record", type=int, default=SAMPLER["record"])
    parser.add_argument("--cycles", type=int, default=SAMPLER["cycles"])
    parser.add_argument("--early", type=float, default=SAMPLER["early"])
    parser.add_argument("--gap", type=float, default=SAMPLER["gap"])
    parser.add_argument("--cs", type=float, default=SAMPLER["cs"])
    parser.add_argument("--process", default=STANDALONE["process"])
    parser.add_argument("--cap", default=STANDALONE["cap"], choices=["typ", "bcs", "wcs"])
    parser.add_argument("--temp", type=float, default=STANDALONE["temp"])
    parser.add_argument("--vdd", type=float, default=STANDALONE["vdd"])
    parser.add_argument("--cells", type=Path, help="folder with bootswitch.spice and cs_array.spice other than views/")
    arguments = parser.parse_args(argv)

    changes = {
        "record": arguments.record,
        "cycles": arguments.cycles,
        "early": arguments.early,
        "gap": arguments.gap,
        "cs": arguments.cs,
    }
    corner = {"process": arguments.process, "cap": arguments.cap, "temp": arguments.temp, "vdd": arguments.vdd}
    try:
        cells = None
        if arguments.cells:
            cells = {name: arguments.cells.resolve() / f"{name}.spice" for name in ("bootswitch", "cs_array")}
        sampler = write(arguments.folder, standalone=arguments.standalone, corner=corner, cells=cells, **changes)
        floor = write(arguments.folder, name="floor", ideal=True, **changes)
    except (ValueError, RuntimeError, jinja2.TemplateError) as error:
        print(f"bench: {error}", file=sys.stderr)
        return 1
    print(sampler)
    print(floor)
    return 0


if __name__ == "__main__":
    sys.exit(main())
