import argparse
import math
import os
import sys
from dataclasses import dataclass, field

from segprim import kit, magic
from segprim.magic import Rect, Script
from segprim.primitives import at_least, at_most, caparray, finger, ring, switcharray, whole
from segprim.sampler.netlist import BOOTSWITCH_DEVICES, BOOTSWITCH_PORTS, MODELS
from segprim.sampler.sizing import SIZES

CELL = "bootswitch"
BOOT_TOP = "boot_top"
BOOT_BOTTOM = "boot_bot"
GATE = "gate"
SUPPLY = "VDD"
GROUND = "VSS"

# routing sizes on top of the kit minimums (um)
PIN = 0.2
TRACK = 0.28
PITCH = 0.5
VIA = 0.2
LANDING = 0.22
REACH = 0.15
PAD = 0.4
GATE_PIN = 0.45
GAP = 0.45
TIE = 0.36
MARGIN = 0.7
CLEAR = 0.6
WELL_CLEAR = 0.5
CHANNEL_GAP = 0.41
END = 0.3
STRAP = 1.0
INSIDE = 0.45
# NW.b1, PWell between NWells on different nets (not in the kit deck)
WELL_SPACE = 1.8

# drawing grid of a centred device or capacitor: half a side must fall on the kit grid
CENTRED_GRID = 2 * kit.GRID

# preferred order in each row; devices not named here go at the row's end
ORDER = ["xbottom", "xmain", "xtrack", "xpgate_follow", "xcascode", "xpgate_clock", "xground", "xground_late",
         "xdischarge", "xrelease", "xclock_n", "xdelay1_n", "xdelay2_n",
         "xprecharge", "xpass",
         "xpgate_up", "xclock_p", "xcascode_up", "xcascode_hold", "xdelay1_p", "xdelay2_p"]

# devices drawn by the switch-array primitive, the rest by Device.draw
SWITCHES = ("xmain", "xbottom")


def centred(name, value):
    if not kit.on_grid(value) or abs(value / CENTRED_GRID - round(value / CENTRED_GRID)) > 1e-6:
        raise ValueError(f"{name} = {value} um is off the {CENTRED_GRID * 1000:g} nm grid "
                         f"(a centred drawing puts half of it on the {kit.GRID * 1000:g} nm grid)")


def check(sizes=SIZES):
    """Refuse sizes that the layout cannot draw legally; returns the sizes."""
    for name, key, *_ in BOOTSWITCH_DEVICES:
        if key not in sizes:
            raise ValueError(f"{key} has no size (needed by {name})")
        size = sizes[key]
        if size.get("device") not in MODELS:
            raise ValueError(f"{key}.device = {size.get('device')!r} must be one of {', '.join(MODELS)}")
        for part, limits, rule in (("w", kit.MOS_WIDTH, "the sg13_lv model (finger width)"),
                                   ("l", kit.MOS_LENGTH, f"the sg13_lv model and {kit.describe('Gat.a')}")):
            centred(f"{key}.{part}", size[part])
            at_least(f"{key}.{part}", size[part], limits[0], rule)
            at_most(f"{key}.{part}", size[part], limits[1], rule)
        finger(f"{key}.w", size["w"])
        whole(f"{key}.fingers", size["fingers"])

    cap = sizes["cb"]
    for part in ("w", "l"):
        centred(f"cb.{part}", cap[part])
        at_least(f"cb.{part}", cap[part], kit.rule("MIM.a"), kit.describe("MIM.a"))
        at_least(f"cb.{part}", cap[part], kit.rule("TM1.a") + 2 * kit.MIM_GENERATOR_INSET,
                 "the generator's TopMetal1 plate (TM1.a)")
    at_least("cb unit area", cap["w"] * cap["l"], kit.rule("MIM.f"), kit.describe("MIM.f"))
    at_most("cb unit area", cap["w"] * cap["l"], kit.rule("MIM.g"), kit.describe("MIM.g"))
    whole("cb.units", cap["units"])
    return sizes


