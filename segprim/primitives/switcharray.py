from dataclasses import dataclass, field

from segprim import kit
from segprim.magic import Rect, Script
from segprim.primitives import at_least, device_size, labelled_cell, merged, on_grid, ring, subcircuit, whole

SPACE = 0.6
STRAP = 0.26


def defaults():
    return {
        "device": "sg13_lv_nmos",
        "width": 2.0,
        "length": 0.13,
        "fingers": 2,
        "switches": 1,
        "dummies": 1,
        "ring": True,
        "ring_width": 0.5,
        "bulk": "B",
    }


def check(params):
    params = merged(defaults(), params)
    device_size(params)
    on_grid("ring_width", params["ring_width"])
    whole("fingers", params["fingers"])
    whole("switches", params["switches"])
    whole("dummies", params["dummies"], 0)
    if not isinstance(params["ring"], bool):
        raise ValueError(f"ring = {params['ring']!r} must be True or False")
    if params["dummies"] and not params["ring"]:
        raise ValueError(f"dummies = {params['dummies']} needs the ring, which ties the dummies to the bulk")
    at_least("ring_width", params["ring_width"], ring.minimum_width(), "Cnt.a + 2 Cnt.c (a contacted tie)")
    return params


def names(params):
    count = params["switches"]
    if count == 1:
        return [("D", "G", "S")]
    return [(f"D{index}", f"G{index}", f"S{index}") for index in range(1, count + 1)]


@dataclass
class Switch:
    drain: Rect
    gate: Rect
    source: Rect
    columns: list = field(default_factory=list)


@dataclass
class Array:
    switches: list
    bulk: Rect | None
    outer: tuple
    terminals: dict = field(default_factory=dict)


def pitch(params):
    return kit.snap(params["length"] + 2 * kit.FET_GATE_TO_DIFFUSION_CONTACT)


def span(params, fingers):
    """Half width of a device's Activ about its centre."""
    return fingers * pitch(params) / 2 + kit.rule("Cnt.a") / 2 + kit.rule("Cnt.c")


def columns(params, fingers, left):
    """Contact columns of a device whose Activ starts at left; drains are the even ones."""
    first = left + span(params, 0)
    return [kit.snap(first + index * pitch(params)) for index in range(fingers + 1)]


def device(script, params, fingers, left, y, tied):
    """Draw one device with its Activ from left and its channel centred on y."""
    width, length = params["width"], params["length"]
    half = width / 2
    metal = kit.FET_CONTACT_HALF_METAL
    places = columns(params, fingers, left)
    x = kit.snap((places[0] + places[-1]) / 2)

    # the generator centres its bounding box, which reaches further above the channel than below
    above = half + kit.FET_GATE_TO_POLY_CONTACT + kit.FET_POLY_ABOVE_CONTACT
    below = half + kit.rule("Gat.c")
    generator = {"w": width, "l": length, "nf": fingers, "m": 1, "guard": 0, "doports": 0,
                 "viasrc": 0, "viadrn": 0, "viagate": 0, "topc": 1, "botc": 0}
    script.generator(params["device"], generator, x, y + (above - below) / 2)

    contact = y + kit.FET_GATE_TO_POLY_CONTACT + half
    gate = Rect("Metal1", places[0] - metal, contact - 0.105, places[-1] + metal, contact + 0.105)
    script.rect(gate)

    top = half - kit.rule("Cnt.c")
    bar = Rect("Metal1", places[0] - metal, y - half - 0.55, places[-1] + metal, y - half - 0.25)
    script.rect(bar)
    for index, place in enumerate(places):
        if tied or index % 2 == 1:
            script.paint("Metal1", place - metal, bar.y0, place + metal, y - top + 0.1)

    if tied:
        if tied == "left":
            strap = Rect("Metal1", places[0] - metal - 0.22 - STRAP, bar.y0, places[0] - metal - 0.22, gate.y1)
        else:
            strap = Rect("Metal1", places[-1] + metal + 0.22, bar.y0, places[-1] + metal + 0.22 + STRAP, gate.y1)
        script.rect(strap)
        script.paint("Metal1", min(strap.x0, gate.x0), gate.y0, max(strap.x1, gate.x1), gate.y1)
        script.paint("Metal1", min(strap.x0, bar.x0), bar.y0, max(strap.x1, bar.x1), bar.y1)
        return Switch(strap, gate, bar, places)

    drains = places[0::2]
    cut = top - kit.rule("V1.c1")
    for place in drains:
        script.paint("Via1", place - 0.1, y - cut, place + 0.1, y + cut)
    low, high = drains[0] - 0.15, drains[-1] + 0.15
    high = max(high, low + kit.ceil_grid(0.15 / (2 * top)))
    plate = Rect("Metal2", low, y - top, high, y + top)
    script.rect(plate)
    return Switch(plate, gate, bar, places)


