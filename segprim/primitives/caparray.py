from dataclasses import dataclass, field
from math import sqrt

from segprim import kit
from segprim.magic import Rect, Script
from segprim.primitives import at_least, at_most, labelled_cell, merged, on_grid, subcircuit, whole

# routing sizes on top of the kit minimums
TOP_LINE = 2.0
TOP_PITCH = 4.0
BOTTOM_LINE = 1.0
BOTTOM_PITCH = 1.6
BOTTOM_BUS = 1.0
TOP_BUS = 2.0
TOP_GAP = 1.2
BOTTOM_GAP = 1.0
STRAP_OFFSET = 2.0


def defaults():
    return {
        "unit_width": 10.0,
        "unit_length": 10.0,
        "groups": [{"units": 4, "top": "TOP", "bottom": "BOT"}],
        "dummy_ring": False,
        "dummy_net": "VSS",
    }


def check(params):
    params = merged(defaults(), params)
    width, length = params["unit_width"], params["unit_length"]
    for name in ("unit_width", "unit_length"):
        on_grid(name, params[name])
        at_least(name, params[name], kit.rule("MIM.a"), kit.describe("MIM.a"))
        at_least(name, params[name], kit.rule("TM1.a") + 2 * kit.MIM_GENERATOR_INSET, "the kit generator's TopMetal1 plate (TM1.a)")
    for name in ("unit_width", "unit_length"):
        # a unit is drawn about its centre, and its TopVia2 cuts about the centre too: half a side on the grid
        if not kit.on_grid(params[name] / 2):
            raise ValueError(f"{name} = {params[name]} um is off the {2 * kit.GRID * 1000:g} nm grid, so its centre "
                             f"and its TopVia2 cuts fall off the {kit.GRID * 1000:g} nm grid")
    at_least("unit area", width * length, kit.rule("MIM.f"), kit.describe("MIM.f"))
    at_most("unit area", width * length, kit.rule("MIM.g"), kit.describe("MIM.g"))
    widest = kit.rule("Slt.c") - 2 * kit.rule("MIM.c")
    for name in ("unit_width", "unit_length"):
        at_most(name, params[name], widest, "a Metal5 plate without slits (Slt.c, MIM.c)")
    groups = params["groups"]
    if not groups:
        raise ValueError("groups is empty")
    for group in groups:
        whole("units", group.get("units"))
        for key in ("top", "bottom"):
            if not group.get(key):
                raise ValueError(f"group {group} has no {key} net")
    odd = [group for group in groups if group["units"] % 2]
    if len(groups) > 1 and odd:
        raise ValueError(f"units = {odd[0]['units']} is odd, so the groups cannot share one centroid")
    grid = placement(params)
    lines = max(len({row[c] for row in grid}) for c in range(len(grid[0])))
    fits = int((width - 2 * kit.MIM_GENERATOR_INSET + TOP_PITCH - TOP_LINE) // TOP_PITCH)
    if lines > fits:
        raise ValueError(f"unit_width = {width:g} holds {fits} TopMetal2 plate lines (TM2.a, TM2.b), {lines} are needed")
    return params


def shape(count):
    """Rows and columns of the active units, as near square as the count allows."""
    best = (1, count)
    for rows in range(1, int(sqrt(count)) + 1):
        if count % rows == 0:
            best = (rows, count // rows)
    return best


def placement(params):
    """Group index at every grid position, common centroid; the dummy ring is -1."""
    groups = params["groups"]
    count = sum(group["units"] for group in groups)
    rows, columns = shape(count)
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    cells = sorted(((r, c) for r in range(rows) for c in range(columns)),
                   key=lambda p: ((p[0] - centre[0]) ** 2 + (p[1] - centre[1]) ** 2, p))
    grid = [[None] * columns for _ in range(rows)]
    left = [group["units"] for group in groups]
    turn = 0
    for r, c in cells:
        if grid[r][c] is not None:
            continue
        mirror = (rows - 1 - r, columns - 1 - c)
        need = 1 if mirror == (r, c) else 2
        order = sorted(range(len(groups)), key=lambda g: (-left[g], (g - turn) % len(groups)))
        chosen = next(g for g in order if left[g] >= need)
        grid[r][c] = chosen
        grid[mirror[0]][mirror[1]] = chosen
        left[chosen] -= need
        turn = (chosen + 1) % len(groups)
    if params["dummy_ring"]:
        grid = [[-1] * (columns + 2)] + [[-1] + row + [-1] for row in grid] + [[-1] * (columns + 2)]
    return grid


@dataclass
class Plates:
    top: Rect
    bottom: Rect


@dataclass
class Array:
    groups: list
    dummy: Plates | None
    outer: tuple
    terminals: dict = field(default_factory=dict)


def pitch(params):
    spacing = kit.rule("MIM.c") * 2 + kit.rule("Mn.f")
    return params["unit_width"] + spacing, params["unit_length"] + spacing


def unit(script, width, length, x, y):
    """One cap_cmim centred on (x, y); returns its TopMetal1 and Metal5 plates."""
    script.generator("cap_cmim", {"w": width, "l": length, "nx": 1, "ny": 1, "doports": 0}, x, y)
    inset = kit.MIM_GENERATOR_INSET
    enclosure = kit.rule("MIM.c")
    top = Rect("TopMetal1", x - width / 2 + inset, y - length / 2 + inset, x + width / 2 - inset, y + length / 2 - inset)
    bottom = Rect("Metal5", x - width / 2 - enclosure, y - length / 2 - enclosure,
                  x + width / 2 + enclosure, y + length / 2 + enclosure)
    return Plates(top, bottom)


def draw(script: Script, params, x0, y0):
    """Draw the array with its first Metal5 plate's lower-left corner at (x0, y0); returns terminals."""
    params = check(params)
    width, length = params["unit_width"], params["unit_length"]
    step_x, step_y = pitch(params)
    grid = placement(params)
    rows, columns = len(grid), len(grid[0])
    groups = list(range(len(params["groups"]))) + ([-1] if params["dummy_ring"] else [])
    enclosure = kit.rule("MIM.c")
    right = x0 + columns * step_x - kit.rule("Mn.f")
    top = y0 + rows * step_y - kit.rule("Mn.f")

    bottom_bus, top_bus = {}, {}
    for order, group in enumerate(groups):
        high = y0 - BOTTOM_GAP - order * BOTTOM_PITCH
        bottom_bus[group] = Rect("Metal3", x0, high - BOTTOM_BUS, right, high)
        low = top + TOP_GAP + order * TOP_PITCH
        top_bus[group] = Rect("TopMetal1", x0, low, right, low + TOP_BUS)

    for c in range(columns):
        present = sorted({grid[r][c] for r in range(rows)}, key=groups.index)
        centre_x = x0 + c * step_x + width / 2 + enclosure
        for k, group in enumerate(present):
            offset = k - (len(present) - 1) / 2
            line_x = centre_x + offset * TOP_PITCH
            metal_x = centre_x + offset * BOTTOM_PITCH
            bus = top_bus[group]
            script.paint("TopMetal2", line_x - TOP_LINE / 2, y0, line_x + TOP_LINE / 2, bus.y1)
            script.paint("TopVia2", line_x - 0.95, bus.y0 + 0.05, line_x + 0.95, bus.y1 - 0.05)
            bus = bottom_bus[group]
            script.paint("Metal4", metal_x - BOTTOM_LINE / 2, bus.y0, metal_x + BOTTOM_LINE / 2, top)
            script.paint("Via3", metal_x - 0.4, bus.y0 + 0.1, metal_x + 0.4, bus.y1 - 0.1)
            for r in range(rows):
                if grid[r][c] != group:
                    continue
                centre_y = y0 + r * step_y + length / 2 + enclosure
                script.paint("TopVia2", line_x - 0.95, centre_y - 0.95, line_x + 0.95, centre_y + 0.95)
                plate_low = centre_y - length / 2 - enclosure
                plate_high = centre_y + length / 2 + enclosure
                script.paint("Via4", metal_x - 0.4, plate_high - 0.5, metal_x + 0.4, plate_high - 0.1)
                script.paint("Via4", metal_x - 0.4, plate_low + 0.1, metal_x + 0.4, plate_low + 0.5)

    for r in range(rows):
        for c in range(columns):
            unit(script, width, length, x0 + c * step_x + width / 2 + enclosure,
                 y0 + r * step_y + length / 2 + enclosure)

    left = x0
    dummy = None
    if params["dummy_ring"]:
        strap_x = x0 - STRAP_OFFSET
        left = strap_x - 1.0
        low, high = bottom_bus[-1], top_bus[-1]
        bottom_bus[-1] = Rect("Metal3", left, low.y0, low.x1, low.y1)
        top_bus[-1] = Rect("TopMetal1", left, high.y0, high.x1, high.y1)
        level = (high.y0 + high.y1) / 2
        script.paint("Metal4", strap_x - 0.5, low.y0, strap_x + 0.5, level + 0.7)
        script.paint("Via3", strap_x - 0.3, low.y0 + 0.2, strap_x + 0.3, low.y1 - 0.2)
        script.paint("Metal5", strap_x - 0.7, level - 0.7, strap_x + 0.7, level + 0.7)
        script.paint("Via4", strap_x - 0.3, level - 0.3, strap_x + 0.3, level + 0.3)
        script.paint("TopVia1", strap_x - 0.5, level - 0.5, strap_x + 0.5, level + 0.5)
        dummy = Plates(top_bus[-1], bottom_bus[-1])

    for group in groups:
        script.rect(bottom_bus[group])
        script.rect(top_bus[group])

    plates = [Plates(top_bus[g], bottom_bus[g]) for g in range(len(params["groups"]))]
    outer = (left, bottom_bus[groups[-1]].y0, right, top_bus[groups[-1]].y1)
    array = Array(plates, dummy, outer)
    for group, plate in zip(params["groups"], plates):
        array.terminals.setdefault(group["top"], plate.top)
        array.terminals.setdefault(group["bottom"], plate.bottom)
    if dummy:
        array.terminals.setdefault(params["dummy_net"], dummy.bottom)
    return array


def ports(params):
    params = check(params)
    names = []
    for group in params["groups"]:
        for key in ("top", "bottom"):
            if group[key] not in names:
                names.append(group[key])
    if params["dummy_ring"] and params["dummy_net"] not in names:
        names.append(params["dummy_net"])
    return names


def cell(name, params, gds=None):
    params = check(params)
    return labelled_cell(name, params, draw, ports(params), gds)


def devices(params, start=1):
    params = check(params)
    lines = []
    for group in params["groups"]:
        for _ in range(group["units"]):
            lines.append(f"XC{start + len(lines)} {group['top']} {group['bottom']} cap_cmim "
                         f"w={params['unit_width']:g}u l={params['unit_length']:g}u")
    return lines


def capacitance(params):
    """Capacitance of each group in fF from the cap_cmim model."""
    params = check(params)
    each = kit.mim_capacitance(params["unit_width"], params["unit_length"])
    return [each * group["units"] for group in params["groups"]]


def schematic(name, params):
    return subcircuit(name, ports(params), devices(params))
