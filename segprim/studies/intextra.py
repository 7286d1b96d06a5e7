"""Extra runs of the integrator benches on the extracted netlists at one corner: the input held through the
transfer (integrator2), and the DAC's far plate reset by an ideal switch (integrator1), each beside the bench
as signoff runs it. A held input must read a feedthrough near zero and an ideal reset a memory near zero, or
stand in the listed misses with its reason.

    python3 -m segprim.studies.intextra build/intextra --cells build/signoff/modulator/netlists
"""
import argparse
import re
import sys
from pathlib import Path

from segprim import sim
from segprim.sim import MeasureError
from segprim.modulator import intbench, intpost, system
from segprim.studies.crossings import CORNERS

NAMES = ("ota", "ota2", "cs_array", "integrator1", "integrator2")
# (variant, cell): the bench's settings, the far-plate devices made ideal, and the terms left out of the fit; a
# held input moves between the read and the sample, where the input's move between two reads, the previous step
# and the gain cannot be told apart
VARIANTS = {
    ("bench", "integrator1"): ({}, None, ()),
    ("bench", "integrator2"): ({}, None, ()),
    ("held", "integrator2"): ({"move": "held"}, None, ("tail",)),
    ("ideal_reset", "integrator1"): ({}, "reset", ()),
}
# the term that each variant must read near zero
CHECKS = {"held": "feedthrough_pct", "ideal_reset": "memory_pct"}
# near zero: within this many standard errors of the fit
SPREAD = 3.0
SWITCH = ".model farswitch sw vt=0.54 vh=0 ron=1 roff=1e12"


def idealised(text, cell):
    """The netlist text with the MOS devices that reset cell's far plate to VMID (gates C and CB) replaced by
    an ideal switch on C."""
    text = re.sub(r"\n\+", " ", text)
    lines, inside, removed, seen = [], False, [], False
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            seen = seen or inside
        if inside and keyword == ".ends":
            if not removed:
                raise MeasureError(f"{cell} has no MOS device that resets its far plate to VMID")
            lines += ["* an ideal far-plate reset in place of the MOS devices", SWITCH,
                      "sfarreset far VMID C VSS farswitch"]
            inside = False
        elif inside and keyword.startswith("x") and len(words) > 5 and words[5].startswith("sg13_lv_"):
            ends = {intpost.net(words[1]), intpost.net(words[3])}
            if intpost.net(words[2]) in ("C", "CB") and ends == {"FAR", "VMID"}:
                removed.append(words)
                continue
        lines.append(line)
    if not seen:
        raise MeasureError(f"the netlist holds no subcircuit {cell}")
    return "\n".join(lines) + "\n", len(removed)


def run(folder, cell, changes, kind, without, netlists, corner):
    work = Path(folder)
    work.mkdir(parents=True, exist_ok=True)
    text = "\n".join((Path(netlists) / f"{name}.spice").read_text() for name in NAMES)
    if kind == "reset":
        text, _ = idealised(text, cell)
    (work / "cells.spice").write_text(text)
    deck = intbench.write(work, cell, standalone=True, cells=["cells.spice"], corner=corner, **changes)
    sim.run(deck, work, output=f"{cell}.raw")
    bench = intbench.settings(cell, **changes)
    record = intpost.read(work / f"{cell}.raw")
    found = intpost.figures(record["time"], record["out"], bench, record["sum"], without)
    found.update(intpost.second_opinion(found, bench, work / "cells.spice", record["time"], record["far"]))
    return found


def read_misses(path):
    """Listed misses, one 'VARIANT CELL REASON' a line."""
    misses = {}
    if path is None:
        return misses
    if not Path(path).is_file():
        raise MeasureError(f"missing {path}, the listed misses")
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split(None, 2)
        if len(words) < 3 or (words[0], words[1]) not in VARIANTS or words[0] not in CHECKS:
            raise MeasureError(f"{path}:{number}: not 'VARIANT CELL REASON' with a checked variant: {line!r}")
        misses[(words[0], words[1])] = words[2]
    return misses


def verdicts(results, misses):
    """Lines of the report and the failures: a check that misses unlisted, or a listed miss that is met."""
    lines, failures = [], []
    for (variant, cell), found in sorted(results.items()):
        if variant not in CHECKS:
            continue
        figure = CHECKS[variant]
        value, spread = found[figure], found[figure.replace("_pct", "_se_pct")]
        near = abs(value) <= SPREAD * spread
        text = f"{variant} {cell}: {figure} {value:.5g} +- {spread:.2g}, near zero: {'yes' if near else 'no'}"
        listed = misses.get((variant, cell))
        if near and listed:
            failures.append(f"{text}; listed miss '{listed}' no longer occurs, so its row must go")
        elif not near and listed:
            lines.append(f"{text} (listed miss: {listed})")
        elif not near:
            failures.append(text)
        else:
            lines.append(text)
    return lines, failures


FIGURES = ("feedthrough_pct", "memory_pct", "transition_pct", "nonlinearity_uv", "nonlinearity_committed_uv",
           "memory_far_pct")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m segprim.studies.intextra")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--cells", type=Path, required=True, help="folder of the extracted netlists")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--misses", type=Path, help="listed misses, one 'VARIANT CELL REASON' a line")
    parser.add_argument("--jobs", type=int, default=sim.cores())
    arguments = parser.parse_args(argv)
    corners = {corner["name"]: {**corner, "vdd": system.VDD} for corner in CORNERS}
    if arguments.corner not in corners:
        print(f"intextra: no corner {arguments.corner}", file=sys.stderr)
        return 2
    try:
        misses = read_misses(arguments.misses)
        missing = [name for name in NAMES if not (arguments.cells / f"{name}.spice").is_file()]
        if missing:
            raise MeasureError(f"{arguments.cells} lacks {', '.join(missing)}")
    except MeasureError as error:
        print(f"intextra: {error}", file=sys.stderr)
        return 2
    calls = {key: (run, arguments.folder / key[0] / key[1], key[1], changes, kind, without,
                   arguments.cells.resolve(), corners[arguments.corner])
             for key, (changes, kind, without) in VARIANTS.items()}
    results, failures = sim.parallel(calls, arguments.jobs)
    print(f"integrator benches at {arguments.corner}, extra runs beside the bench")
    print(f"  {'variant':<12}{'cell':<13}" + "".join(f"{figure:>28}" for figure in FIGURES))
    for (variant, cell), found in sorted(results.items()):
        print(f"  {variant:<12}{cell:<13}" + "".join(f"{found[figure]:>28.5g}" for figure in FIGURES))
    lines, missed = verdicts(results, misses)
    for line in lines:
        print(line)
    for line in failures + missed:
        print(f"FAIL {line}")
    return 1 if failures or missed else 0


if __name__ == "__main__":
    sys.exit(main())
