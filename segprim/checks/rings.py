import argparse
import os
import sys
import tomllib

import klayout.db as db

from segprim import kit

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)

LAYERS = ("Activ", "Cont", "Metal1")

# a space between ring contacts that could hold one more contact at minimum spacing is a gap in the row
CONTACT_GAP = kit.rule("Cnt.a") + 2 * kit.rule("Cnt.b")


class Unreadable(Exception):
    pass


def region(layout, cell, pair):
    index = layout.find_layer(*pair)
    shapes = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    shapes.min_coherence = True
    return shapes.merged()


def load(path, name=None):
    if not os.path.isfile(path):
        raise Unreadable(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unreadable(f"{path} cannot be read: {str(error).splitlines()[0]}")
    if name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise Unreadable(f"{path} has {len(tops)} top cells, so the cell to check is not known")
        cell = tops[0]
    else:
        cell = layout.cell(name)
        if cell is None:
            raise Unreadable(f"{path} holds no cell {name}")
    if cell.bbox().empty():
        raise Unreadable(f"{path} cell {cell.name} is empty")
    return layout, cell


def sides_touched(inner, outer):
    return sum((inner.left == outer.left, inner.right == outer.right,
                inner.bottom == outer.bottom, inner.top == outer.top))


def holes(shapes):
    found = db.Region()
    for polygon in shapes.each():
        for index in range(polygon.holes()):
            found.insert(db.Polygon(list(polygon.each_point_hole(index))))
    return found


def smallest_width(shapes, dbu):
    box = shapes.bbox()
    pairs = shapes.width_check(max(box.width(), box.height()), False, db.Region.Projection)
    distances = [pair.distance() for pair in pairs.each()]
    return min(distances) * dbu if distances else 0.0


class Ring:
    def __init__(self, kind, tap, interior, dbu):
        self.kind = kind
        self.tap = tap
        self.interior = interior
        self.dbu = dbu
        self.width = smallest_width(tap, dbu)
        half = max(int(round(self.width / dbu / 2)), 1)
        self.band = db.Region(tap.bbox()) - interior.sized(-half).sized(half)
        self.core = interior.sized(-2 * half)
        self.closed = {}
        self.guards = 0

    @property
    def box(self):
        box = self.tap.bbox()
        return tuple(value * self.dbu for value in (box.left, box.bottom, box.right, box.top))

    def judge(self, activ, contacts, metal):
        grow = int(CONTACT_GAP / self.dbu) // 2 - 1
        shapes = {
            "Activ": activ & self.band,
            "Cont": (contacts & self.band).sized(grow),
            "Metal1": metal & self.band,
        }
        for name, layer in shapes.items():
            layer.min_coherence = True
            loop = holes(layer.merged())
            self.closed[name] = not self.core.is_empty() and not loop.interacting(self.core).is_empty()

    @property
    def is_closed(self):
        return all(self.closed.values())

    def describe(self):
        x0, y0, x1, y1 = self.box
        states = ", ".join(f"{name} {'closed' if self.closed[name] else 'open'}" for name in LAYERS)
        return (f"{self.kind} ring ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f}) um: {states}, "
                f"width {self.width:.3f} um, {self.guards} gates inside")


def find_rings(kind, tap, dbu):
    # a notch narrower than the Activ space, such as one left between two contact surrounds, is no ring inside
    narrow = int(round(kit.rule("Act.b") / dbu)) // 2
    rings = []
    for polygon in tap.each():
        piece = db.Region(polygon)
        outer = polygon.bbox()
        rest = db.Region(outer) - piece
        rest.min_coherence = True
        for part in rest.merged().each():
            inside = db.Region(part)
            if sides_touched(part.bbox(), outer) <= 1 and not inside.sized(-narrow).is_empty():
                rings.append(Ring(kind, piece, inside, dbu))
    return rings


def check_cell(layout, cell):
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    implant = region(layout, cell, PSD)
    well = region(layout, cell, NWELL)
    contacts = region(layout, cell, CONT)
    metal = region(layout, cell, METAL1)
    gates = (region(layout, cell, GATPOLY) & activ).merged()

    taps = {"ptap": ((activ & implant) - well).merged(), "ntap": ((activ & well) - implant).merged()}
    rings = []
    for kind, tap in taps.items():
        rings += find_rings(kind, tap, dbu)
    rings.sort(key=lambda ring: (ring.kind, ring.box))
    for ring in rings:
        ring.judge(taps[ring.kind], contacts, metal)

    devices = {"nmos": gates.outside(well), "pmos": gates.inside(well)}
    unguarded = {}
    for kind, tap_kind in (("nmos", "ptap"), ("pmos", "ntap")):
        inside = db.Region()
        for ring in rings:
            if ring.kind == tap_kind:
                ring.guards += devices[kind].inside(ring.interior).count()
                inside += ring.interior
        left = devices[kind].not_inside(inside.merged())
        if not left.is_empty():
            unguarded[kind] = left
    return rings, devices, unguarded


def read_misses(path):
    misses = {}
    if path is None:
        return misses
    with open(path) as handle:
        for number, text in enumerate(handle, start=1):
            text = text.strip()
            if not text or text.startswith("#"):
                continue
            fields = text.split(None, 3)
            if len(fields) < 4 or fields[1] != "unguarded" and fields[1] != "open":
                raise Unreadable(f"{path}:{number}: expected 'CELL unguarded KIND REASON' or 'CELL open KIND REASON'")
            misses[(fields[0], f"{fields[1]} {fields[2]}")] = fields[3]
    return misses


def parse_miss(text):
    fields = text.split(None, 2)
    if len(fields) != 3 or fields[1] not in ("unguarded", "open"):
        raise argparse.ArgumentTypeError(f"{text!r} must be 'CELL unguarded nmos|pmos' or 'CELL open ptap|ntap'")
    return (fields[0], f"{fields[1]} {fields[2]}")


def config_cells(path):
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    cells = list(config.get("library", {}).get("cells", []))
    cells += [entry["name"] for entry in config.get("cell", [])]
    if not cells:
        raise Unreadable(f"{path} names no cell")
    return cells


def run(targets, misses, out=sys.stdout):
    """Check every (path, cell) target; returns the exit status."""
    failed = False
    seen = set()
    checked = set()
    for path, name in targets:
        label = name or os.path.splitext(os.path.basename(path))[0]
        try:
            layout, cell = load(path, name)
            rings, devices, unguarded = check_cell(layout, cell)
        except Unreadable as error:
            print(f"{label}: FAIL {error}", file=out)
            failed = True
            continue
        label = cell.name
        checked.add(label)
        widths = [ring.width for ring in rings]
        smallest = f"smallest width {min(widths):.3f} um" if widths else "no ring"
        count = f"{len(rings)} ring" if len(rings) == 1 else f"{len(rings)} rings"
        print(f"{label}: {count}, {smallest}, {devices['nmos'].count()} nmos and "
              f"{devices['pmos'].count()} pmos gates", file=out)

        problems = []
        for ring in rings:
            print(f"  {ring.describe()}", file=out)
            if not ring.is_closed:
                gaps = ", ".join(name for name in LAYERS if not ring.closed[name])
                problems.append((f"open {ring.kind}", f"open ring, {ring.kind} at {ring.box[0]:.3f}, "
                                                      f"{ring.box[1]:.3f} um, gap in {gaps}"))
        for kind, left in unguarded.items():
            tap = "ptap" if kind == "nmos" else "ntap"
            box = left.bbox()
            problems.append((f"unguarded {kind}", f"{left.count()} {kind} gates outside every {tap} ring, "
                                                  f"within ({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f})"
                                                  f" to ({box.right * layout.dbu:.3f}, {box.top * layout.dbu:.3f}) um"))
        for key, text in problems:
            if (label, key) in misses:
                seen.add((label, key))
                print(f"  listed miss: {text} ({misses[(label, key)]})", file=out)
            else:
                print(f"  FAIL {text}", file=out)
                failed = True

    for key in sorted(set(misses) - seen):
        if key[0] in checked:
            print(f"{key[0]}: FAIL listed miss '{key[1]}' no longer occurs, so its row must go", file=out)
            failed = True
    print("RINGS FAIL" if failed else "RINGS PASS", file=out)
    return 1 if failed else 0


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m segprim.checks.rings",
                                     description="prove that every ptap and ntap ring is closed and guards its devices")
    parser.add_argument("layouts", nargs="*", help="GDS files, each with one top cell")
    parser.add_argument("--config", help="signoff configuration whose cells are checked")
    parser.add_argument("--gds", default="build/gds", help="folder of the built GDS files")
    parser.add_argument("--misses", help="file of listed misses, one 'CELL unguarded|open KIND REASON' a line")
    parser.add_argument("--miss", action="append", type=parse_miss, default=[], help="a listed miss, 'CELL open ptap'")
    args = parser.parse_args(argv)

    try:
        misses = read_misses(args.misses)
        targets = [(path, None) for path in args.layouts]
        if args.config:
            targets += [(os.path.join(args.gds, f"{name}.gds"), name) for name in config_cells(args.config)]
    except (Unreadable, OSError, tomllib.TOMLDecodeError) as error:
        print(f"FAIL {error}")
        print("RINGS FAIL")
        return 1
    if not targets:
        print("FAIL no layout to check")
        print("RINGS FAIL")
        return 1
    for key in args.miss:
        misses[key] = "given on the command line"
    return run(targets, misses)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
