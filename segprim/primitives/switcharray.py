from dataclasses import dataclass, field

from segprim import kit
from segprim.magic import Rect, Script
from segprim.primitives import at_least, at_most, merged, on_grid, ring, whole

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
        "ring_width": 0.5,
        "bulk": "B",
    }


def minimum_finger():
    """Narrowest finger whose drain column takes a Via1 and holds the Metal1 area."""
    column = kit.rule("M1.d") / (2 * kit.FET_CONTACT_HALF_METAL)
    via = kit.rule("V1.a") + 2 * kit.rule("V1.c1") + 0.02
    return max(kit.MOS_WIDTH[0], kit.ceil_grid(max(column, via) + 2 * kit.rule("Cnt.c")))


def check(params):
    params = merged(defaults(), params)
    if params["device"] not in kit.MOS_DEVICES:
        raise ValueError(f"device = {params['device']!r} must be one of {', '.join(kit.MOS_DEVICES)}")
    for name in ("width", "length", "ring_width"):
        on_grid(name, params[name])
    low, high = kit.MOS_WIDTH
    at_least("width", params["width"], low, "the sg13_lv model (finger width)")
    at_least("width", params["width"], minimum_finger(), "a finger with a drain Via1 (V1.c1, M1.d)")
    at_most("width", params["width"], high, "the sg13_lv model (finger width)")
    low, high = kit.MOS_LENGTH
    at_least("length", params["length"], low, f"the sg13_lv model and {kit.describe('Gat.a')}")
    at_most("length", params["length"], high, "the sg13_lv model")
    whole("fingers", params["fingers"])
    whole("switches", params["switches"])
    whole("dummies", params["dummies"], 0)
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


@dataclass
class Array:
    switches: list
    bulk: Rect
    outer: tuple
    terminals: dict = field(default_factory=dict)


def pitch(params):
    return kit.snap(params["length"] + 2 * kit.FET_GATE_TO_DIFFUSION_CONTACT)


def span(params, fingers):
    """Half width of a device's Activ about its centre."""
    return fingers * pitch(params) / 2 + kit.rule("Cnt.a") / 2 + kit.rule("Cnt.c")


def device(script, params, fingers, x, tied):
    width, length = params["width"], params["length"]
    step = pitch(params)
    half = width / 2
    metal = kit.FET_CONTACT_HALF_METAL
    columns = [x + (index - fingers / 2) * step for index in range(fingers + 1)]

    # the generator centres its bounding box, which reaches further above the channel than below
    above = half + kit.FET_GATE_TO_POLY_CONTACT + kit.FET_POLY_ABOVE_CONTACT
    below = half + kit.rule("Gat.c")
    generator = {"w": width, "l": length, "nf": fingers, "m": 1, "guard": 0, "doports": 0,
                 "viasrc": 0, "viadrn": 0, "viagate": 0, "topc": 1, "botc": 0}
    script.generator(params["device"], generator, x, (above - below) / 2)

    contact = kit.FET_GATE_TO_POLY_CONTACT + half
    gate = Rect("Metal1", columns[0] - metal, contact - 0.105, columns[-1] + metal, contact + 0.105)
    script.rect(gate)

    top = half - kit.rule("Cnt.c")
    bar = Rect("Metal1", columns[0] - metal, -half - 0.55, columns[-1] + metal, -half - 0.25)
    script.rect(bar)
    for index, column in enumerate(columns):
        if tied or index % 2 == 1:
            script.paint("Metal1", column - metal, bar.y0, column + metal, -top + 0.1)

    if tied:
        if tied == "left":
            strap = Rect("Metal1", columns[0] - metal - 0.22 - STRAP, bar.y0, columns[0] - metal - 0.22, gate.y1)
        else:
            strap = Rect("Metal1", columns[-1] + metal + 0.22, bar.y0, columns[-1] + metal + 0.22 + STRAP, gate.y1)
        script.rect(strap)
        script.paint("Metal1", min(strap.x0, gate.x0), gate.y0, max(strap.x1, gate.x1), gate.y1)
        script.paint("Metal1", min(strap.x0, bar.x0), bar.y0, max(strap.x1, bar.x1), bar.y1)
        return None

    drains = columns[0::2]
    cut = top - kit.rule("V1.c1")
    for column in drains:
        script.paint("Via1", column - 0.1, -cut, column + 0.1, cut)
    left, right = drains[0] - 0.15, drains[-1] + 0.15
    height = 2 * top
    right = max(right, left + kit.ceil_grid(0.15 / height))
    plate = Rect("Metal2", left, -top, right, top)
    script.rect(plate)
    return Switch(plate, gate, bar)


