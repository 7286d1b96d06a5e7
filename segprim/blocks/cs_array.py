from segprim import kit
from segprim.magic import Rect, Script
from segprim.primitives import caparray, ring
from segprim.sampler import netlist
from segprim.sampler.sizing import SIZES

RING_WIDTH = 1.0
MARGIN = 1.0


def array_params(sizes=None):
    sizes = sizes or SIZES
    cs, ch = sizes["cs"], sizes["ch"]
    if (cs["w"], cs["l"]) != (ch["w"], ch["l"]):
        raise ValueError(f"ch unit {ch['w']:g} x {ch['l']:g} um differs from the cs unit "
                         f"{cs['w']:g} x {cs['l']:g} um; one array holds one unit size")
    groups = [{"units": cs["units"], "top": "TOP", "bottom": "BOT"}]
    if ch["units"]:
        groups.append({"units": ch["units"], "top": "TOP", "bottom": "VSS"})
    return {
        "unit_width": cs["w"],
        "unit_length": cs["l"],
        "groups": groups,
        "dummy_ring": True,
        "dummy_net": "VSS",
    }


def capacitance(sizes=None):
    return caparray.capacitance(array_params(sizes))


def draw(script, sizes=None):
    params = array_params(sizes)
    array = caparray.draw(script, params, 0.0, 0.0)
    x0, y0, x1, y1 = array.outer
    inner = (kit.snap(x0 - MARGIN - RING_WIDTH), kit.snap(y0 - MARGIN))
    tie = {"kind": "ptap", "inner_width": kit.snap(x1 - x0 + 2 * MARGIN + RING_WIDTH),
           "inner_height": kit.snap(y1 - y0 + 2 * MARGIN), "ring_width": RING_WIDTH, "net": "VSS"}
    guard = ring.draw(script, tie, *inner)

    # join the buses that share a net at the right end
    sampling, *hold = array.groups
    for plates in hold:
        script.rect(Rect("TopMetal1", sampling.top.x1 - 2.0, sampling.top.y0, sampling.top.x1, plates.top.y1))
        script.rect(Rect("Metal3", plates.bottom.x1 - 1.0, array.dummy.bottom.y0, plates.bottom.x1, plates.bottom.y1))

    bus = array.dummy.bottom
    centre_x = guard.left.x0 + RING_WIDTH / 2
    centre_y = (bus.y0 + bus.y1) / 2
    script.paint("Metal3", guard.left.x0, bus.y0, bus.x0, bus.y1)
    script.paint("Via1", centre_x - 0.3, centre_y - 0.3, centre_x + 0.3, centre_y + 0.3)
    script.paint("Metal2", centre_x - 0.45, centre_y - 0.45, centre_x + 0.45, centre_y + 0.45)
    script.paint("Via2", centre_x - 0.3, centre_y - 0.3, centre_x + 0.3, centre_y + 0.3)
    return {"TOP": sampling.top, "BOT": sampling.bottom, "VSS": guard.bottom}


def ports():
    return list(netlist.CS_ARRAY_PORTS)


def cell(name="cs_array", sizes=None, gds=None):
    script = Script(name)
    terminals = draw(script, sizes)
    for index, port in enumerate(ports(), start=1):
        script.label(port, terminals[port], index)
    return script.finish(gds)


def schematic(name="cs_array", sizes=None):
    text = netlist.cs_array(sizes or SIZES)
    return text.replace(".subckt cs_array ", f".subckt {name} ").replace(".ends cs_array", f".ends {name}")
