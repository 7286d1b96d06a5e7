from dataclasses import dataclass

from segprim import kit
from segprim.magic import Rect, Script
from segprim.primitives import at_least, merged, on_grid, subcircuit


def defaults():
    return {"kind": "ptap", "inner_width": 4.0, "inner_height": 4.0, "ring_width": 0.5, "net": "VSS"}


def minimum_width():
    return kit.snap(kit.rule("Cnt.a") + 2 * kit.rule("Cnt.c"))


def check(params):
    params = merged(defaults(), params)
    if params["kind"] not in ("ptap", "ntap"):
        raise ValueError(f"kind = {params['kind']!r} must be ptap or ntap")
    for name in ("inner_width", "inner_height", "ring_width"):
        on_grid(name, params[name])
    at_least("ring_width", params["ring_width"], minimum_width(), "Cnt.a + 2 Cnt.c (a contacted tie)")
    for name in ("inner_width", "inner_height"):
        at_least(name, params[name], kit.rule("Act.b"), kit.describe("Act.b"))
    return params


@dataclass
class Ring:
    sides: list
    outer: tuple
    well: Rect | None

    @property
    def bottom(self):
        return self.sides[0]

    @property
    def top(self):
        return self.sides[1]

    @property
    def left(self):
        return self.sides[2]

    @property
    def right(self):
        return self.sides[3]


def loop(layer, x0, y0, x1, y1, width):
    return [
        Rect(layer, x0 - width, y0 - width, x1 + width, y0),
        Rect(layer, x0 - width, y1, x1 + width, y1 + width),
        Rect(layer, x0 - width, y0, x0, y1),
        Rect(layer, x1, y0, x1 + width, y1),
    ]


def draw(script: Script, params, x0, y0):
    """Draw the ring with its inner Activ edge starting at (x0, y0); returns the Metal1 sides."""
    params = check(params)
    width = params["ring_width"]
    x1, y1 = x0 + params["inner_width"], y0 + params["inner_height"]
    tap = params["kind"]
    well = None

    if tap == "ntap":
        margin = width + kit.rule("NW.e")
        well = Rect("NWell", x0 - margin, y0 - margin, x1 + margin, y1 + margin)
        script.rect(well)

    for side in loop(f"Activ.{tap}", x0, y0, x1, y1, width):
        script.rect(side)
    inset = kit.rule("Cnt.c")
    for side in loop(f"Cont.{tap}", x0 - inset, y0 - inset, x1 + inset, y1 + inset, width - 2 * inset):
        script.rect(side)
    sides = loop("Metal1", x0, y0, x1, y1, width)
    for side in sides:
        script.rect(side)
    return Ring(sides, (x0 - width, y0 - width, x1 + width, y1 + width), well)


def cell(name, params, gds=None):
    params = check(params)
    script = Script(name)
    ring = draw(script, params, 0.0, 0.0)
    script.label(params["net"], ring.bottom, 1)
    return script.finish(gds)


def ports(params):
    return [check(params)["net"]]


def schematic(name, params):
    return subcircuit(name, ports(params), [])
