import json
import sys

import klayout.db as db

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0), "NWell": (31, 0)}

# contacts on a 0.34 um pitch fill a 7.1 um ring of width 0.3 um exactly, so every space is 0.18 um
PITCH = 0.34
SIZE = 7.1
WIDTH = 0.3


def nm(value):
    return int(round(value * 1000))


def box(x0, y0, x1, y1):
    return db.Box(nm(x0), nm(y0), nm(x1), nm(y1))


def band(x, y, size, width):
    outer = db.Region(box(x, y, x + size, y + size))
    return outer - db.Region(box(x + width, y + width, x + size - width, y + size - width))


def ring(shapes, spec):
    x, y = spec.get("x", 0.0), spec.get("y", 0.0)
    cut = {layer: db.Region() for layer in ("Activ", "Cont", "Metal1")}
    gap = spec.get("gap")
    if gap:
        # a slit across the bottom side, between two contacts
        cut[gap["layer"]] += db.Region(box(x + 3.0, y - 1, x + 3.0 + gap["width"], y + WIDTH + 1))
    if spec.get("corner"):
        for layer in cut:
            cut[layer] += db.Region(box(x, y, x + WIDTH, y + WIDTH))

    loop = band(x, y, SIZE, WIDTH)
    shapes["Activ"] += loop - cut["Activ"]
    shapes["Metal1"] += loop - cut["Metal1"]

    steps = round((SIZE - WIDTH) / PITCH)
    centres = set()
    for index in range(steps + 1):
        offset = WIDTH / 2 + index * PITCH
        for point in ((offset, WIDTH / 2), (offset, SIZE - WIDTH / 2), (WIDTH / 2, offset), (SIZE - WIDTH / 2, offset)):
            centres.add((round(point[0], 3), round(point[1], 3)))
    missing = spec.get("missing_contact")
    for cx, cy in sorted(centres):
        if missing and abs(cy - WIDTH / 2) < 1e-6 and abs(cx - missing["x"]) < 1e-6:
            continue
        if missing and abs(cy - WIDTH / 2) < 1e-6 and abs(cx - missing["x"] + PITCH) < 1e-6:
            cx += missing.get("shift", 0.0)
        square = db.Region(box(x + cx - 0.08, y + cy - 0.08, x + cx + 0.08, y + cy + 0.08))
        shapes["Cont"] += square - cut["Cont"]

    if spec["kind"] == "ptap":
        shapes["pSD"] += band(x - 0.03, y - 0.03, SIZE + 0.06, WIDTH + 0.06)
    else:
        shapes["NWell"] += db.Region(box(x - 0.24, y - 0.24, x + SIZE + 0.24, y + SIZE + 0.24))


def device(shapes, spec):
    x, y = spec["x"], spec["y"]
    shapes["Activ"] += db.Region(box(x, y, x + 1.0, y + 0.5))
    shapes["GatPoly"] += db.Region(box(x + 0.45, y - 0.2, x + 0.58, y + 0.7))
    if spec["kind"] == "pmos":
        shapes["pSD"] += db.Region(box(x - 0.1, y - 0.1, x + 1.1, y + 0.6))
        if spec.get("well"):
            shapes["NWell"] += db.Region(box(x - 0.4, y - 0.4, x + 1.4, y + 0.9))


def write(path, spec):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(spec.get("cell", "top"))
    for item in spec["items"]:
        shapes = {name: db.Region() for name in LAYERS}
        if item["kind"] in ("ptap", "ntap"):
            ring(shapes, item)
        else:
            device(shapes, item)
        for name, found in shapes.items():
            top.shapes(layout.layer(*LAYERS[name])).insert(found)
    layout.write(path)


if __name__ == "__main__":
    write(sys.argv[1], json.loads(sys.argv[2]))
