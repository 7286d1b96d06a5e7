import argparse
import re
import sys
from pathlib import Path

import numpy as np

from segprim import sim
from segprim.sampler import bench, measure
from segprim.sampler.netlist import BOOTSWITCH_PORTS, MODELS
from segprim.studies.edges import CORNERS, SUPPLIES

# SG13G2 Process Specification, sections 2.1 and 2.2 (gate pairs), and the maximum drain-source voltage in
# the header of the kit's low-voltage MOS corner library
LIMITS = {"gate-source": 1.65, "gate-drain": 1.65, "gate-bulk, off": 1.65, "drain-source": 1.5}
# a channel counts as off while the gate is less than this above the lower of source and drain (NMOS)
OFF_DRIVE = 0.3
# a short sampler record: a staircase of five levels and eight held samples
SHORT = {"record": 8, "cycles": 3, "levels": [0.2, 0.4, 0.6, 0.8, 1.0]}
# mismatch draws of the run with the least margin
SEEDS = tuple(range(1, 11))


def devices(path):
    """MOS devices of the bootswitch subcircuit: name, model and the nets on drain, gate, source and bulk."""
    text = Path(path).read_text()
    text = re.sub(r"\n\+", " ", text)
    inside, found = False, []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "bootswitch"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            models = [word for word in words[1:] if word in MODELS.values()]
            if models:
                index = words.index(models[0])
                if index != 5:
                    raise measure.MeasureError(f"{words[0]} in {path} does not have four nets before its model")
                found.append((words[0].lower(), models[0], *words[1:5]))
            elif "cap_cmim" not in words:
                # a subcircuit instance would hide its devices from the test
                raise measure.MeasureError(f"{words[0]} in {path} is neither a sg13_lv device nor a cap_cmim")
    if not found:
        raise measure.MeasureError(f"no sg13_lv device in the bootswitch subcircuit of {path}")
    return found


def base(net):
    return net.split("__")[0]


def named(found, schematic):
    """Extracted devices renamed after the schematic device with the same model and nets, where one matches."""
    renamed = []
    for name, model, drain, gate, source, bulk in found:
        matches = [other for other, kind, *nets in schematic
                   if kind == model and nets[1] == base(gate) and nets[3] == base(bulk)
                   and {nets[0], nets[2]} == {base(drain), base(source)}]
        label = f"{name} ({matches[0]})" if len(set(matches)) == 1 and matches[0] != name else name
        renamed.append((label, model, drain, gate, source, bulk))
    return renamed


def vector(net):
    """Name of a net's voltage in the bench, where the cell is instance xdut."""
    if net in BOOTSWITCH_PORTS:
        return f"v({net.lower()})"
    return f"v(xdut.{net.lower()})"


def probes(found):
    """Voltages to save beyond those that the sampler bench writes anyway."""
    return sorted({vector(net) for _, _, *nets in found for net in nets} - set(bench.written()))


def pairs(model, drain, gate, source, bulk):
    """Voltages of each pair kind over time, gate-bulk only while the channel is off."""
    if model == MODELS["nmos"]:
        off = gate - np.minimum(source, drain) < OFF_DRIVE
    else:
        off = np.maximum(source, drain) - gate < OFF_DRIVE
    return {
        "gate-source": np.abs(gate - source),
        "gate-drain": np.abs(gate - drain),
        "gate-bulk, off": np.where(off, np.abs(gate - bulk), 0.0),
        "drain-source": np.abs(drain - source),
    }


def largest(waves, found, label=""):
    """Largest voltage of each pair kind over every device and time step: (value, device, time, label)."""
    time = waves["time"]
    result = {}
    for name, model, *nets in found:
        missing = [vector(net) for net in nets if vector(net) not in waves]
        if missing:
            raise measure.MeasureError(f"{measure.WAVES} lacks {', '.join(missing)} of {name}")
        drain, gate, source, bulk = (measure.finite(vector(net), waves[vector(net)]) for net in nets)
        for kind, values in pairs(model, drain, gate, source, bulk).items():
            index = int(np.argmax(values))
            if kind not in result or values[index] > result[kind][0]:
                result[kind] = (float(values[index]), name, float(time[index]), label)
    return result


def worst(results):
    """The largest of each pair kind over several runs."""
    if not results:
        raise measure.MeasureError("no runs")
    report = {}
    for found in results:
        for kind, entry in found.items():
            if kind not in report or entry[0] > report[kind][0]:
                report[kind] = entry
    missing = [kind for kind in LIMITS if kind not in report]
    if missing:
        raise measure.MeasureError(f"no {missing[0]} voltage in any run")
    return report


def over(report):
    return [kind for kind, limit in LIMITS.items() if report[kind][0] > limit]


