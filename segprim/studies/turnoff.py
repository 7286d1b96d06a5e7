import argparse
import sys
import time as clock
from pathlib import Path

import numpy as np

from segprim import sim
from segprim.sampler import bench, measure
from segprim.studies.crossings import CORNERS, CROSSINGS, cells

# a switch counts as open once its gate drive is below this
OFF_DRIVE = 0.3
PROBES = ("v(bot)", "v(clkp)")
GRID = 0.05e-9


def falling(time, signal, begin, end, level=OFF_DRIVE):
    """First time in [begin, end] at which signal falls below level, interpolated between points."""
    inside = np.flatnonzero((time >= begin) & (time <= end))
    if inside.size < 2:
        raise measure.MeasureError(f"no points between {begin:.4g} and {end:.4g} s")
    values = signal[inside]
    if values[0] < level:
        raise measure.MeasureError(f"the drive is already below {level} V at {begin:.4g} s")
    below = np.flatnonzero(values < level)
    if below.size == 0:
        raise measure.MeasureError(f"the drive stays above {level} V from {begin:.4g} to {end:.4g} s")
    after, before = inside[below[0]], inside[below[0] - 1]
    fraction = (signal[before] - level) / (signal[before] - signal[after])
    return float(time[before] + fraction * (time[after] - time[before]))


def instants(waves, setup):
    """Per held sample, times after CLK starts to fall at which the bottom and main switches open, and the
    lowest and highest BOT between the two."""
    missing = [name for name in PROBES + ("v(xdut.gate)", "v(vin)", "v(top)") if name not in waves]
    if missing:
        raise measure.MeasureError(f"{measure.WAVES} lacks {', '.join(missing)}")
    period, early, edge = setup["period"], setup["early"], setup["edge"]
    time = waves["time"]
    bot = waves["v(bot)"]
    bottom_drive = waves["v(clkp)"] - np.minimum(bot, 0.0)
    main_drive = waves["v(xdut.gate)"] - np.maximum(waves["v(vin)"], waves["v(top)"])
    rows = []
    for index in range(setup["record"]):
        fall = (setup["levels"] + 1 + index) * period
        start = fall - early - edge
        bottom = falling(time, bottom_drive, start, fall + period / 4)
        main = falling(time, main_drive, fall - edge, fall + period / 4)
        first, last = sorted((bottom, main))
        window = bot[(time >= first) & (time <= last)]
        low, high = (float(window.min()), float(window.max())) if window.size else (float("nan"),) * 2
        rows.append((bottom - fall, main - fall, low, high))
    return np.array(rows)


def summary(rows):
    bottom, main = rows[:, 0], rows[:, 1]
    skew = main - bottom
    return {
        "bottom": (bottom.min(), bottom.max()),
        "main": (main.min(), main.max()),
        "skew": (skew.min(), skew.max()),
        "bottom_first": int(np.sum(skew > 0)),
        "edges": len(rows),
        "bot": (np.nanmin(rows[:, 2]), np.nanmax(rows[:, 3])),
    }


def simulate(folder, corner, netlists, vdd, early):
    run_folder = Path(folder) / corner["name"]
    deck = bench.write(run_folder, standalone=True, cells=netlists, probes=PROBES, early=early, grid=GRID,
                       corner={"process": corner["process"], "temp": corner["temp"], "cap": corner["cap"], "vdd": vdd})
    sim.run(deck, run_folder)
    setup = measure.read_setup(run_folder / measure.SETUP)
    return summary(instants(measure.read_waves(run_folder / measure.WAVES), setup))


def span(pair, scale=1e9):
    return f"{pair[0] * scale:.2f} to {pair[1] * scale:.2f}"


def table(results, early):
    lines = [f"t_early {early * 1e9:g} ns; times in ns after CLK starts to fall; skew is main minus bottom",
             f"{'corner':<12}{'bottom off':>16}{'main off':>16}{'skew':>16}{'bottom first':>14}{'BOT (mV)':>20}"]
    for name, item in results.items():
        lines.append(f"{name:<12}{span(item['bottom']):>16}{span(item['main']):>16}{span(item['skew']):>16}"
                     f"{item['bottom_first']:>8} of {item['edges']:<3}{span(item['bot'], 1e3):>20}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m segprim.studies.turnoff")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--cells", type=Path, default=Path("build/extracted"))
    parser.add_argument("--early", type=float, default=bench.SAMPLER["early"])
    parser.add_argument("--vdd", type=float, default=1.08)
    parser.add_argument("--jobs", type=int, default=sim.cores())
    parser.add_argument("--crossings", action="store_true", help="run the crossings instead of the six corners")
    arguments = parser.parse_args(argv)
    corners = CROSSINGS if arguments.crossings else CORNERS
    try:
        netlists = cells(arguments.cells)
    except FileNotFoundError as error:
        print(f"turnoff: {error}", file=sys.stderr)
        return 2

    begin = clock.monotonic()
    results, failures = sim.parallel(
        {corner["name"]: (simulate, arguments.folder, corner, netlists, arguments.vdd, arguments.early)
         for corner in corners}, arguments.jobs)
    if failures:
        print("\n".join(failures), file=sys.stderr)
        return 1
    text = table(results, arguments.early)
    print(text)
    print(f"{len(results)} runs, {clock.monotonic() - begin:.0f} s with {arguments.jobs} jobs")
    arguments.folder.mkdir(parents=True, exist_ok=True)
    (arguments.folder / "turnoff.txt").write_text(text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
