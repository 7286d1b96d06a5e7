import argparse
import sys
import time
from pathlib import Path

from segprim import sim
from segprim.sampler import bench, measure

LIMITS = Path("signoff/segprim.limits.toml")
FIGURES = ("sfdr_db", "residual_uv", "vgs_min_ratio", "ron_max_ohm", "clock_current_ua")

# process, temperature and capacitor corners at 1.08 V that signoff does not run
CROSSINGS = [
    {"name": "ss_cold", "process": "ss", "temp": -40, "cap": "typ"},
    {"name": "ss_hot_bcs", "process": "ss", "temp": 125, "cap": "bcs"},
    {"name": "ss_hot_wcs", "process": "ss", "temp": 125, "cap": "wcs"},
    {"name": "ff_cold_wcs", "process": "ff", "temp": -40, "cap": "wcs"},
    {"name": "ff_hot_bcs", "process": "ff", "temp": 125, "cap": "bcs"},
    {"name": "ff_hot_wcs", "process": "ff", "temp": 125, "cap": "wcs"},
    {"name": "sf_hot", "process": "sf", "temp": 125, "cap": "typ"},
]

# the corners of signoff/segprim.toml, for a run of the same bench outside signoff
CORNERS = [
    {"name": "tt", "process": "tt", "temp": 27, "cap": "typ"},
    {"name": "ss_hot", "process": "ss", "temp": 125, "cap": "typ"},
    {"name": "ff_cold", "process": "ff", "temp": -40, "cap": "typ"},
    {"name": "ff_hot", "process": "ff", "temp": 125, "cap": "typ"},
    {"name": "fs_hot", "process": "fs", "temp": 125, "cap": "typ"},
    {"name": "tt_hot", "process": "tt", "temp": 125, "cap": "typ"},
]


def cells(folder):
    folder = Path(folder).resolve()
    found = {name: folder / f"{name}.spice" for name in ("bootswitch", "cs_array")}
    missing = [str(path) for path in found.values() if not path.is_file()]
    if missing:
        raise FileNotFoundError(f"no extracted netlist {', '.join(missing)}; run signoff extract first")
    return found


def simulate(folder, corner, netlists, vdd, limits):
    run_folder = Path(folder) / corner["name"]
    deck = bench.write(run_folder, standalone=True, cells=netlists,
                       corner={"process": corner["process"], "temp": corner["temp"], "cap": corner["cap"], "vdd": vdd})
    elapsed = sim.run(deck, run_folder)
    result = measure.figures(run_folder, limits)
    result["seconds"] = elapsed
    return corner["name"], result


def table(corners, results):
    head = f"{'corner':<12}{'process':>8}{'temp':>6}{'cap':>5}" + "".join(f"{name:>18}" for name in FIGURES)
    lines = [head + f"{'pass':>6}{'seconds':>9}"]
    for corner in corners:
        result = results[corner["name"]]
        lines.append(f"{corner['name']:<12}{corner['process']:>8}{corner['temp']:>6}{corner['cap']:>5}"
                     + "".join(f"{result[name]:>18.4f}" for name in FIGURES)
                     + f"{result['pass']:>6}{result['seconds']:>9.1f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m segprim.studies.crossings")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--cells", type=Path, default=Path("build/extracted"),
                        help="folder with the netlists that signoff extract writes")
    parser.add_argument("--jobs", type=int, default=sim.cores())
    parser.add_argument("--vdd", type=float, default=1.08)
    parser.add_argument("--corners", action="store_true", help="run the signoff corners instead of the crossings")
    parser.add_argument("--limits", type=Path, default=LIMITS)
    arguments = parser.parse_args(argv)

    corners = CORNERS if arguments.corners else CROSSINGS
    try:
        netlists = cells(arguments.cells)
        measure.read_limits(arguments.limits)
    except (FileNotFoundError, measure.MeasureError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2

    begin = time.monotonic()
    found, failures = sim.parallel(
        {corner["name"]: (simulate, arguments.folder, corner, netlists, arguments.vdd, arguments.limits)
         for corner in corners}, arguments.jobs)
    results = {name: result for name, result in found.values()}

    if failures:
        print("\n".join(failures), file=sys.stderr)
        return 1
    text = table(corners, results)
    print(text)
    print(f"{len(corners)} runs, {time.monotonic() - begin:.0f} s with {arguments.jobs} jobs")
    arguments.folder.mkdir(parents=True, exist_ok=True)
    (arguments.folder / "crossings.txt").write_text(text + "\n")
    missed = [name for name, result in results.items() if not result["pass"]]
    if missed:
        print(f"binding rows missed at {', '.join(missed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
