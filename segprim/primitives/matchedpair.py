from dataclasses import dataclass, field

from segprim import kit
from segprim.magic import Rect, Script
from segprim.primitives import at_least, device_size, labelled_cell, merged, on_grid, ring, subcircuit, whole
from segprim.primitives.switcharray import SPACE, STRAP, device, span

PATTERNS = ("abba", "centroid")
PORTS = ("DA", "DB", "GA", "GB", "S")

# routing on top of the kit minimums
LINE = 0.3
VIA = 0.2
PAD = 0.38
RISE = 0.5
LIFT = 0.6
CHANNEL = 0.8
CHANNEL_LINES = ("GA", "DA", "S", "DB", "GB")
ROW_GAP = 0.3


def defaults():
    return {
        "device": "sg13_lv_nmos",
        "width": 2.0,
        "length": 0.13,
        "fingers": 2,
        "pattern": "abba",
        "dummies": 1,
        "ring_width": 0.5,
        "bulk": "B",
    }


def check(params):
    params = merged(defaults(), params)
    device_size(params)
    if params["pattern"] not in PATTERNS:
        raise ValueError(f"pattern = {params['pattern']!r} must be one of {', '.join(PATTERNS)}")
    on_grid("ring_width", params["ring_width"])
    whole("fingers", params["fingers"], 2)
    if params["fingers"] % 2:
        raise ValueError(f"fingers = {params['fingers']} is odd, so a device cannot be split into two halves")
    whole("dummies", params["dummies"])
    at_least("ring_width", params["ring_width"], ring.minimum_width(), "Cnt.a + 2 Cnt.c (a contacted tie)")
    if params["bulk"] in PORTS:
        raise ValueError(f"bulk = {params['bulk']!r} is already a port of the pair")
    return params


def islands(params):
    """Rows of (device, fingers) from the bottom row up, dummies included."""
    half = params["fingers"] // 2
    dummy = ("dummy", params["dummies"])
    if params["pattern"] == "abba":
        rows = [[("A", half), ("B", 2 * half), ("A", half)]]
    else:
        rows = [[("A", half), ("B", half)], [("B", half), ("A", half)]]
    return [[dummy] + row + [dummy] for row in rows]


def order(params):
    """Finger order of every row from the bottom up, with d for a dummy finger."""
    params = check(params)
    return ["".join(("d" if kind == "dummy" else kind.lower()) * count for kind, count in row)
            for row in islands(params)]


@dataclass
class Pair:
    devices: dict
    bulk: Rect
    outer: tuple
    terminals: dict = field(default_factory=dict)


def riser(script, strip, x, y):
    """Metal1 from a gate strip up to y, flush with the strip's lower edge to keep off the contacts."""
    script.paint("Metal1", x - LINE / 2, strip.y0, x + LINE / 2, y + LINE / 2)


def line(script, layer, x0, y0, x1, y1):
    """A route of width LINE between two points on one horizontal or vertical."""
    half = LINE / 2
    shape = Rect(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)
    script.rect(shape)
    return shape


def cut(script, layer, x, y):
    # a box at V1.a itself leaves Magic no room for its cut, so the box is 10 nm wider
    half = VIA / 2
    script.paint(layer, x - half, y - half, x + half, y + half)


