import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from segprim import sim
from segprim.sampler import bench, measure

FIGURES = ("cascode_vds", "discharge_vds", "release_vds")
DRAIN_SOURCE_LIMIT = 1.5

CORNERS = [
    {"name": "tt", "process": "tt", "cap": "typ", "temp": 27},
    {"name": "ss_hot", "process": "ss", "cap": "typ", "temp": 125},
    {"name": "ss_cold", "process": "ss", "cap": "typ", "temp": -40},
    {"name": "ff_cold", "process": "ff", "cap": "typ", "temp": -40},
]
SUPPLIES = (1.08, 1.32)
INPUTS = (0.2, 0.6, 1.0)


def render(corner, vdd, vin):
    timing = bench.SAMPLER
    return sim.load("edge.sp.j2").render(
        corner={**corner, "vdd": vdd},
        vin=vin,
        cells=bench.view_cells(),
        simulation=sim.SIMULATION,
        period=timing["period"],
        edge=timing["edge"],
        early=timing["early"],
        grid=0.01e-9,
    )


def parse(text):
    """Figures from ngspice's meas lines; every figure must appear once, as a number."""
    found = {}
    for name in FIGURES:
        values = re.findall(rf"^{name}\s*=\s*(\S+)", text, flags=re.MULTILINE)
        if len(values) != 1:
            raise ValueError(f"{name}: expected one value, found {len(values)}")
        found[name] = measure.number(values[0], name)
    return found


def worst(results):
    """Largest drain-source voltage of each device over all runs, with the run that set it."""
    if not results:
        raise ValueError("no runs")
    report = {}
    for name in FIGURES:
        key = max(results, key=lambda label: results[label][name])
        report[name] = (results[key][name], key)
    return report


def over_limit(report, limit=DRAIN_SOURCE_LIMIT):
    return [name for name, (value, _) in report.items() if value >= limit]


def simulate(folder, corner, vdd, vin):
    label = f"{corner['name']}_{vdd:g}_{vin:g}"
    run_folder = Path(folder) / label
    run_folder.mkdir(parents=True, exist_ok=True)
    deck = run_folder / "edge.sp"
    deck.write_text(render(corner, vdd, vin))
    sim.spiceinit(run_folder)
    sim.run(deck, run_folder, output=None)
    return label, parse((run_folder / "ngspice.log").read_text())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m segprim.studies.edges")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--workers", type=int, default=sim.cores())
    arguments = parser.parse_args(argv)

    jobs = [(corner, vdd, vin) for corner in CORNERS for vdd in SUPPLIES for vin in INPUTS]
    with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        results = dict(pool.map(lambda job: simulate(arguments.folder, *job), jobs))

    print(f"{'run':<20}" + "".join(f"{name:>15}" for name in FIGURES))
    for label, figures in results.items():
        print(f"{label:<20}" + "".join(f"{figures[name]:>15.4f}" for name in FIGURES))
    report = worst(results)
    for name, (value, label) in report.items():
        print(f"worst {name} = {value:.4f} ({label})")
    over = over_limit(report)
    if over:
        print(f"drain-source over {DRAIN_SOURCE_LIMIT} V: {', '.join(over)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