def draw(script: Script, params, x0, y0):
    """Draw the array with its ring's inner lower-left corner at (x0, y0); returns terminals."""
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
    margin = SPACE

    cursor = x0 + margin + (extra if dummies else 0)
    shift_y = y0 + margin - low_y
    placed = []
    for kind, count in order:
        reach = span(params, count)
        centre = cursor + reach
        placed.append((kind, count, centre))
        cursor = centre + reach + SPACE
    if dummies:
        cursor += extra
    inner_right = cursor - SPACE + margin
    inner_top = shift_y + high_y + margin

    bulk_ring = {"kind": "ptap" if params["device"].endswith("nmos") else "ntap",
                 "inner_width": kit.snap(inner_right - x0), "inner_height": kit.snap(inner_top - y0),
                 "ring_width": params["ring_width"], "net": params["bulk"]}
    drawn = ring.draw(script, bulk_ring, x0, y0)

    offset = Offset(script, shift_y)
    switches = []
    for position, (kind, count, centre) in enumerate(placed):
        side = None if kind == "switch" else ("left" if position == 0 else "right")
        result = device(offset, params, count, kit.snap(centre), side)
        if kind == "switch":
            switches.append(Switch(*(terminal.moved(0, shift_y) for terminal in
                                     (result.drain, result.gate, result.source))))
        else:
            bar_y = (shift_y - half - 0.55, shift_y - half - 0.25)
            if position == 0:
                script.paint("Metal1", x0, bar_y[0], centre, bar_y[1])
            else:
                script.paint("Metal1", centre, bar_y[0], x0 + bulk_ring["inner_width"], bar_y[1])

    array = Array(switches, drawn.bottom, drawn.outer)
    for switch, (drain, gate, source) in zip(switches, names(params)):
        array.terminals[drain] = switch.drain
        array.terminals[gate] = switch.gate
        array.terminals[source] = switch.source
    array.terminals[params["bulk"]] = drawn.bottom
    return array


class Offset:
    """Moves everything a device drawing paints up by a fixed amount."""

    def __init__(self, script, dy):
        self.script, self.dy = script, dy

    def paint(self, layer, x0, y0, x1, y1):
        self.script.paint(layer, x0, y0 + self.dy, x1, y1 + self.dy)

    def rect(self, rect):
        self.script.rect(rect.moved(0, self.dy))

    def generator(self, device, params, x, y):
        self.script.generator(device, params, x, y + self.dy)


def ports(params):
    params = check(params)
    return [name for triple in names(params) for name in triple] + [params["bulk"]]


def cell(name, params, gds=None):
    params = check(params)
    script = Script(name)
    array = draw(script, params, 0.0, 0.0)
    for index, port in enumerate(ports(params), start=1):
        script.label(port, array.terminals[port], index)
    return script.finish(gds)


def schematic(name, params):
    params = check(params)
    lines = [f".subckt {name} {' '.join(ports(params))}"]
    total = kit.snap(params["width"] * params["fingers"])
    for index, (drain, gate, source) in enumerate(names(params), start=1):
        lines.append(f"XM{index} {drain} {gate} {source} {params['bulk']} {params['device']} "
                     f"w={total:g}u l={params['length']:g}u ng={params['fingers']}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
