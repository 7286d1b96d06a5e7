import argparse
import re
import sys
from pathlib import Path

import numpy as np

from segprim import sim
from segprim.sampler import bench, measure, netlist
from segprim.studies.crossings import cells

# the main switch counts as off once its gate is this far above the input
TURN_OFF_DRIVE = 0.3
MODELS = set(netlist.MODELS.values())


def devices(path):
    """sg13_lv devices of a flat netlist whose drain or source is on TOP or BOT, by schematic name."""
    roles = {frozenset((drain, source)): (name, gate) for name, _, drain, gate, source, _ in netlist.BOOTSWITCH_DEVICES}
    found = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] not in MODELS:
            continue
        drain, gate, source = (field.split("__")[0] for field in fields[1:4])
        if not {drain, source} & {"TOP", "BOT"}:
            continue
        role = roles.get(frozenset((drain, source)))
        if role is None or role[1] != gate:
            raise measure.MeasureError(f"{fields[0]} ({drain} {gate} {source}) matches no schematic device")
        probe = f"@n.xdut.{fields[0].lower()}.n{fields[5]}[ids]"
        sizes = dict(re.findall(r"\b([wl])=([0-9.eE+-]+)u\b", line))
        if set(sizes) != {"w", "l"}:
            raise measure.MeasureError(f"{fields[0]} has no w and l in um")
        width, length = (measure.number(sizes[key], f"{fields[0]} {key}") for key in ("w", "l"))
        found.setdefault(role[0], []).append((probe, drain, source, width, length))
    if not found:
        raise measure.MeasureError(f"{path} has no device on TOP or BOT")
    return found


def probes(found):
    return ["v(bot)"] + [probe for fingers in found.values() for probe, *_ in fingers]


def recorded(probe):
    """Name under which ngspice writes a saved device current to the raw file."""
    return probe if probe.startswith("v(") else f"i({probe})"


def conduction(waves, probe, drain, source, node):
    """Channel current out of NODE through one device; PSP gives ids as a magnitude."""
    voltage = {"VSS": np.zeros_like(waves["time"]), "TOP": waves["v(top)"], "BOT": waves["v(bot)"],
               "VIN": waves["v(vin)"]}
    other = source if drain == node else drain
    return np.sign(voltage[node] - voltage[other]) * measure.vector(waves, probe)


def charge(time, current, begin, end):
    """Integral of a piecewise-linear current from BEGIN to END, interpolated at both ends."""
    if not time[0] <= begin < end <= time[-1]:
        raise measure.MeasureError(f"window {begin:.4g} to {end:.4g} s lies outside the record")
    inside = (time > begin) & (time < end)
    points = np.concatenate([[begin], time[inside], [end]])
    return float(np.trapezoid(np.interp(points, time, current), points))


def windows(waves, setup, gap):
    """Per held sample: CLKP low, main switch off, transfer start, and the input slope sign."""
    period, early, edge = setup["period"], setup["early"], setup["edge"]
    time = waves["time"]
    gate, vin = measure.vector(waves, "v(xdut.gate)"), measure.vector(waves, "v(vin)")
    result = []
    for index in range(setup["record"]):
        fall = (setup["levels"] + 1 + index) * period
        low = fall - early + edge
        after = (time > fall) & (time < fall + gap)
        off = np.flatnonzero(after & (gate < vin + TURN_OFF_DRIVE))
        if off.size == 0:
            raise measure.MeasureError(f"main gate does not fall below VIN + {TURN_OFF_DRIVE} V after {fall:.4g} s")
        slope = np.diff(measure.sample(waves, "v(vin)", [low - edge, low]))[0]
        result.append((low, time[off[0]], fall + gap, slope, fall))
    return result


def study(folder, found, gap):
    folder = Path(folder)
    setup = measure.read_setup(folder / measure.SETUP)
    waves = measure.read_waves(folder / measure.WAVES)
    missing = [recorded(name) for name in probes(found) if recorded(name) not in waves]
    if missing:
        raise measure.MeasureError(f"{measure.WAVES} lacks the probes {', '.join(missing)}")
    time = waves["time"]
    spans = windows(waves, setup, gap)

    rows = {}
    for name, fingers in found.items():
        node = "BOT" if any("BOT" in (drain, source) for _, drain, source, *_ in fingers) else "TOP"
        current = sum(conduction(waves, recorded(probe), drain, source, node) for probe, drain, source, *_ in fingers)
        early = np.array([charge(time, current, low, off) for low, off, _, _, _ in spans])
        floating = np.array([charge(time, current, off, transfer) for _, off, transfer, _, _ in spans])
        rows[name] = {"node": node, "early": early, "float": floating}

    bot = waves["v(bot)"]
    excursion = {}
    for window, (first, last) in {"early": (0, 1), "float": (1, 2)}.items():
        for slope in ("rising", "falling"):
            picked = [span for span in spans if (span[3] > 0) == (slope == "rising")]
            if not picked:
                raise measure.MeasureError(f"no {slope} sample in the record")
            values = [bot[(time >= span[first]) & (time <= span[last])] for span in picked]
            excursion[window, slope] = (max(value.max() for value in values), min(value.min() for value in values))
    delays = np.array([off - fall for _, off, _, _, fall in spans])
    return rows, excursion, delays, setup["cycles"]