def draw(script: Script, params, x0, y0):
    """Draw the array with its ring's inner lower-left corner at (x0, y0); returns terminals.

    Without the ring, (x0, y0) is the lower-left corner of the first Activ and the block ties the bulk.
    """
    params = check(params)
    fingers, dummies = params["fingers"], params["dummies"]
    order = []
    if dummies:
        order.append(("dummy", dummies))
    order += [("switch", fingers)] * params["switches"]
    if dummies:
        order.append(("dummy", dummies))

    half = params["width"] / 2
    extra = 0.22 + STRAP + kit.FET_CONTACT_HALF_METAL - span(params, 0)
    low_y = -half - 0.55
    high_y = half + kit.FET_GATE_TO_POLY_CONTACT + kit.FET_POLY_ABOVE_CONTACT
    margin = SPACE if params["ring"] else 0.0

    cursor = x0 + margin + (extra if dummies else 0)
    centre_y = y0 + margin - low_y if params["ring"] else y0 + half
    placed = []
    for kind, count in order:
        placed.append((kind, count, kit.snap(cursor)))
        cursor += 2 * span(params, count) + SPACE
    if dummies:
        cursor += extra
    inner_right = cursor - SPACE + margin
    inner_top = centre_y + high_y + margin

    drawn = None
    if params["ring"]:
        bulk_ring = {"kind": "ptap" if params["device"].endswith("nmos") else "ntap",
                     "inner_width": kit.snap(inner_right - x0), "inner_height": kit.snap(inner_top - y0),
                     "ring_width": params["ring_width"], "net": params["bulk"]}
        drawn = ring.draw(script, bulk_ring, x0, y0)
        outer = drawn.outer
    else:
        outer = (x0, kit.snap(centre_y + low_y), kit.snap(inner_right), kit.snap(inner_top))

    switches = []
    for position, (kind, count, left) in enumerate(placed):
        side = None if kind == "switch" else ("left" if position == 0 else "right")
        result = device(script, params, count, left, centre_y, side)
        if kind == "switch":
            switches.append(result)
        else:
            bar, centre = result.source, kit.snap(result.source.center[0])
            low, high = (x0, centre) if position == 0 else (centre, x0 + bulk_ring["inner_width"])
            script.paint("Metal1", low, bar.y0, high, bar.y1)

    array = Array(switches, drawn.bottom if drawn else None, outer)
    for switch, (drain, gate, source) in zip(switches, names(params)):
        array.terminals[drain] = switch.drain
        array.terminals[gate] = switch.gate
        array.terminals[source] = switch.source
    if drawn:
        array.terminals[params["bulk"]] = drawn.bottom
    return array


def ports(params):
    params = check(params)
    found = [name for triple in names(params) for name in triple]
    return found + [params["bulk"]] if params["ring"] else found


def cell(name, params, gds=None):
    params = check(params)
    if not params["ring"]:
        raise ValueError("ring = False leaves the bulk untied, so a cell of its own needs the ring")
    return labelled_cell(name, params, draw, ports(params), gds)


def schematic(name, params):
    params = check(params)
    total = kit.snap(params["width"] * params["fingers"])
    lines = [f"XM{index} {drain} {gate} {source} {params['bulk']} {params['device']} "
             f"w={total:g}u l={params['length']:g}u ng={params['fingers']}"
             for index, (drain, gate, source) in enumerate(names(params), start=1)]
    return subcircuit(name, ports(params), lines)
