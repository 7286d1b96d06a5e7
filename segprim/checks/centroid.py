import argparse
import math
import re
import shutil
import sys
from pathlib import Path

from segprim import kit, magic

CELLS = ("cap_array_small", "cap_array_large", "matched_pair_nmos_small", "matched_pair_nmos_large",
         "matched_pair_pmos_small", "matched_pair_pmos_large")
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim")


class CentroidError(ValueError):
    pass


def extract(layout, folder):
    """Magic's extraction of one built cell; returns the text of its .ext file."""
    layout = Path(layout)
    if not layout.is_file():
        raise CentroidError(f"missing layout {layout}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(layout, folder / layout.name)
    script = folder / "extract.tcl"
    script.write_text(f"load {layout.stem}\nextract all\nquit -noprompt\n")
    result = magic.run(str(script), str(folder))
    found = folder / f"{layout.stem}.ext"
    if result.returncode != 0 or not found.is_file():
        raise CentroidError(f"Magic did not extract {layout.name}: {result.stdout[-500:]}{result.stderr[-500:]}")
    return found.read_text()


def devices(text):
    """Devices of an .ext file: model, reference point (um), area weight and the nets it touches."""
    scale = re.search(r"^scale\s+\S+\s+\S+\s+(\S+)\s*$", text, flags=re.MULTILINE)
    if not scale:
        raise CentroidError("the extraction has no scale line")
    unit = float(scale.group(1)) * 0.01
    found = []
    for line in text.splitlines():
        if not line.startswith("device "):
            continue
        words = line.split()
        if len(words) < 7 or words[2] not in MODELS:
            raise CentroidError(f"unreadable device line {line!r}")
        try:
            x, y = int(words[3]) * unit, int(words[4]) * unit
        except ValueError:
            raise CentroidError(f"unreadable device line {line!r}") from None
        sizes = dict(re.findall(r"\b([wl])=(\d+)", line))
        if set(sizes) != {"w", "l"}:
            raise CentroidError(f"device line without w and l: {line!r}")
        nets = re.findall(r'"([^"]*)"', line)
        if len(nets) < 3:
            raise CentroidError(f"device line without its terminals: {line!r}")
        found.append((words[2], x, y, int(sizes["w"]) * int(sizes["l"]), nets[1:]))
    if not found:
        raise CentroidError("the extraction holds no device")
    return found


def groups(found):
    """Devices grouped by the nets they connect; dummies, with every terminal on one net, are left out."""
    result = {}
    for model, x, y, weight, nets in found:
        if len(set(nets)) == 1:
            continue
        key = nets[0] if model != "cap_cmim" else " ".join(sorted(nets))
        result.setdefault((model, key), []).append((x, y, weight))
    if not result:
        raise CentroidError("every device is a dummy")
    return result


def centroids(grouped):
    """Weighted centroid of each group. Magic gives each device a corner point, not its centre, so every
    device must have the same size for the corners to stand in for the centres."""
    weights = {weight for members in grouped.values() for _, _, weight in members}
    if len(weights) > 1:
        raise CentroidError("the grouped devices differ in size, so their reference points are not comparable")
    found = {}
    for key, members in grouped.items():
        total = sum(weight for _, _, weight in members)
        found[key] = (sum(x * weight for x, _, weight in members) / total,
                      sum(y * weight for _, y, weight in members) / total, len(members))
    return found


def spread(found):
    """Largest distance between the centroids of two groups (um)."""
    points = list(found.values())
    return max((math.dist(first[:2], second[:2]) for index, first in enumerate(points)
                for second in points[index + 1:]), default=0.0)


def judge(text, limit=kit.GRID):
    found = centroids(groups(devices(text)))
    distance = spread(found)
    return found, distance, distance <= limit + 1e-9


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m segprim.checks.centroid")
    parser.add_argument("folder", type=Path, help="run folder")
    parser.add_argument("--cases", type=Path, default=Path("tests/cases"))
    arguments = parser.parse_args(argv)
    status, lines = 0, []
    for cell in CELLS:
        try:
            found, distance, passed = judge(extract(arguments.cases / f"{cell}.mag", arguments.folder / cell))
        except CentroidError as error:
            lines.append(f"{cell}: {error}")
            status = 1
            continue
        names = ", ".join(f"{key[1]} ({count} at {x:.3f}, {y:.3f})" for key, (x, y, count) in found.items())
        lines.append(f"{cell}: {len(found)} group{'s' if len(found) > 1 else ''}, centroids {distance * 1000:.1f} nm apart "
                     f"({'within' if passed else 'over'} the {kit.GRID * 1000:g} nm grid); {names}")
        status = status or (0 if passed else 1)
    text = "\n".join(lines)
    print(text)
    arguments.folder.mkdir(parents=True, exist_ok=True)
    (arguments.folder / "centroid.txt").write_text(text + "\n")
    return status


if __name__ == "__main__":
    sys.exit(main())