def report(rows, excursion, delays, cs, cycles):
    lines = [f"main switch off {delays.min() * 1e9:.2f} to {delays.max() * 1e9:.2f} ns after CLK starts to fall",
             f"{'device':<12}{'node':>5}{'window':>8}{'mean fC':>10}{'min fC':>10}{'max fC':>10}{'on Cs uV':>10}"]
    for name, row in rows.items():
        # the main switch still conducts the tracking current before it opens, and what leaks
        # into TOP is not held charge, so only the floating bottom plate is read onto Cs
        bottom = row["node"] == "BOT"
        for window in ("early", "float") if bottom else ("float",):
            values = row[window]
            held = f"{measure.residual(values, cycles) / cs * 1e6:>10.1f}" if bottom else f"{'-':>10}"
            lines.append(f"{name:<12}{row['node']:>5}{window:>8}{values.mean() * 1e15:>10.3f}{values.min() * 1e15:>10.3f}"
                         f"{values.max() * 1e15:>10.3f}{held}")
    for (window, slope), (high, low) in excursion.items():
        lines.append(f"BOT {window:<6}{slope:<8} highest {high * 1e3:8.1f} mV  lowest {low * 1e3:8.1f} mV")
    return "\n".join(lines)


def off_current(folder, process, temp, bottom, fingers):
    """DC channel current of the bottom switch, as drawn, with CLKP at VSS and BOT held at one voltage."""
    lengths = {length for *_, length in fingers}
    if len(lengths) != 1:
        raise measure.MeasureError(f"bottom switch fingers differ in length: {sorted(lengths)}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "off_current.sp"
    deck.write_text(sim.load("off_current.sp.j2").render(
        process=process, temp=temp, bottom=bottom,
        width=sum(width for *_, width, _ in fingers), length=lengths.pop(), fingers=len(fingers)))
    sim.spiceinit(folder)
    sim.run(deck, folder, output=None)
    return parse_current((folder / "ngspice.log").read_text())


def parse_current(text):
    values = re.findall(r"^@n\.xbottom\.nsg13_lv_nmos\[ids\]\s*=\s*(\S+)", text, flags=re.MULTILINE)
    if len(values) != 1:
        raise measure.MeasureError(f"expected one off current in the log, found {len(values)}")
    return measure.number(values[0], "off current")


def hand_check(rows, excursion, delays, gap, current):
    """The largest float charge of the bottom switch against its DC current at the lowest BOT."""
    lowest = excursion["float", "falling"][1]
    duration = gap - float(np.mean(delays))
    largest = float(np.min(rows["xbottom"]["float"]))
    return (f"hand check: DC off current {current * 1e9:.1f} nA at BOT = {lowest * 1e3:.1f} mV, "
            f"{current * duration * 1e15:.3f} fC over the {duration * 1e9:.1f} ns float, "
            f"against the largest float charge of {abs(largest) * 1e15:.3f} fC")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m segprim.studies.leakage")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--cells", type=Path, default=Path("build/extracted"))
    parser.add_argument("--process", default="ff")
    parser.add_argument("--temp", type=float, default=125)
    parser.add_argument("--cap", default="typ", choices=["typ", "bcs", "wcs"])
    parser.add_argument("--early", type=float, default=bench.SAMPLER["early"])
    parser.add_argument("--rerun", action="store_true", help="simulate even if the folder holds a run")
    arguments = parser.parse_args(argv)

    try:
        netlists = cells(arguments.cells)
        found = devices(netlists["bootswitch"])
        folder = arguments.folder
        if arguments.rerun or not (folder / measure.WAVES).is_file():
            corner = {"process": arguments.process, "temp": arguments.temp, "cap": arguments.cap}
            deck = bench.write(folder, standalone=True, cells=netlists, corner=corner,
                               probes=probes(found), early=arguments.early)
            sim.run(deck, folder)
        rows, excursion, delays, cycles = study(folder, found, bench.SAMPLER["gap"])
        figures = measure.figures(folder)
        current = off_current(folder / "off_current", arguments.process, arguments.temp,
                              excursion["float", "falling"][1], found["xbottom"])
    except (FileNotFoundError, RuntimeError, measure.MeasureError) as error:
        print(f"leakage: {error}", file=sys.stderr)
        return 2
    print(report(rows, excursion, delays, bench.SAMPLER["cs"], cycles))
    print(hand_check(rows, excursion, delays, bench.SAMPLER["gap"], current))
    print(f"sfdr_db = {figures['sfdr_db']:.2f}  residual_uv = {figures['residual_uv']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
