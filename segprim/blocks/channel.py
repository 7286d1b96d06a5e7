"""Two rows of ringed primitives about one routing channel, for the modulator's blocks.

Every terminal that is not tied to its ring rises through a via stack to Metal4 at a tap, and a Metal4 line runs
from the tap straight to its net's Metal3 track in the channel. Each net has one track. The lower row's taps lie
below the channel and the upper row's above it, so a Metal4 line only crosses its own block; in the channel two
lines at nearly the same x must not overlap, which `conflicts` finds before anything is drawn; `shift_upper` moves
the upper row until none do, and the nets' order in the channel (their slots) is the caller's.
"""
from dataclasses import dataclass

from segprim import kit
from segprim.magic import Rect, Script
from segprim.primitives import matchedpair, switcharray

VIA = 0.2
PAD = 0.38
TRACK = 0.3
PITCH = 0.6
# distance between two Metal4 lines at which their Via3 landings keep Mn.b
LINE_GAP = 0.6
# the Metal4 pad of a line's landing on its track
LANDING = 0.29
RISE = 0.35
GAP = 1.2
MARGIN = 1.0

# via layers from each metal up to Metal4
STACK = {"Metal1": ["Via1", "Via2", "Via3"], "Metal2": ["Via2", "Via3"], "Metal3": ["Via3"], "Metal4": []}
PADS = {"Via1": "Metal2", "Via2": "Metal3", "Via3": "Metal4"}