def stack(script, x, y):
    """Metal1 to Metal3 at (x, y), with a Metal2 pad large enough for Mn.d."""
    cut(script, "Via1", x, y)
    script.paint("Metal2", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    cut(script, "Via2", x, y)


def heights(params):
    """Bar bottom, gate strip centre and the top of the row's own wiring, about the channel centre."""
    half = params["width"] / 2
    low = -half - 0.55
    gate = half + kit.FET_GATE_TO_POLY_CONTACT
    if params["pattern"] == "abba":
        top = gate + RISE + LIFT + LINE / 2
    else:
        top = gate + RISE + PAD / 2
    return low, gate, top


def draw(script: Script, params, x0, y0):
    """Draw the pair with its ring's inner lower-left corner at (x0, y0); returns the terminals."""
    params = check(params)
    rows = islands(params)
    low, gate, top = heights(params)
    extra = 0.22 + STRAP + kit.FET_CONTACT_HALF_METAL - span(params, 0)
    pitch = kit.snap(top - low + ROW_GAP)

    # places of the islands
    placed = []
    for index, row in enumerate(rows):
        cursor = x0 + SPACE + extra
        centre = kit.snap(y0 + SPACE - low + index * pitch)
        places = []
        for position, (kind, count) in enumerate(row):
            places.append((kind, count, kit.snap(cursor)))
            cursor += 2 * span(params, count)
            between = params["pattern"] == "centroid" and position == 1
            cursor += CHANNEL * (len(CHANNEL_LINES) + 1) if between else SPACE
        placed.append((centre, places))
    inner_right = cursor + extra
    inner_top = placed[-1][0] + top + SPACE

    bulk_ring = {"kind": "ptap" if params["device"].endswith("nmos") else "ntap",
                 "inner_width": kit.snap(inner_right - x0), "inner_height": kit.snap(inner_top - y0),
                 "ring_width": params["ring_width"], "net": params["bulk"]}
    drawn = ring.draw(script, bulk_ring, x0, y0)

    # devices and dummies
    built = []
    for centre, places in placed:
        row = []
        for position, (kind, count, left) in enumerate(places):
            side = None if kind != "dummy" else ("left" if position == 0 else "right")
            result = device(script, params, count, left, centre, side)
            if kind == "dummy":
                bar, middle = result.source, kit.snap(result.source.center[0])
                low_x, high_x = (x0, middle) if position == 0 else (middle, x0 + bulk_ring["inner_width"])
                script.paint("Metal1", low_x, bar.y0, high_x, bar.y1)
            else:
                row.append((kind, result))
        first, final = row[0][1].source, row[-1][1].source
        script.paint("Metal1", first.x0, first.y0, final.x1, first.y1)
        built.append((centre, row))

    pair = Pair({}, drawn.bottom, drawn.outer)
    for centre, row in built:
        for kind, result in row:
            pair.devices.setdefault(kind, []).append(result)
    if params["pattern"] == "abba":
        abba(script, built[0])
    else:
        _, count, left = placed[0][1][1]
        centroid(script, built, kit.snap(left + 2 * span(params, count)))

    first_a, first_b = pair.devices["A"][0], pair.devices["B"][0]
    pair.terminals.update({"DA": first_a.drain, "DB": first_b.drain, "GA": first_a.gate,
                           "GB": first_b.gate, "S": first_a.source, params["bulk"]: drawn.bottom})
    return pair


def abba(script, built):
    """Join the outer halves of A over B: gate on Metal1, drain on Metal2."""
    centre, row = built
    (_, left), _, (_, right) = row
    gate_y = left.gate.center[1] + RISE
    drain_y = gate_y + LIFT

    for half in (left, right):
        riser(script, half.gate, kit.snap(half.gate.center[0]), gate_y)
        x = half.columns[0]
        line(script, "Metal2", x, centre, x, drain_y)
    line(script, "Metal1", kit.snap(left.gate.center[0]), gate_y, kit.snap(right.gate.center[0]), gate_y)
    line(script, "Metal2", left.columns[0], drain_y, right.columns[0], drain_y)


def centroid(script, built, edge):
    """Join the diagonals through the channel between the columns, one vertical line per net.

    GA and DA run on Metal2, S on Metal1, DB and GB on Metal3.
    """
    (low_y, (bottom_a, bottom_b)), (high_y, (top_b, top_a)) = [(c, [r for _, r in row]) for c, row in built]
    x_ga, x_da, x_s, x_db, x_gb = (kit.snap(edge + CHANNEL * index) for index in range(1, len(CHANNEL_LINES) + 1))

    # source
    line(script, "Metal1", x_s, bottom_a.source.center[1], x_s, top_b.source.center[1])

    # gate A on Metal1 at the rows and Metal2 between them
    taps = []
    for device_a in (bottom_a, top_a):
        strip = device_a.gate
        y = kit.snap(strip.center[1])
        script.paint("Metal1", min(strip.x0, x_ga), strip.y0, max(strip.x1, x_ga), strip.y1)
        tap = kit.snap(y + RISE)
        riser(script, strip, x_ga, tap)
        cut(script, "Via1", x_ga, tap)
        taps.append(tap)
    line(script, "Metal2", x_ga, taps[0], x_ga, taps[1])

    # drain A on Metal2
    for device_a, y in ((bottom_a, low_y), (top_a, high_y)):
        line(script, "Metal2", kit.snap(device_a.drain.center[0]), y, x_da, y)
    line(script, "Metal2", x_da, low_y, x_da, high_y)

    # drain B on Metal3
    for device_b, y in ((bottom_b, low_y), (top_b, high_y)):
        drains = device_b.columns[0::2]
        x = drains[0] if device_b is bottom_b else drains[-1]
        cut(script, "Via2", x, y)
        line(script, "Metal3", x, y, x_db, y)
    line(script, "Metal3", x_db, low_y, x_db, high_y)

    # gate B on Metal3
    for device_b, tap in ((bottom_b, taps[0]), (top_b, taps[1])):
        strip = device_b.gate
        x = kit.snap(strip.center[0])
        riser(script, strip, x, tap)
        stack(script, x, tap)
        line(script, "Metal3", x, tap, x_gb, tap)
    line(script, "Metal3", x_gb, taps[0], x_gb, taps[1])


def ports(params):
    return list(PORTS) + [check(params)["bulk"]]


def cell(name, params, gds=None):
    params = check(params)
    return labelled_cell(name, params, draw, ports(params), gds)


def schematic(name, params):
    params = check(params)
    lines = []
    counts = {"A": 0, "B": 0}
    for row in islands(params):
        for kind, count in row:
            if kind == "dummy":
                continue
            counts[kind] += 1
            total = kit.snap(params["width"] * count)
            lines.append(f"X{kind}{counts[kind]} D{kind} G{kind} S {params['bulk']} {params['device']} "
                         f"w={total:g}u l={params['length']:g}u ng={count}")
    return subcircuit(name, ports(params), lines)
