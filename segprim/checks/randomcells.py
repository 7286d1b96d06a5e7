import argparse
import json
import subprocess
import sys
from pathlib import Path

import numpy as np

from segprim import cells, kit
from segprim.primitives import caparray, matchedpair, ring, switcharray

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")


def grid(generator, low, high, step=2 * kit.GRID):
    """A value from low to high on a grid that keeps half of it on the kit grid."""
    return round(round(generator.uniform(low, high) / step) * step, 6)


def ring_params(generator):
    kind = str(generator.choice(["ptap", "ntap"]))
    width, height = grid(generator, 5.0, 20.0), grid(generator, 5.0, 20.0)
    params = {"kind": kind, "inner_width": width, "inner_height": height,
              "ring_width": grid(generator, ring.minimum_width(), 1.5),
              "unit": (grid(generator, 2.1, width / 2), grid(generator, 2.1, height / 2))}
    if kind == "ntap":
        params["net"] = "VDD"
    return params


def switch_params(generator):
    return {"device": str(generator.choice(DEVICES)), "width": grid(generator, 0.5, 10.0),
            "length": grid(generator, 0.13, 1.0), "fingers": int(generator.integers(1, 7)),
            "switches": int(generator.integers(1, 4)), "dummies": int(generator.integers(0, 3))}


def cap_params(generator):
    count = int(generator.integers(1, 3))
    units = int(generator.integers(1, 4)) * 2
    groups = [{"units": units, "top": f"T{index}", "bottom": f"B{index}"} for index in range(count)]
    return {"unit_width": grid(generator, 2.1, 20.0), "unit_length": grid(generator, 2.1, 20.0),
            "dummy_ring": bool(generator.integers(0, 2)), "groups": groups}


def pair_params(generator):
    return {"device": str(generator.choice(DEVICES)), "width": grid(generator, 0.5, 10.0),
            "length": grid(generator, 0.13, 1.0), "fingers": int(generator.integers(1, 4)) * 2,
            "pattern": str(generator.choice(["abba", "centroid"])), "dummies": int(generator.integers(1, 3))}


KINDS = {
    "ring": (cells.RingCase, ring_params, lambda params: cells.RingCase.split(params)),
    "switch": (switcharray, switch_params, switcharray.check),
    "cap": (caparray, cap_params, caparray.check),
    "pair": (matchedpair, pair_params, matchedpair.check),
}


def draw(seed, count, attempts=50):
    """count legal parameter sets of each primitive, drawn with seed; a set that the primitive refuses is
    drawn again, at most attempts times."""
    generator = np.random.default_rng(seed)
    found = {}
    for kind, (module, maker, check) in KINDS.items():
        for index in range(count):
            for _ in range(attempts):
                params = maker(generator)
                try:
                    check(params)
                except ValueError:
                    continue
                found[f"random_{kind}_{index + 1}"] = (module, params)
                break
            else:
                raise ValueError(f"no legal {kind} in {attempts} draws")
    return found


def configuration(names, folder):
    lines = ['include = "signoff/segprim.limits.toml"', "", "[library]", "cells = []",
             f'layout = "{folder}/{{cell}}.mag"', f'schematic = "{folder}/{{cell}}.spice"', 'parasitics = "rc"', ""]
    for name in names:
        lines += ["[[cell]]", f'name = "{name}"', ""]
    lines += ["[[bench]]", 'name = "sampler"', 'deck = "build/benches/sampler.sp"', 'post = ".venv/bin/python -m segprim.sampler.post"', ""]
    return "\n".join(lines)


def results(report):
    checks = json.loads(Path(report).read_text())["checks"]
    found = {}
    for check in ("drc", "lvs"):
        if check not in checks:
            raise ValueError(f"{report} has no {check} check")
        for item in checks[check].get("items", []):
            found.setdefault(item["name"], {})[check] = item["status"]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m segprim.checks.randomcells")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--count", type=int, default=4)
    parser.add_argument("--folder", type=Path, default=Path("build/random"))
    arguments = parser.parse_args(argv)

    drawn = draw(arguments.seed, arguments.count)
    cases = arguments.folder / "cases"
    saved = dict(cells.CASES)
    cells.CASES.clear()
    cells.CASES.update(drawn)
    try:
        failed = cells.build(str(cases), str(arguments.folder / "gds"))
    finally:
        cells.CASES.clear()
        cells.CASES.update(saved)
    config = arguments.folder / "segprim_random.toml"
    config.write_text(configuration([name for name in drawn if name not in failed], cases))
    run = subprocess.run(["signoff", "run", str(config), "--only", "drc,lvs"], capture_output=True, text=True)
    report = Path("build/signoff") / config.stem / "report.json"
    if not report.is_file():
        print(run.stdout[-2000:] + run.stderr[-2000:], file=sys.stderr)
        return 2
    found = results(report)
    lines = [f"seed {arguments.seed}, {arguments.count} draws of each primitive"]
    misses = 0
    for name, (_, params) in drawn.items():
        status = "not drawn by Magic" if name in failed else ", ".join(
            f"{check} {found.get(name, {}).get(check, 'missing')}" for check in ("drc", "lvs"))
        clean = status == "drc pass, lvs pass"
        misses += not clean
        lines.append(f"{name:<18} {'clean' if clean else 'MISS'}  {status}  {json.dumps(params)}")
    lines.append(f"{len(drawn) - misses} of {len(drawn)} draws clean")
    text = "\n".join(lines)
    print(text)
    (arguments.folder / "random.txt").write_text(text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
