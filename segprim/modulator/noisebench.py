"""The noise1 bench: the first amplifier's noise at its own input and its gain to VIN. `python3 -m
segprim.modulator.noisebench FOLDER` writes FOLDER/noise1.sp for signoff; the post script is
segprim.modulator.noisepost.

The ota cell, closed in the first integrator's transfer with the design's capacitors, gives by .noise the
amplifier's in-band noise at its input and its broadband noise on the summing node from fs/2 up, which the end
of each transfer holds. Three copies of integrator1 with the drawn cs_array then run a few periods of the clock
plan: one as it is, one with a step on its amplifier's non-inverting input in the transfers of MOVED, and one with
the same step on VIN in their track phases; the ratio of the two changes of state is the noise gain that the
switched loop itself applies, for the second opinion.
"""
import argparse
from pathlib import Path

from segprim import sim
from segprim.modulator import intbench, model, otabench, system
from segprim.modulator.ota import IBIAS

PERIOD = system.PERIOD
# periods whose transfers (VX) or track phases (VIN) carry the step, after one period that follows the reset; the
# state is read in the period after the last
MOVED = (1, 2)
PERIODS = 4


def settings():
    found = system.design()
    caps, levels = found["caps"], found["levels"]
    ota = otabench.settings("ota")
    return {
        "name": "noise1",
        "ibias": IBIAS,
        "vx": levels["vx"],
        "shift": levels["vmid"] - levels["vx"],
        "vcm": levels["vcm"],
        "vrefp": levels["vrefp"],
        "vrefn": levels["vrefn"],
        "vmid": levels["vmid"],
        "cf": caps["cf1"],
        "cs": caps["cs"],
        # the capacitors that each transfer connects to the summing node and the track phase resets
        "switched": caps["cs"] + caps["cdac1"] + caps["bottom"],
        "cout": ota["cout"],
        # 1 Gohm against Cf1's 0.15 Gohm at the band's lowest frequency
        "feedback": 1e9,
        "points": 20,
        "band_low": ota["band_low"],
        "band_high": ota["band_high"],
        # from half the sampling rate to well above the amplifier's last pole
        "fold_low": model.RATE / 2,
        "fold_high": 3e9,
        "osr": model.OSR,
        # the switched copies: VIN at mid scale and alternate bits, so that the state stays near mid
        "vin": system.INPUT_MID,
        "source_resistance": 200.0,
        "delta": 5e-3,
        "moved": MOVED,
        "periods": PERIODS,
        "reset": 40e-9,
        "edge": system.EDGE * 1e-9,
        "method": "trap",
        # 1e-4 against 1e-5 moved loop_gain by under 0.1% at ss 125 C and ran the transient a fifth faster
        "reltol": 1e-4,
        "trtol": 30,
        "step": 1e-9,
        "stop": ((PERIODS - 1) * PERIOD + intbench.READ + 5.0) * 1e-9,
    }


def cycles(bench):
    return [(bench["vin"], 1 - index % 2) for index in range(bench["periods"])]


def vx_points(bench):
    """VX of the second copy: the step from before each moved transfer starts until after its bottom-plate side
    opens, back before CP joins Cdac1's near plate to VX again."""
    rise = intbench.PHASES["T"][0] - 2 * system.EDGE
    fall = intbench.PHASES["TE"][1] + system.EDGE
    high = bench["vx"] + bench["delta"]
    points = [(0.0, bench["vx"])]
    for index in bench["moved"]:
        start = index * PERIOD
        points += [(start + rise, bench["vx"]), (start + rise + system.EDGE, high), (start + fall, high),
                   (start + fall + system.EDGE, bench["vx"])]
    return points


def vin_points(bench):
    """VIN of the third copy: the step through the track phases of the moved periods, each move in the transfer
    before, as the integrator bench moves it."""
    high = bench["vin"] + bench["delta"]
    first, last = bench["moved"][0], bench["moved"][-1]
    if list(bench["moved"]) != list(range(first, last + 1)):
        raise ValueError("the moved periods must follow one another")
    at = intbench.settings("integrator1")["at"]
    return [(0.0, bench["vin"]), ((first - 1) * PERIOD + at, bench["vin"]),
            ((first - 1) * PERIOD + at + system.EDGE, high), (last * PERIOD + at, high),
            (last * PERIOD + at + system.EDGE, bench["vin"])]


def reads(bench):
    """Instants (ns) of the state's reads before the first moved transfer and after the last."""
    return ((bench["moved"][0]) * PERIOD + intbench.READ, (bench["moved"][-1] + 1) * PERIOD + intbench.READ)


def pwl(points):
    return [(f"{time:g}n" if time else "0", f"{value:.9g}") for time, value in points]


def render(standalone=False, cells=(), corner=None):
    if standalone and corner is None:
        raise ValueError("a standalone deck needs a corner")
    bench = settings()
    levels = {"VMID": bench["vmid"], "VCM": bench["vcm"], "VREFP": bench["vrefp"], "VREFN": bench["vrefn"]}
    return sim.load("noise.sp.j2").render(bench=bench, standalone=standalone, cells=cells, corner=corner,
                                          levels=sorted(levels.items()), clocks=intbench.clocks(cycles(bench)),
                                          vx_points=pwl(vx_points(bench)), vin_points=pwl(vin_points(bench)))


def write(folder, **options):
    return sim.write_deck(folder, "noise1", render(**options), options.get("standalone", False))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m segprim.modulator.noisebench")
    parser.add_argument("folder", type=Path)
    arguments = parser.parse_args(argv)
    print(write(arguments.folder))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