@dataclass
class Device:
    name: str
    kind: str
    width: float
    length: float
    fingers: int
    nets: dict
    side: str = "right"
    left: float = 0.0
    base: float = 0.0
    switch: bool = False
    terminals: switcharray.Switch | None = None

    @property
    def pitch(self):
        return kit.snap(self.length + 2 * kit.FET_GATE_TO_DIFFUSION_CONTACT)

    @property
    def overhang(self):
        return kit.rule("Cnt.a") / 2 + kit.rule("Cnt.c")

    @property
    def pin_x(self):
        if self.side == "left":
            return kit.snap(self.left + REACH)
        return kit.snap(self.contacts[-1] + GATE_PIN)

    @property
    def first(self):
        if self.side == "left":
            return kit.snap(self.left + REACH + GATE_PIN)
        return kit.snap(self.left + self.overhang)

    @property
    def contacts(self):
        if self.switch:
            return switcharray.columns(self.switch_params, self.fingers, self.left)
        return [kit.snap(self.first + index * self.pitch) for index in range(self.fingers + 1)]

    @property
    def switch_params(self):
        return {"device": MODELS[self.kind], "width": self.width, "length": self.length, "fingers": self.fingers,
                "dummies": 0, "ring": False, "bulk": self.nets["bulk"]}

    @property
    def right(self):
        if self.side == "right":
            return kit.snap(self.pin_x + REACH)
        return kit.snap(self.contacts[-1] + self.overhang)

    @property
    def diffusion(self):
        return (kit.snap(self.contacts[0] - self.overhang), kit.snap(self.contacts[-1] + self.overhang))

    @property
    def centre(self):
        return kit.snap((self.contacts[0] + self.contacts[-1]) / 2), kit.snap(self.base + self.width / 2)

    @property
    def gate_y(self):
        reach = self.width / 2 + kit.FET_GATE_TO_POLY_CONTACT
        return kit.snap(self.centre[1] + (reach if self.kind == "nmos" else -reach))

    def terminal(self, index):
        return self.nets["drain"] if index % 2 == 0 else self.nets["source"]

    def draw(self, script):
        if self.switch:
            script.add(f"# {self.name}")
            self.terminals = switcharray.draw(script, self.switch_params, self.left, self.base).switches[0]
            return

        above = self.width / 2 + kit.FET_GATE_TO_POLY_CONTACT + kit.FET_POLY_ABOVE_CONTACT
        below = self.width / 2 + kit.rule("Gat.c")
        top = self.kind == "nmos"
        # the generator centres its bounding box, and the gate contact makes it lopsided
        shift = (above - below) / 2 if top else (below - above) / 2
        params = {"w": self.width, "l": self.length, "nf": self.fingers, "m": 1, "guard": 0, "doports": 0,
                  "topc": int(top), "botc": int(not top), "conn_gates": int(self.fingers > 1), "viagate": 0}
        # contacts tied on Metal1 to the boot_top ring need no Via1
        if self.nets["bulk"] == BOOT_TOP:
            params["viadrn"] = 0 if self.nets["drain"] == BOOT_TOP else 100
            params["viasrc"] = 0 if self.nets["source"] == BOOT_TOP else 100
        x, y = self.centre
        script.add(f"# {self.name}")
        script.generator(MODELS[self.kind], params, x, kit.snap(y + shift))


@dataclass
class Pin:
    net: str
    x: float
    way: str
    device: Device | None = None
    gate: bool = False
    source: bool = False


@dataclass
class Channel:
    pins: list = field(default_factory=list)
    links: dict = field(default_factory=dict)
    tracks: dict = field(default_factory=dict)
    spans: dict = field(default_factory=dict)
    base: float = 0.0

    def nets(self):
        return sorted({pin.net for pin in self.pins} | set(self.links))

    def assign(self):
        """Left-edge track assignment; returns the number of tracks."""
        spans = {}
        for net in self.nets():
            xs = [pin.x for pin in self.pins if pin.net == net]
            if net in self.links:
                xs.append(self.links[net])
            spans[net] = (kit.snap(min(xs) - END), kit.snap(max(xs) + END))
        ends = []
        for net in sorted(spans, key=lambda name: (spans[name][0], name)):
            low, high = spans[net]
            for index, end in enumerate(ends):
                if end + END <= low:
                    ends[index] = high
                    self.tracks[net] = index
                    break
            else:
                self.tracks[net] = len(ends)
                ends.append(high)
        self.spans = spans
        return len(ends)

    def track_y(self, net):
        return kit.snap(self.base + self.tracks[net] * PITCH)

    @property
    def count(self):
        return max(self.tracks.values(), default=-1) + 1

    @property
    def top(self):
        return kit.snap(self.base + (self.count - 1) * PITCH + TRACK / 2)

    def draw(self, script):
        for net, (low, high) in self.spans.items():
            y = self.track_y(net)
            script.paint("Metal3", low, y - TRACK / 2, high, y + TRACK / 2)

    def label_rect(self, net):
        low = self.spans[net][0]
        y = self.track_y(net)
        return Rect("Metal3", low + 0.05, y - 0.05, low + 0.15, y + 0.05)