def via(script, layer, x, y, size=VIA):
    script.paint(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(script, layer, x, y):
    """Vias from layer up to Metal4 at (x, y), each with a landing pad of the metal above."""
    for cut in STACK[layer]:
        via(script, cut, x, y)
        via(script, PADS[cut], x, y, PAD)


@dataclass
class Tap:
    net: str
    x: float
    y: float
    layer: str
    row: str


@dataclass
class Block:
    """One primitive in a row: its module, parameters and the net of each terminal."""
    name: str
    module: object
    params: dict
    nets: dict
    drawn: object = None
    x: float = 0.0
    y: float = 0.0

    @property
    def bulk(self):
        return self.params["bulk"]

    def size(self):
        """Width and height of the block's ring, drawn in a scratch script."""
        drawn = self.module.draw(Script("scratch"), self.params, 0.0, 0.0)
        x0, y0, x1, y1 = drawn.outer
        return kit.snap(x1 - x0), kit.snap(y1 - y0), -x0, -y0


def switch_taps(script, block, row):
    """Taps of a switch array: gate above its strip, drain on its plate, source on its bar."""
    taps = []
    names = switcharray.names(block.params)
    for switch, (drain, gate, source) in zip(block.drawn.switches, names):
        columns = switch.columns
        if len(columns) > 2:
            gate_x, drain_x, source_x = columns[0], kit.snap((switch.drain.x0 + switch.drain.x1) / 2), columns[-1]
        else:
            gate_x, drain_x, source_x = kit.snap((columns[0] + columns[1]) / 2), columns[0], columns[1]
        for port, x in ((gate, gate_x), (drain, drain_x), (source, source_x)):
            net = block.nets[port]
            if port == source and net == block.bulk:
                tie(script, block, switch.source)
                continue
            if port == gate:
                strip = switch.gate
                y = kit.snap(strip.center[1] + RISE)
                script.paint("Metal1", x - 0.145, strip.y0, x + 0.145, y + 0.145)
                taps.append(Tap(net, x, y, "Metal1", row))
            elif port == drain:
                taps.append(Tap(net, x, kit.snap(switch.drain.center[1]), "Metal2", row))
            else:
                taps.append(Tap(net, x, kit.snap(switch.source.center[1]), "Metal1", row))
    return taps


def tie(script, block, bar):
    """Join a source bar to the ring below it on Metal1."""
    script.paint("Metal1", bar.x0, block.drawn.outer[1], bar.x1, bar.y1)


def pair_taps(script, block, row):
    """Taps of a matched pair; an abba pair joins B's gate strip to A's when both are one net."""
    params = block.params
    pair = block.drawn
    taps = []
    nets = block.nets
    if params["pattern"] == "abba":
        left, right = pair.devices["A"]
        middle = pair.devices["B"][0]
        gate_y = kit.snap(left.gate.center[1] + matchedpair.RISE)
        drain_y = kit.snap(gate_y + matchedpair.LIFT)
        centre = kit.snap((middle.drain.x0 + middle.drain.x1) / 2)
        if nets["GA"] == nets["GB"]:
            for half in (left, right):
                low, high = sorted((half.gate.x1, middle.gate.x0) if half is left else (middle.gate.x1, half.gate.x0))
                script.paint("Metal1", low, middle.gate.y0, high, middle.gate.y1)
        else:
            raise ValueError(f"{block.name}: an abba pair needs one gate net, the centroid pattern two")
        taps.append(Tap(nets["GA"], kit.snap(centre - LINE_GAP), gate_y, "Metal1", row))
        taps.append(Tap(nets["DA"], kit.snap(centre + LINE_GAP), drain_y, "Metal2", row))
        taps.append(Tap(nets["DB"], centre, kit.snap(middle.drain.center[1]), "Metal2", row))
        if nets["S"] == block.bulk:
            for device in (left, middle, right):
                tie(script, block, device.source)
        else:
            taps.append(Tap(nets["S"], kit.snap(left.columns[-1]), kit.snap(left.source.center[1]), "Metal1", row))
        return taps

    # centroid: each of the five vertical lines between the columns ends where the row next to the channel is
    bottom_a, top_a = pair.devices["A"]
    bottom_b, top_b = pair.devices["B"]
    if row != "upper":
        raise ValueError(f"{block.name}: a centroid pair is tapped from below, so it belongs in the upper row")
    gate_low = kit.snap(bottom_a.gate.center[1] + matchedpair.RISE)
    centre_low = kit.snap(bottom_a.drain.center[1])
    ends = {"GA": ("Metal2", gate_low), "DA": ("Metal2", centre_low), "S": ("Metal1", kit.snap(bottom_a.source.center[1])),
            "DB": ("Metal3", centre_low), "GB": ("Metal3", gate_low)}
    edge = pair_channel_edge(params, pair)
    for index, name in enumerate(matchedpair.CHANNEL_LINES, start=1):
        x = kit.snap(edge + matchedpair.CHANNEL * index)
        net = nets[name]
        if name == "S" and net == block.bulk:
            raise ValueError(f"{block.name}: the source of a centroid pair is tapped, not tied to its ring")
        layer, y = ends[name]
        taps.append(Tap(net, x, y, layer, row))
    return taps


def pair_channel_edge(params, pair):
    bottom_a = pair.devices["A"][0]
    count = params["fingers"] // 2
    left = bottom_a.columns[0] - switcharray.span(params, 0)
    return kit.snap(left + 2 * switcharray.span(params, count))


def row_blocks(rows, ring_width, plain=()):
    """Blocks of rows of (name, device, finger width, fingers, length, terminals): a dict of DA, DB, GA, GB and S
    makes a matched pair (abba with one gate net, centroid with two), a list of (drain, gate, source) a switch
    array, with a dummy at each end unless its name is in plain. NMOS sit on VSS, PMOS on VDD."""
    made = []
    for name, device, width, fingers, length, terminals in rows:
        bulk = "VSS" if device == "sg13_lv_nmos" else "VDD"
        if isinstance(terminals, dict):
            pattern = "abba" if terminals["GA"] == terminals["GB"] else "centroid"
            params = {"device": device, "width": width, "length": length, "fingers": fingers, "pattern": pattern,
                      "dummies": 1, "ring_width": ring_width, "bulk": bulk}
            made.append(Block(name, matchedpair, params, dict(terminals)))
        else:
            params = {"device": device, "width": width, "length": length, "fingers": fingers,
                      "switches": len(terminals), "dummies": 0 if name in plain else 1, "ring_width": ring_width,
                      "bulk": bulk}
            nets = {}
            for (drain, gate, source), names in zip(terminals, switcharray.names(params)):
                nets.update(dict(zip(names, (drain, gate, source))))
            made.append(Block(name, switcharray, params, nets))
    return made


def place(blocks, start, base):
    """Place blocks left to right from start, their rings' lower edges at base; returns the right edge."""
    cursor = start
    for block in blocks:
        width, _, dx, dy = block.size()
        block.x = kit.snap(cursor + dx)
        block.y = kit.snap(base + dy)
        cursor += width + GAP
    return kit.snap(cursor - GAP)


def draw_row(script, blocks, row):
    taps = []
    for block in blocks:
        script.add(f"# {block.name}")
        block.drawn = block.module.draw(script, block.params, block.x, block.y)
        if block.module is matchedpair:
            taps += pair_taps(script, block, row)
        else:
            taps += switch_taps(script, block, row)
    return taps


def conflicts(taps, slots, track_y):
    """Pairs of Metal4 lines of two nets that come within LINE_GAP in x and overlap in y."""
    found = []
    lines = []
    for tap in taps:
        y = track_y(slots[tap.net])
        lines.append((tap, min(tap.y, y), max(tap.y, y)))
    for index, (one, low, high) in enumerate(lines):
        for other, low2, high2 in lines[index + 1:]:
            apart = abs(one.x - other.x)
            if one.net != other.net:
                if apart < LINE_GAP - 1e-9 and low <= high2 + PAD and low2 <= high + PAD:
                    found.append((one, other))
            # two lines of one net land on its track in one place or with Metal4 pads that keep Mn.b, which keeps
            # their Via3 cuts apart too
            elif 1e-9 < apart < LANDING + kit.rule("Mn.b") - 1e-9:
                found.append((one, other))
    return found


def track_place(channel_low, index):
    return kit.snap(channel_low + PITCH / 2 + index * PITCH)


def slot_map(nets):
    """One track a net, in the order given."""
    return {net: index for index, net in enumerate(nets)}


def shift_upper(lower_taps, upper, slots, channel_low, channel_high, start=0.0, reach=8.0, step=0.1):
    """Place the upper row at the first offset from start to start + reach at which no Metal4 line crosses
    another; the lower row's taps are already known. Returns the offset."""
    for count in range(int(round(reach / step)) + 1):
        offset = kit.snap(start + count * step)
        place(upper, offset, channel_high)
        taps = draw_row(Script("scratch"), upper, "upper")
        if not conflicts(list(lower_taps) + taps, slots, lambda index: track_place(channel_low, index)):
            return offset
    raise ValueError(f"no offset of the upper row up to {reach:g} um keeps its Metal4 lines clear of the lower row's")


def route(script, taps, slots, channel_low, reach=None):
    """A Metal3 track a net at its slot from channel_low up, and a Metal4 line from each tap to it; reach gives a
    net's track an x that it must span as well (to join a track of a cell below). Returns the tracks' rects."""
    missing = sorted({tap.net for tap in taps} - set(slots))
    if missing:
        raise ValueError(f"no track for net {missing[0]}")
    reach = reach or {}

    def track_y(index):
        return track_place(channel_low, index)

    clashes = conflicts(taps, slots, track_y)
    if clashes:
        one, other = clashes[0]
        raise ValueError(f"Metal4 lines of {one.net} at x {one.x:g} and {other.net} at x {other.x:g} cross")
    rects = {}
    for net in sorted(slots, key=slots.get):
        xs = [tap.x for tap in taps if tap.net == net] + ([reach[net]] if net in reach else [])
        if not xs:
            continue
        y = track_y(slots[net])
        low, high = kit.snap(min(xs) - PAD / 2), kit.snap(max(xs) + PAD / 2)
        if high - low < 1.0:
            high = kit.snap(low + 1.0)
        rects[net] = Rect("Metal3", low, y - TRACK / 2, high, y + TRACK / 2)
        script.rect(rects[net])
    for tap in taps:
        stack(script, tap.layer, tap.x, tap.y)
        y = track_y(slots[tap.net])
        script.paint("Metal4", tap.x - 0.1, min(tap.y, y) - 0.145, tap.x + 0.1, max(tap.y, y) + 0.145)
        via(script, "Via3", tap.x, y)
        via(script, "Metal4", tap.x, y, LANDING)
    return rects


def gaps(blocks):
    """x of the middle of each gap between neighbouring rings of a row, left to right."""
    outers = sorted(block.drawn.outer for block in blocks)
    return [kit.snap((one[2] + two[0]) / 2) for one, two in zip(outers, outers[1:])]


def link_bus(script, net, bus, x, row="cap"):
    """Carry a capacitor array's bus (Metal3 or TopMetal1) sideways to x and down to Metal4 there; returns the
    tap."""
    y = kit.snap(bus.center[1])
    right = x > bus.center[0]
    if bus.layer == "Metal3":
        low, high = (bus.x1 - 0.5, x + 0.3) if right else (x - 0.3, bus.x0 + 0.5)
        script.paint("Metal3", low, bus.y0, high, bus.y1)
        return Tap(net, x, y, "Metal3", row)
    if bus.layer != "TopMetal1":
        raise ValueError(f"a bus on {bus.layer} cannot be linked")
    low, high = (bus.x1 - 1.0, x + 0.9) if right else (x - 0.9, bus.x0 + 1.0)
    script.paint("TopMetal1", low, bus.y0, high, bus.y1)
    script.paint("TopVia1", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    script.paint("Metal5", x - 0.7, y - 0.7, x + 0.7, y + 0.7)
    via(script, "Via4", x, y)
    via(script, "Metal4", x, y, 0.4)
    return Tap(net, x, y, "Metal4", row)


def rail_tap(net, rail, x):
    """A tap on a row's Metal1 rail at x, to bring the rail's net to its track."""
    return Tap(net, x, kit.snap(rail.center[1]), "Metal1", "rail")


def rail(script, blocks):
    """Metal1 joining the rings of a row along their bottom edges, which place() lines up."""
    rings = [block.drawn.outer for block in blocks]
    width = blocks[0].params["ring_width"]
    y0 = min(outer[1] for outer in rings)
    if any(abs(outer[1] - y0) > 1e-6 for outer in rings):
        raise ValueError("the rings of a row must share their bottom edge")
    shape = Rect("Metal1", rings[0][0], y0, rings[-1][2], kit.snap(y0 + width))
    script.rect(shape)
    return shape


def well(script, blocks):
    """One NWell over a row of ntap rings, so that no gap between their wells is narrower than the kit allows
    (NBL.b: the nBuLay that the wells make keeps 1.5 um, notches too)."""
    margin = kit.rule("NW.e")
    x0 = min(block.drawn.outer[0] for block in blocks) - margin
    y0 = min(block.drawn.outer[1] for block in blocks) - margin
    x1 = max(block.drawn.outer[2] for block in blocks) + margin
    y1 = max(block.drawn.outer[3] for block in blocks) + margin
    shape = Rect("NWell", kit.snap(x0), kit.snap(y0), kit.snap(x1), kit.snap(y1))
    script.rect(shape)
    return shape