def margin(found):
    """Least margin of one run over the pair kinds: (margin, kind)."""
    missing = [kind for kind in LIMITS if kind not in found]
    if missing:
        raise measure.MeasureError(f"no {missing[0]} voltage in run {next(iter(found.values()))[3]}")
    return min((LIMITS[kind] - found[kind][0], kind) for kind in LIMITS)


def thinnest(results):
    """The run with the least margin on any pair."""
    if not results:
        raise measure.MeasureError("no runs")
    return min(results, key=lambda found: margin(found)[0])


def runs_table(results):
    lines = [f"{'run':<30}" + "".join(f"{kind:<29}" for kind in LIMITS)]
    for found in results:
        label = next(iter(found.values()))[3]
        lines.append(f"{label:<30}" + "".join(f"{found[kind][0]:>9.4f} {found[kind][1]:<19}" for kind in LIMITS))
    return "\n".join(lines)


def table(report):
    lines = [f"{'pair':<16}{'largest (V)':>12}{'limit (V)':>11}{'margin (V)':>12}  device, time, run"]
    for kind, limit in LIMITS.items():
        value, name, time, label = report[kind]
        lines.append(f"{kind:<16}{value:>12.4f}{limit:>11.2f}{limit - value:>12.4f}  {name}, {time * 1e9:.2f} ns, {label}")
    return "\n".join(lines)


# runs

def jobs(cells):
    """(label, netlists, corner, vdd, uncharged) for every run."""
    found = []
    for view, netlists in cells.items():
        for corner in CORNERS:
            for vdd in SUPPLIES:
                found.append((f"{view}_{corner['name']}_{vdd:g}", view, corner, vdd, False))
    found.append(("schematic_tt_1.32_uncharged", "schematic", CORNERS[0], 1.32, True))
    return found


def simulate(folder, label, netlists, corner, vdd, uncharged, seed=None):
    run_folder = Path(folder) / label
    found = named(devices(netlists["bootswitch"]), devices(bench.view_cells()["bootswitch"]))
    # the fine settings, because a peak between two coarse time steps would go unseen
    deck = bench.write(run_folder, standalone=True, cells=netlists, probes=probes(found), linear=False,
                       uncharged=uncharged, corner={**corner, "vdd": vdd}, settings={}, seed=seed, **SHORT)
    sim.run(deck, run_folder)
    return read_run(run_folder, found, label)


def read_run(folder, found, label):
    return largest(measure.read_waves(Path(folder) / measure.WAVES), found, label)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m segprim.studies.stress")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"),
                        help="folder with the netlists that signoff extract writes")
    parser.add_argument("--jobs", type=int, default=sim.cores())
    arguments = parser.parse_args(argv)

    cells = {"schematic": bench.view_cells(),
             "extracted": {name: arguments.extracted.resolve() / f"{name}.spice" for name in ("bootswitch", "cs_array")}}
    missing = [str(path) for netlists in cells.values() for path in netlists.values() if not path.is_file()]
    if missing:
        print(f"stress: no netlist {', '.join(missing)}", file=sys.stderr)
        return 2

    runs = {label: (view, corner, vdd, uncharged) for label, view, corner, vdd, uncharged in jobs(cells)}
    calls = {label: (simulate, arguments.folder, label, cells[view], corner, vdd, uncharged)
             for label, (view, corner, vdd, uncharged) in runs.items()}
    found, failures = sim.parallel(calls, arguments.jobs)
    results = list(found.values())
    if failures:
        print("\n".join(failures), file=sys.stderr)
        return 1

    # the run with the least margin again over fixed mismatch seeds
    try:
        label = next(iter(thinnest(results).values()))[3]
    except measure.MeasureError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    view, corner, vdd, uncharged = runs[label]
    calls = {f"{label}_seed{seed}": (simulate, arguments.folder, f"{label}_seed{seed}", cells[view], corner, vdd,
                                     uncharged, seed) for seed in SEEDS}
    found, failures = sim.parallel(calls, arguments.jobs)
    drawn = list(found.values())
    if failures:
        print("\n".join(failures), file=sys.stderr)
        return 1

    report = worst(results)
    spread = worst(drawn)
    text = (runs_table(results) + "\n\n" + table(report) + f"\n\nmismatch seeds {SEEDS[0]} to {SEEDS[-1]} of {label}\n"
            + runs_table(drawn) + "\n\n" + table(spread))
    print(text)
    print(f"{len(results)} runs: schematic and extracted at {', '.join(corner['name'] for corner in CORNERS)}, "
          f"{' and '.join(f'{vdd:g}' for vdd in SUPPLIES)} V, and the schematic from an uncharged Cb at 1.32 V; "
          f"{len(drawn)} mismatch runs of {label}")
    arguments.folder.mkdir(parents=True, exist_ok=True)
    (arguments.folder / "stress.txt").write_text(text + "\n")
    exceeded = sorted(set(over(report)) | set(over(spread)))
    if exceeded:
        print(f"over the limit: {', '.join(exceeded)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