@dataclass
class Layout:
    script: str
    outer: tuple
    boot_well: tuple
    cb_over_devices: bool
    labels: dict

    @property
    def width(self):
        return kit.snap(self.outer[2] - self.outer[0])

    @property
    def height(self):
        return kit.snap(self.outer[3] - self.outer[1])

    @property
    def area(self):
        return self.width * self.height

    @property
    def boot_well_area(self):
        x0, y0, x1, y1 = self.boot_well
        return (x1 - x0) * (y1 - y0)

    @property
    def boot_well_perimeter(self):
        x0, y0, x1, y1 = self.boot_well
        return 2 * ((x1 - x0) + (y1 - y0))


def via(script, layer, x, y, size=VIA):
    script.paint(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def column(script, layer, x, y0, y1, width=PIN):
    script.paint(layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def devices(sizes):
    rank = {name: index for index, name in enumerate(ORDER)}
    made = []
    for name, key, drain, gate, source, bulk in BOOTSWITCH_DEVICES:
        size = sizes[key]
        nets = {"drain": drain, "gate": gate, "source": source, "bulk": bulk}
        made.append(Device(name, size["device"], size["w"], size["l"], size["fingers"], nets, switch=name in SWITCHES))
    made.sort(key=lambda device: (rank.get(device.name, len(ORDER)), device.name))

    rows = {"nmos": [], "boot": [], "supply": []}
    for device in made:
        bulk = device.nets["bulk"]
        if device.kind == "nmos" and bulk == GROUND:
            rows["nmos"].append(device)
        elif device.switch:
            raise ValueError(f"{device.name} is drawn by the switch array, which only the nmos row holds")
        elif device.kind == "pmos" and bulk == BOOT_TOP:
            rows["boot"].append(device)
        elif device.kind == "pmos" and bulk == SUPPLY:
            rows["supply"].append(device)
        else:
            raise ValueError(f"{device.name} has bulk {bulk}, which no well of this layout holds")
    if not rows["boot"]:
        raise ValueError(f"no pmos has its bulk on {BOOT_TOP}, so the {BOOT_TOP} well is empty")
    rows["boot"][0].side = "left"
    return rows


def place(row, start):
    cursor = start
    for device in row:
        device.left = kit.snap(cursor)
        cursor = device.right + GAP
    return kit.snap(cursor - GAP)


def lower_nets(rows):
    """Nets that touch only nmos drains and sources, routed below the nmos row."""
    upper = {device.nets[part] for device in rows["boot"] + rows["supply"] for part in ("drain", "gate", "source")}
    upper |= {device.nets["gate"] for device in rows["nmos"]}
    lower = {device.terminal(index) for device in rows["nmos"] for index in range(device.fingers + 1)}
    return lower - upper - {GROUND, SUPPLY, BOOT_TOP}


def collect_pins(rows, lower):
    pins = []
    for device in rows["nmos"]:
        if device.nets["gate"] in (GROUND, BOOT_TOP):
            raise ValueError(f"{device.name} has its gate on {device.nets['gate']}, which no channel carries")
        for index, x in enumerate(device.contacts):
            net = device.terminal(index)
            if net == BOOT_TOP:
                raise ValueError(f"{device.name} reaches {BOOT_TOP}, which only the {BOOT_TOP} well carries")
            way = "ground" if net == GROUND else ("below" if net in lower else "above")
            source = device.switch and index % 2 == 1
            if source and way == "above":
                raise ValueError(f"{device.name} has its source on {net}, whose riser to the channel above "
                                 f"would cross the drain plate")
            pins.append(Pin(net, x, way, device, source=source))
        pins.append(Pin(device.nets["gate"], device.pin_x, "above", device, gate=True))
    for row, own in (("boot", BOOT_TOP), ("supply", SUPPLY)):
        for device in rows[row]:
            if device.nets["gate"] in (GROUND, BOOT_TOP):
                raise ValueError(f"{device.name} has its gate on {device.nets['gate']}, which no channel carries")
            for index, x in enumerate(device.contacts):
                net = device.terminal(index)
                if net == GROUND or (net == BOOT_TOP and row != "boot"):
                    raise ValueError(f"{device.name} reaches {net}, which its well cannot carry")
                way = ("tie" if row == "boot" else "supply") if net == own else "upper"
                pins.append(Pin(net, x, way, device))
            pins.append(Pin(device.nets["gate"], device.pin_x, "upper", device, gate=True))
    return pins


def choose_links(middle, upper):
    """One Metal4 link for each net in both channels, at a pin column and apart from the others."""
    taken = []
    for net in sorted(set(middle.nets()) & set(upper.nets())):
        spans = []
        for channel in (middle, upper):
            xs = [pin.x for pin in channel.pins if pin.net == net]
            spans.append((min(xs), max(xs)))
        candidates = sorted({pin.x for pin in middle.pins + upper.pins if pin.net == net})

        def cost(x):
            return sum(max(low - x, 0, x - high) for low, high in spans)

        step = TRACK + kit.rule("Mn.b") + 0.05
        for x in sorted(candidates, key=lambda x: (cost(x), x)) + [candidates[0] + k * step for k in range(1, 200)]:
            if all(abs(x - other) >= step for other in taken):
                break
        taken.append(x)
        middle.links[net] = x
        upper.links[net] = x


def cap_grid(units):
    columns = math.ceil(math.sqrt(units))
    return columns, math.ceil(units / columns)


@dataclass
class Frame:
    """Where build has put the rows and rings; the tap is the top side of the boot_top ring."""
    inner: tuple = (0.0, 0.0, 0.0, 0.0)
    boot_well: tuple = (0.0, 0.0, 0.0, 0.0)
    tap: tuple = (0.0, 0.0, 0.0, 0.0)
    supply_inner: tuple | None = None

    @property
    def island(self):
        x0, y0, x1, y1 = self.boot_well
        return kit.snap((x0 + x1) / 2), kit.snap((self.tap[1] + self.tap[3]) / 2)


def place_columns(rows):
    """Place every row left to right; the boot_top ring goes over the nmos gate columns.
    Returns the right end of the nmos row and the inner x edges of the boot_top and VDD rings."""
    nmos, boot, supply = rows["nmos"], rows["boot"], rows["supply"]
    right = place(nmos, 0.0)
    columns = [device.pin_x for device in nmos if device.nets["gate"] == GATE]
    columns += [x for device in nmos for index, x in enumerate(device.contacts) if device.terminal(index) == GATE]
    target = sum(columns) / len(columns) if columns else right / 2
    boot_right = place(boot, kit.snap(target - place(boot, 0.0) / 2))

    # the gate landings at the ends are the row's outermost Metal1; Magic grows pSD by pSD.c round the diffusions
    implant = kit.rule("pSD.c") + kit.rule("pSD.d1")
    boot_x0 = kit.snap(min(boot[0].left - kit.rule("M1.b"), min(device.diffusion[0] for device in boot) - implant))
    boot_x1 = kit.snap(max(boot_right + kit.rule("M1.b"), max(device.diffusion[1] for device in boot) + implant))
    supply_x0 = supply_x1 = None
    if supply:
        outside = TIE + kit.rule("NW.e")
        supply_x0 = kit.snap(boot_x1 + outside + WELL_SPACE + outside)
        supply_x1 = kit.snap(place(supply, supply_x0 + INSIDE) + INSIDE)
    return right, (boot_x0, boot_x1), (supply_x0, supply_x1)


def place_rows(rows, below, middle, upper):
    """Stack the channels and rows upwards from the ptap ring's inner bottom edge at y = 0.
    Returns the inner y edges of the boot_top and VDD rings."""
    nmos, boot, supply = rows["nmos"], rows["boot"], rows["supply"]
    below.base = CLEAR
    nmos_base = kit.snap((below.top if below.count else CLEAR / 2) + CLEAR)
    for device in nmos:
        device.base = nmos_base
    middle.base = kit.snap(max(device.gate_y for device in nmos) + REACH + GAP)
    upper.base = kit.snap((middle.top if middle.count else middle.base) + CHANNEL_GAP + TRACK / 2)
    supply_y0 = kit.snap((upper.top if upper.count else upper.base) + PITCH + TIE)
    pmos_base = kit.snap(supply_y0 + 0.7)
    for device in boot + supply:
        device.base = pmos_base

    # the gate wires run over 1 um along the ring's bottom side and keep the wide-line space; their short
    # landings need only M1.b. The top side keeps the pSD overhang of the gates and the pSD space to the ntap.
    wire = max(kit.rule("M1.a") / 2 + kit.rule("M1.e"), LANDING / 2 + kit.rule("M1.b"))
    boot_y0 = kit.snap(min(device.gate_y for device in boot) - wire)
    boot_y1 = kit.snap(pmos_base + max(device.width for device in boot) + kit.rule("pSD.i") + kit.rule("pSD.d1"))
    supply_y1 = kit.snap(pmos_base + max(device.width for device in supply) + INSIDE) if supply else None
    return (boot_y0, boot_y1), (supply_y0, supply_y1)


def draw_pin(script, pin, frame, channels):
    device = pin.device
    if device is None:
        start = frame.supply_inner[1] - TIE / 2
        via(script, "Via1", pin.x, start)
    elif pin.gate:
        start = device.gate_y
        low, high = start - kit.rule("M1.a") / 2, start + kit.rule("M1.a") / 2
        # a thinner wire off the end of the switch array's gate bar would leave a notch before the landing
        if device.terminals:
            low, high = device.terminals.gate.y0, device.terminals.gate.y1
        script.paint("Metal1", min(device.centre[0], pin.x), low, max(device.centre[0], pin.x), high)
        script.paint("Metal1", pin.x - REACH, start - LANDING / 2, pin.x + REACH, start + LANDING / 2)
        via(script, "Via1", pin.x, start)
    elif pin.source:
        # the switch array joins its sources on a Metal1 bar below the channel; a Via1 cut extracts at 9 ohm,
        # so the riser takes two, the lower one on a Metal1 tab under the bar
        bar = device.terminals.source
        top = bar.y1 - kit.rule("V1.c1")
        bottom = kit.snap(top - 2 * VIA - kit.rule("V1.b"))
        metal = kit.FET_CONTACT_HALF_METAL
        script.paint("Metal1", pin.x - metal, bottom - kit.rule("V1.c1"), pin.x + metal, bar.y0)
        script.paint("Via1", pin.x - VIA / 2, bottom, pin.x + VIA / 2, top)
        start = top - VIA / 2
    else:
        start = device.centre[1]
    reach = REACH if pin.gate or pin.source or device is None else 0

    if pin.way in channels:
        end = channels[pin.way].track_y(pin.net)
        sign = 1 if end > start else -1
        far = end + sign * REACH
        if pin.source:
            far = min(far, bottom - kit.rule("V1.c1"))
        # a riser from a source bar just above the tracks is short, so it is widened to the Metal2 area
        width = max(PIN, 2 * kit.ceil_grid(kit.rule("Mn.d") / abs(far - start + sign * reach) / 2))
        column(script, "Metal2", pin.x, start - sign * reach, far, width)
        via(script, "Via2", pin.x, end)
    elif pin.way == "ground":
        column(script, "Metal2", pin.x, start + reach, -TIE / 2 - REACH)
        via(script, "Via1", pin.x, -TIE / 2)
    elif pin.way == "supply":
        high = frame.supply_inner[3] + TIE / 2
        column(script, "Metal2", pin.x, start, high + REACH)
        via(script, "Via1", pin.x, high)
    elif pin.way == "tie":
        column(script, "Metal1", pin.x, start, (frame.tap[1] + frame.tap[3]) / 2, 2 * kit.FET_CONTACT_HALF_METAL)


def draw_cap(script, cap, frame):
    """Cb hangs from the boot_top landing over the ring's top side; returns the Metal5 sheet and the tab."""
    enclosure, space = kit.rule("MIM.c"), kit.rule("Mn.f")
    step_x, step_y = cap["w"] + 2 * enclosure + space, cap["l"] + 2 * enclosure + space
    columns, lines = cap_grid(cap["units"])
    island_x, island_y = frame.island
    island = (kit.rule("TV1.a") + 2 * kit.rule("TV1.c")) / 2
    tab = kit.rule("TM1.a") / 2 + 0.03
    top = kit.snap(island_y - island - space)

    # centre the array on the cell, then slide it until a top plate lies under the tab
    x0 = (frame.inner[0] + frame.inner[2]) / 2 - (columns * step_x - space) / 2
    shifts = []
    for index in range(columns):
        low = x0 + index * step_x + enclosure + kit.MIM_GENERATOR_INSET + tab
        high = x0 + index * step_x + enclosure + cap["w"] - kit.MIM_GENERATOR_INSET - tab
        shifts.append(min(max(island_x, low), high) - island_x)
    x0 = kit.snap(x0 - min(shifts, key=abs))

    grid = {}
    for index in range(cap["units"]):
        line, place_x = divmod(index, columns)
        x = kit.snap(x0 + place_x * step_x + enclosure + cap["w"] / 2)
        y = kit.snap(top - line * step_y - enclosure - cap["l"] / 2)
        grid.setdefault(line, []).append(caparray.unit(script, cap["w"], cap["l"], x, y))

    # one Metal5 sheet and TopMetal1 straps across the gaps
    sheet = []
    for line in range(lines):
        row = grid[line]
        first, last = row[0], row[-1]
        sheet.append(Rect("Metal5", first.bottom.x0, first.bottom.y0, last.bottom.x1, first.bottom.y1))
        script.rect(sheet[-1])
        centre_y = first.top.center[1]
        if len(row) > 1:
            script.paint("TopMetal1", first.top.x0, centre_y - STRAP, last.top.x1, centre_y + STRAP)
        if line:
            higher = grid[line - 1]
            sheet.append(Rect("Metal5", first.bottom.x0, first.bottom.y1, last.bottom.x1, higher[0].bottom.y0))
            script.rect(sheet[-1])
            for plates, over in zip(row, higher):
                x = plates.top.center[0]
                script.paint("TopMetal1", x - STRAP, plates.top.y1 - 0.5, x + STRAP, over.top.y0 + 0.5)

    # boot_top up from the ring's top side through a Metal5 island to the tab
    plate = next(plates.top for plates in grid[0] if plates.top.x0 + tab <= island_x + 1e-6 <= plates.top.x1 - tab + 2e-6)
    via(script, "Via1", island_x, island_y)
    for layer, cut in (("Metal2", "Via2"), ("Metal3", "Via3"), ("Metal4", "Via4")):
        via(script, layer, island_x, island_y, PAD)
        via(script, cut, island_x, island_y)
    via(script, "Metal5", island_x, island_y, 2 * island)
    via(script, "TopVia1", island_x, island_y, 2 * island)
    tab_top = kit.snap(island_y + kit.rule("TV1.a") / 2 + kit.rule("TV1.d") + 0.02)
    tab_rect = Rect("TopMetal1", island_x - tab, plate.y1 - 0.5, island_x + tab, tab_top)
    script.rect(tab_rect)
    return sheet, tab_rect


def sheet_spans(sheet, x, margin):
    """Merged y spans of the Metal5 sheet that hold a column margin either side of x."""
    spans = []
    for rect in sorted(sheet, key=lambda rect: rect.y0):
        if rect.x0 + margin > x + 1e-6 or rect.x1 - margin < x - 1e-6:
            continue
        if spans and rect.y0 <= spans[-1][1] + 1e-6:
            spans[-1][1] = max(spans[-1][1], rect.y1)
        else:
            spans.append([rect.y0, rect.y1])
    return [(low + margin, high - margin) for low, high in spans if high - low >= 2 * margin]


def clear_of(x, low, high, obstacles):
    """True if a riser at x from low to high keeps Metal4 spacing to every obstacle."""
    space = kit.rule("Mn.b")
    for rect in obstacles:
        apart_x = rect.x0 - (x + PAD / 2) >= space or (x - PAD / 2) - rect.x1 >= space
        apart_y = rect.y0 - (high + PAD / 2) >= space or (low - PAD / 2) - rect.y1 >= space
        if not (apart_x or apart_y):
            return False
    return True


def land_boot_bottom(script, below, sheet, obstacles):
    """Via3 and Via4 from the boot_bot track to the Cb sheet, rising on Metal4 where the sheet does not reach."""
    if BOOT_BOTTOM not in below.tracks:
        return
    y = below.track_y(BOOT_BOTTOM)
    low, high = below.spans[BOOT_BOTTOM]
    left, right = kit.snap(low + END), kit.snap(high - END)
    middle = kit.snap((low + high) / 2)
    steps = int(round((right - left) / kit.GRID))
    candidates = sorted((kit.snap(left + index * kit.GRID) for index in range(steps + 1)),
                        key=lambda x: (abs(x - middle), x))

    # shortest riser first, then nearest the middle of the track
    best = None
    for x in candidates:
        for span_low, span_high in sheet_spans(sheet, x, 1.0):
            landing = kit.snap(min(max(y, span_low), span_high))
            if not clear_of(x, min(y, landing), max(y, landing), obstacles):
                continue
            if best is None or abs(landing - y) < abs(best[1] - y) - 1e-6:
                best = (x, landing)
        if best and best[1] == y:
            break
    if best is None:
        raise ValueError(f"no Metal4 riser reaches the Cb plate from the {BOOT_BOTTOM} track clear of the links")
    x, landing = best
    via(script, "Via3", x, y)
    column(script, "Metal4", x, y - PAD / 2, landing + PAD / 2, PAD)
    via(script, "Via4", x, landing)


def place_labels(script, pins, channels, frame, guard):
    """Every port and every inner net with a track get a label on plain metal."""
    labels = {}
    for channel in channels:
        for net in channel.spans:
            labels.setdefault(net, channel.label_rect(net))
    ground = [pin for pin in pins if pin.way == "ground"]
    labels[GROUND] = Rect("Metal2", ground[0].x - 0.05, 0.15, ground[0].x + 0.05, 0.25) if ground else guard.bottom
    supply = [pin for pin in pins if pin.way == "supply"]
    if supply:
        y = frame.supply_inner[3] - 0.2
        labels[SUPPLY] = Rect("Metal2", supply[0].x - 0.05, y - 0.05, supply[0].x + 0.05, y + 0.05)
    x, y = frame.island
    labels[BOOT_TOP] = Rect("Metal3", x + 0.12, y + 0.12, x + 0.18, y + 0.18)
    missing = [port for port in BOOTSWITCH_PORTS if port not in labels]
    if missing:
        raise ValueError(f"port {missing[0]} has no wire to carry its label")
    for index, port in enumerate(BOOTSWITCH_PORTS, start=1):
        script.label(port, labels[port], index)
    for net in sorted(labels):
        if net not in BOOTSWITCH_PORTS:
            script.label(net, labels[net])
    return labels


def build(sizes=SIZES, gds=None):
    """Write the Magic Tcl that draws the bootswitch for the given sizes."""
    check(sizes)
    rows = devices(sizes)
    nmos, boot, supply = rows["nmos"], rows["boot"], rows["supply"]
    script = Script(CELL)

    # columns, pins and tracks
    right, (boot_x0, boot_x1), (supply_x0, supply_x1) = place_columns(rows)
    pins = collect_pins(rows, lower_nets(rows))
    below, middle, upper = Channel(), Channel(), Channel()
    channels = {"below": below, "above": middle, "upper": upper}
    for pin in pins:
        if pin.way in channels:
            channels[pin.way].pins.append(pin)
    if supply and SUPPLY in set(middle.nets()) | set(upper.nets()):
        tap = Pin(SUPPLY, kit.snap(supply_x0 - TIE / 2), "upper")
        upper.pins.append(tap)
        pins.append(tap)
    choose_links(middle, upper)
    for channel in channels.values():
        channel.assign()

    # rows, wells and rings
    (boot_y0, boot_y1), (supply_y0, supply_y1) = place_rows(rows, below, middle, upper)
    frame = Frame()
    boot_ring = ring.draw(script, {"kind": "ntap", "inner_width": kit.snap(boot_x1 - boot_x0),
                                   "inner_height": kit.snap(boot_y1 - boot_y0), "ring_width": TIE, "net": BOOT_TOP},
                          boot_x0, boot_y0)
    well, top = boot_ring.well, boot_ring.top
    frame.boot_well = tuple(kit.snap(value) for value in (well.x0, well.y0, well.x1, well.y1))
    frame.tap = tuple(kit.snap(value) for value in (top.x0, top.y0, top.x1, top.y1))
    well_x0, _, well_x1, well_y1 = frame.boot_well
    lefts = [0.0, well_x0] + [span[0] for channel in channels.values() for span in channel.spans.values()]
    rights = [right, well_x1] + [span[1] for channel in channels.values() for span in channel.spans.values()]
    tops = [well_y1]
    if supply:
        frame.supply_inner = (supply_x0, supply_y0, supply_x1, supply_y1)
        outside = TIE + kit.rule("NW.e")
        lefts.append(supply_x0 - outside)
        rights.append(supply_x1 + outside)
        tops.append(supply_y1 + outside)
    frame.inner = (kit.snap(min(lefts) - MARGIN), 0.0, kit.snap(max(rights) + MARGIN), kit.snap(max(tops) + WELL_CLEAR))
    x0, _, x1, y1 = frame.inner
    guard = ring.draw(script, {"kind": "ptap", "inner_width": kit.snap(x1 - x0), "inner_height": y1,
                               "ring_width": TIE, "net": GROUND}, x0, 0.0)
    if supply:
        ring.draw(script, {"kind": "ntap", "inner_width": kit.snap(supply_x1 - supply_x0),
                           "inner_height": kit.snap(supply_y1 - supply_y0), "ring_width": TIE, "net": SUPPLY},
                  supply_x0, supply_y0)

    # devices and wiring
    for device in nmos + boot + supply:
        device.draw(script)
    for pin in pins:
        draw_pin(script, pin, frame, channels)
    for channel in channels.values():
        channel.draw(script)
    metal4 = []
    for net, x in middle.links.items():
        low, high = middle.track_y(net), upper.track_y(net)
        metal4.append(Rect("Metal4", x - TRACK / 2, low - REACH, x + TRACK / 2, high + REACH))
        script.rect(metal4[-1])
        via(script, "Via3", x, low)
        via(script, "Via3", x, high)
    sheet, tab = draw_cap(script, sizes["cb"], frame)
    island_x, island_y = frame.island
    metal4.append(Rect("Metal4", island_x - PAD / 2, island_y - PAD / 2, island_x + PAD / 2, island_y + PAD / 2))
    land_boot_bottom(script, below, sheet, metal4)
    labels = place_labels(script, pins, channels.values(), frame, guard)

    implant = kit.rule("pSD.c1")
    shapes = [tuple(value + sign * implant for value, sign in zip(guard.outer, (-1, -1, 1, 1))),
              (tab.x0, tab.y0, tab.x1, tab.y1)]
    shapes += [(rect.x0, rect.y0, rect.x1, rect.y1) for rect in sheet]
    outer = tuple(kit.snap(pick(shape[side] for shape in shapes))
                  for side, pick in zip(range(4), (min, min, max, max)))
    over = any(rect.x0 < x1 and rect.x1 > x0 and rect.y0 < y1 and rect.y1 > 0.0 for rect in sheet)
    return Layout(script.finish(gds), outer, frame.boot_well, over, labels)


def write(folder, gds_folder="build/gds", sizes=SIZES, run=True):
    """Write bootswitch.tcl into folder and, with run, draw bootswitch.mag and its GDS."""
    os.makedirs(gds_folder, exist_ok=True)
    gds = os.path.relpath(os.path.join(gds_folder, f"{CELL}.gds"), folder)
    layout = build(sizes, gds)
    magic.draw_cell(folder, CELL, layout.script, run)
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m segprim.blocks.bootswitch", description="draw the bootswitch")
    parser.add_argument("folder", nargs="?", default="tests/cases")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--tcl-only", action="store_true", help="write the Tcl without running Magic")
    args = parser.parse_args(argv)
    layout = write(args.folder, args.gds, run=not args.tcl_only)
    x0, y0, x1, y1 = layout.boot_well
    print(f"{CELL}: {layout.width:.2f} x {layout.height:.2f} um, {layout.area:.0f} um2; "
          f"{BOOT_TOP} well {x1 - x0:.2f} x {y1 - y0:.2f} um, {layout.boot_well_area:.2f} um2, "
          f"perimeter {layout.boot_well_perimeter:.2f} um; Cb over the devices: {'yes' if layout.cb_over_devices else 'no'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
