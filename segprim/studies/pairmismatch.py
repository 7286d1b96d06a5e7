import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from segprim import sim
from segprim.sampler import measure

CELLS = ("matched_pair_nmos_small", "matched_pair_nmos_large", "matched_pair_pmos_small", "matched_pair_pmos_large")
SAMPLES = 40
# drain current per square of each device, so that both sizes sit near the same inversion level
CURRENT = 1e-6
VDD = 1.2
# 40 samples estimate a standard deviation to about 11%, so this band holds the hand figure and still fails a
# factor of 2
AGREEMENT = (0.7, 1.4)
PORTS = ("DA", "DB", "GA", "GB", "S", "B")


def kit_parameters(path=None):
    """One-sigma mismatch parameters of sg13_lv from the kit's mismatch library."""
    path = Path(path or Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
                / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib")
    if not path.is_file():
        raise measure.MeasureError(f"missing {path}")
    found = {}
    for model, name, value in re.findall(r"^\.param\s+sg13g2_lv_(nmos|pmos)_(\w+)_mm\s*=\s*(\S+)", path.read_text(),
                                         flags=re.MULTILINE):
        found.setdefault(f"sg13_lv_{model}", {})[name] = measure.number(value, f"{model} {name}")
    for model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        missing = [name for name in ("delvto", "factuo", "dw", "dl") if name not in found.get(model, {})]
        if missing:
            raise measure.MeasureError(f"{path} has no {missing[0]} mismatch for {model}")
    return found


def fingers(path):
    """Model, finger width and length (um), finger count of device A, its first finger's instance, and the
    subcircuit's ports, from an extracted matched pair."""
    text = Path(path).read_text()
    header = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", text, flags=re.MULTILINE)
    if not header:
        raise measure.MeasureError(f"no subcircuit in {path}")
    ports = header.group(2).split()
    if sorted(ports) != sorted(PORTS):
        raise measure.MeasureError(f"{path} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    found = []
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX" and words[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            sizes = dict(re.findall(r"\b([wl])=([0-9.]+)u", line))
            if words[2].split("__")[0] == "GA":
                if set(sizes) != {"w", "l"}:
                    raise measure.MeasureError(f"{words[0]} in {path} has no w and l")
                found.append((words[0].lower(), words[5], float(sizes["w"]), float(sizes["l"])))
    if not found:
        raise measure.MeasureError(f"no finger of device A in {path}")
    if len({item[1:] for item in found}) != 1:
        raise measure.MeasureError(f"the fingers of device A in {path} differ")
    name, model, width, length = found[0]
    return model, width, length, len(found), name, ports


def hand_sigma(parameters, width, length, count, transconductance):
    """Pelgrom estimate of the standard deviation of the gate-voltage difference (V). width is one finger,
    count the fingers of each device, each finger an instance with its own draw; transconductance is gm/Id."""
    area = width * length * count
    threshold = parameters["delvto"] / math.sqrt(area)
    current = math.sqrt(parameters["factuo"] ** 2 / area
                        + ((parameters["dl"] * 1e6 / length) ** 2 + (parameters["dw"] * 1e6 / width) ** 2) / count)
    return math.sqrt(2 * (threshold ** 2 + (current / transconductance) ** 2))


def deck(cell, netlist, model, width, length, count, ports, seed=None, probe=None):
    return sim.load("pair.sp.j2").render(
        cell=cell, netlist=Path(netlist).resolve(), ports=ports, library="mos_tt_mismatch" if seed else "mos_tt",
        seed=seed, pmos=model.endswith("pmos"), vdd=VDD, current=CURRENT * width * count / length,
        probe=probe, model=model)


def parse(text, probe=False):
    pair = re.findall(r"^pair\s+(\S+)\s+(\S+)\s*$", text, flags=re.MULTILINE)
    if len(pair) != 1:
        raise measure.MeasureError(f"expected one pair line in the log, found {len(pair)}")
    difference = measure.number(pair[0][0], "v(ga)") - measure.number(pair[0][1], "v(gb)")
    if not probe:
        return difference, None
    device = re.findall(r"^device\s+(\S+)\s+(\S+)\s*$", text, flags=re.MULTILINE)
    if len(device) != 1:
        raise measure.MeasureError(f"expected one device line in the log, found {len(device)}")
    transconductance, current = (measure.number(value, "gm/Id") for value in device[0])
    if current <= 0 or transconductance <= 0:
        raise measure.MeasureError(f"gm {transconductance} and Id {current} must be positive")
    return difference, transconductance / current


def run(folder, text):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "pair.sp").write_text(text)
    sim.spiceinit(folder)
    sim.run(folder / "pair.sp", folder, output=None)
    return (folder / "ngspice.log").read_text()


def study(folder, cell, netlist, parameters, jobs):
    model, width, length, count, name, ports = fingers(netlist)
    folder = Path(folder) / cell
    _, ratio = parse(run(folder / "nominal", deck(cell, netlist, model, width, length, count, ports, probe=name)),
                     probe=True)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        logs = list(pool.map(lambda seed: run(folder / f"sample_{seed}",
                                              deck(cell, netlist, model, width, length, count, ports, seed=seed)),
                             range(1, SAMPLES + 1)))
    differences = np.array([parse(log)[0] for log in logs])
    return {
        "model": model, "width": width, "length": length, "fingers": count, "gm_id": ratio,
        "mean": float(differences.mean()), "sigma": float(differences.std(ddof=1)),
        "hand": hand_sigma(parameters[model], width, length, count, ratio),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m segprim.studies.pairmismatch")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--cells", type=Path, default=Path("build/extracted"))
    parser.add_argument("--jobs", type=int, default=sim.cores())
    arguments = parser.parse_args(argv)
    try:
        parameters = kit_parameters()
        lines = [f"{'cell':<26}{'W x L x n (um)':>20}{'gm/Id':>8}{'mean (mV)':>11}{'sigma (mV)':>12}{'hand (mV)':>11}"
                 f"{'ratio':>7}"]
        for cell in CELLS:
            result = study(arguments.folder, cell, arguments.cells / f"{cell}.spice", parameters, arguments.jobs)
            size = f"{result['width']:g} x {result['length']:g} x {result['fingers']}"
            lines.append(f"{cell:<26}{size:>20}{result['gm_id']:>8.2f}{result['mean'] * 1e3:>11.3f}"
                         f"{result['sigma'] * 1e3:>12.3f}{result['hand'] * 1e3:>11.3f}"
                         f"{result['sigma'] / result['hand']:>7.2f}")
    except (FileNotFoundError, RuntimeError, measure.MeasureError) as error:
        print(f"pairmismatch: {error}", file=sys.stderr)
        return 1
    text = "\n".join(lines)
    print(text)
    print(f"{SAMPLES} fixed seeds (1 to {SAMPLES}) at tt, 27 C, mos_tt_mismatch, on the netlists in {arguments.cells}")
    arguments.folder.mkdir(parents=True, exist_ok=True)
    (arguments.folder / "pairmismatch.txt").write_text(text + "\n")
    apart = [line.split()[0] for line in lines[1:] if not AGREEMENT[0] <= float(line.split()[-1]) <= AGREEMENT[1]]
    if apart:
        print(f"sigma and the Pelgrom figure disagree beyond {AGREEMENT} at {', '.join(apart)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
