"""The ota bench: open-loop gain, unity-gain frequency, loop crossover and phase margin with an integrator's load,
output range, in-band input noise, offset and current. `python3 -m segprim.modulator.otabench FOLDER` writes
FOLDER/ota.sp (the ota cell with the first integrator's load), ota_dc.sp (its operating point alone) and ota2.sp
(the ota2 cell with the second integrator's load) for signoff."""
import argparse
from pathlib import Path

from segprim import sim
from segprim.modulator import system
from segprim.modulator.ota import IBIAS

# Metal5 plate to substrate over the MIM capacitance, from the sampler's Cs (about 80 fF for 1089 fF)
PLATE_FRACTION = system.BOTTOM_PLATE / system.capacitors()["cs"]


def settings(cell="ota"):
    """The bench of cell: ota with the first integrator's load in its transfer, ota2 with the second's."""
    found = system.design()
    caps = found["caps"]
    vx = found["levels"]["vx"]
    mid = found["levels"]["vmid"]
    if cell == "ota":
        load = {"cf": caps["cf1"], "cin": caps["cs"] + caps["cdac1"] + caps["bottom"] + system.OTA_INPUT,
                "cout": PLATE_FRACTION * caps["cf1"], "beta": found["beta"][0]}
    elif cell == "ota2":
        load = {"cf": caps["cf2"], "cin": caps["cs2"] + caps["cdac2"] + system.OTA_INPUT,
                "cout": PLATE_FRACTION * caps["cf2"], "beta": found["beta"][1]}
    else:
        raise ValueError(f"no ota bench for cell {cell!r}")
    return {
        "cell": cell,
        **load,
        "ibias": IBIAS,
        "vx": vx,
        # OUT rests at the level that stands for a zero state of the first integrator
        "shift": mid - vx,
        "mid": mid,
        "points": 40,
        "start": 10.0,
        "stop": 1e9,
        # the band of the loop's record: one bin of 65536 at 10 MS/s up to the band edge
        "band_low": 1e7 / 65536,
        "band_high": 1e7 / (2 * 128),
        # output levels of the range sweep, about mid
        "low": 0.05,
        "high": 1.05,
        "step": 0.05,
    }


def levels(bench):
    """Level shifts of the range sweep, so that OUT steps from bench['low'] to bench['high']."""
    if not bench["low"] < bench["mid"] < bench["high"] or bench["step"] <= 0:
        raise ValueError("the range sweep must run from below the mid level to above it in positive steps")
    count = round((bench["high"] - bench["low"]) / bench["step"])
    return [round(bench["low"] + index * bench["step"] - bench["vx"], 6) for index in range(count + 1)]


def render(full=True, standalone=False, cell=None, corner=None, seed=None, amplifier="ota", **changes):
    """The deck of amplifier; full=False keeps only the operating point, for the mismatch samples of the offset.
    cell is the netlist file of a standalone deck."""
    bench = {**settings(amplifier), **changes}
    if standalone and (cell is None or corner is None):
        raise ValueError("a standalone deck needs the cell netlist and a corner")
    return sim.load("ota.sp.j2").render(bench=bench, levels=levels(bench), full=full, standalone=standalone, cell=cell,
                                        corner=corner, seed=seed)


def write(folder, name="ota", **options):
    return sim.write_deck(folder, name, render(**options), options.get("standalone", False))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m segprim.modulator.otabench")
    parser.add_argument("folder", type=Path)
    arguments = parser.parse_args(argv)
    print(write(arguments.folder))
    print(write(arguments.folder, name="ota_dc", full=False))
    print(write(arguments.folder, name="ota2", amplifier="ota2"))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
