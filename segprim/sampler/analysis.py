import argparse
import math
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from segprim import kit, sim
from segprim.primitives import minimum_finger
from segprim.sampler import bench, measure, netlist

BOLTZMANN = 1.380649e-23
LIMITS = Path("signoff/segprim.limits.toml")
CONFIGURATION = Path("signoff/segprim.toml")
LENGTH = 0.13

PARAMETERS = ("gds", "ids", "vth", "cgg", "cgb", "cgd", "cgsol", "cgdol", "cjd", "cjs")


class AnalysisError(ValueError):
    pass


# design inputs: value and reason
INPUTS = {
    "vdd": (1.08, "the lowest supply, where every binding row is judged"),
    "vdd_high": (1.32, "the highest supply, for the drain-source voltage of the discharge path"),
    "input_low": (0.2, "bottom of the input range"),
    "input_high": (1.0, "top of the input range"),
    "amplitude": (0.4, "0.8 Vpp at 0.6 V"),
    "rate": (10e6, "sampling rate"),
    "input_frequency": (5e6, "fin near fs/2; the short bench uses 15/32 fs, just below it"),
    "noise_margin_db": (6.0, "sampled kT/C noise in the Nyquist band 6 dB below the spur that the sfdr row allows"),
    "noise_temperature": (125.0, "the hottest corner"),
    "hd2_target_uv": (50.0, "a third of the residual row, because the charge of the off bottom switch over the "
                            "float takes up to 80 uV at ff and 125 C (leakage study) and mismatch needs the rest"),
    "vgs_target": (0.91, "0.06 VDD above the vgs row: 0.03 for what the analysis leaves out (wiring, MIM "
                         "plates), which took 0.02 to 0.03 VDD in the extracted first cut, and 0.03 for mismatch "
                         "and margin"),
    "track_time": (46e-9, "half a period less t_early, the 1 ns CLK edge and 2 ns for the gate to rise"),
    "edge": (1e-9, "rise and fall time of CLK and CLKP"),
    "excursion_bound": (0.05, "largest BOT excursion while BOT floats before the main switch opens "
                              "(design review, finding 5)"),
    "turn_off_delay": (2.01e-9, "latest opening of the main switch after CLK starts to fall, over the six "
                                "corners and seven crossings (make turnoff)"),
    "main_fingers": (10, "ten equal fingers, so that the switch_tenth fault cuts a count"),
    "cap_units": (4, "Cs and Cb in four equal units, so that the cb_quarter fault cuts a count"),
    "hold_units": (2, "Ch of half of Cs keeps the floating plates near VSS while the main gate falls "
                      "(hold_cap_removed study); the analysis reports the plate drop it leaves"),
    "cap_bcs": (0.9, "cap_bcs of cornerCAP.lib"),
    "cap_wcs": (1.1, "cap_wcs of cornerCAP.lib"),
}

# sizes that no row sets, kept from the first cut, with the reason for each
GIVEN = {
    "bottom": ({"device": "nmos", "w": 1.0, "l": LENGTH, "fingers": 2},
               "the narrowest total width of the leakage study sweep (1.5, 2, 3 and 4 um) that kept the worst "
               "corner lowest; its on-resistance is checked against the track time below"),
    "track": ({"device": "nmos", "w": 2.0, "l": LENGTH, "fingers": 2}, "connects the bottom of Cb to VIN"),
    "ground": ({"device": "nmos", "w": 2.0, "l": LENGTH, "fingers": 2}, "grounds the bottom of Cb in hold"),
    "ground_late": ({"device": "nmos", "w": 2.0, "l": LENGTH, "fingers": 2},
                    "keeps the bottom of Cb grounded until the delayed clock falls, so that it can't dip below VSS "
                    "while the pass device charges the main gate and pull the pass gate with it (device voltage "
                    "test)"),
    "precharge": ({"device": "pmos", "w": 2.0, "l": LENGTH, "fingers": 1}, "charges Cb to VDD in hold"),
    "pass": ({"device": "pmos", "w": 2.0, "l": LENGTH, "fingers": 2}, "connects the top of Cb to the main gate"),
    "pgate_clock": ({"device": "nmos", "w": 1.0, "l": LENGTH, "fingers": 1}, "pulls the pass gate down on CLK"),
    "pgate_follow": ({"device": "nmos", "w": 1.0, "l": LENGTH, "fingers": 1}, "holds the pass gate at the bottom of Cb"),
    "pgate_up": ({"device": "pmos", "w": 1.0, "l": LENGTH, "fingers": 1}, "opens the pass device in hold"),
    "cascode": ({"device": "nmos", "w": 2.0, "l": LENGTH, "fingers": 1}, "shares the gate voltage on discharge"),
    "discharge": ({"device": "nmos", "w": 2.0, "l": LENGTH, "fingers": 1}, "discharges the main gate"),
    "release": ({"device": "nmos", "w": 2.0, "l": LENGTH, "fingers": 1}, "discharges the main gate"),
    "cascode_up": ({"device": "pmos", "w": 1.0, "l": LENGTH, "fingers": 1}, "holds the cascode source at VDD"),
    "cascode_hold": ({"device": "pmos", "w": 1.0, "l": LENGTH, "fingers": 1}, "holds the cascode source at VDD"),
    "clock_n": ({"device": "nmos", "w": 1.0, "l": LENGTH, "fingers": 1}, "clock inverter"),
    "clock_p": ({"device": "pmos", "w": 2.0, "l": LENGTH, "fingers": 1}, "clock inverter"),
    "delay1_n": ({"device": "nmos", "w": 0.5, "l": 0.96, "fingers": 1},
                 "slow fall of the delayed clock; 0.96 um long rather than 1.6 um, so that the fall of clkb couples "
                 "less channel charge into the delay node and takes it less far below VSS (device voltage test)"),
    "delay1_p": ({"device": "pmos", "w": 1.0, "l": LENGTH, "fingers": 1}, "delay inverter"),
    "delay2_n": ({"device": "nmos", "w": 3.0, "l": LENGTH, "fingers": 1},
                 "loads the delay node so that CLK rising can't pull it far below VSS through delay1_n "
                 "(device voltage test)"),
    "delay2_p": ({"device": "pmos", "w": 3.0, "l": LENGTH, "fingers": 1},
                 "holds the delayed clock at VDD; a long weak pull-up let the discharge path lift it to 2.04 V "
                 "at ss, -40 C and 1.32 V (device voltage test)"),
}

# Fully Bootstrapped Sampling Switch with Reduced Charge Injection, Table 1
REFERENCE = {"cb": 700e-15, "cs": 500e-15, "ratio": 1.4, "early": 20e-9}

SIGNOFF_CORNERS = ("tt", "ss_hot", "ff_cold", "ff_hot", "fs_hot", "tt_hot")


def value(inputs, name):
    return inputs[name][0]


# specification

def read_spec(limits=LIMITS, configuration=CONFIGURATION):
    """Limits by row name and the corners of the specification and of the configuration."""
    rows, corners = {}, {}
    for path in (limits, configuration):
        path = Path(path)
        if not path.is_file():
            raise AnalysisError(f"missing {path}")
        try:
            document = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise AnalysisError(f"{path}: {error}") from None
        for row in document.get("spec", []):
            if not row.get("stretch", False):
                rows[row.get("name")] = row
        for corner in document.get("corner", []):
            corners[corner["name"]] = corner
    limits_found = {}
    for name, bound in (("sfdr", "min"), ("ron", "max"), ("vgs", "min"), ("residual", "max"), ("area", "max")):
        row = rows.get(name)
        if row is None or not isinstance(row.get(bound), (int, float)) or isinstance(row.get(bound), bool):
            raise AnalysisError(f"the specification has no numeric {bound} in a row named {name}")
        limits_found[name] = float(row[bound])
    missing = [name for name in SIGNOFF_CORNERS if name not in corners]
    if missing:
        raise AnalysisError(f"no corner named {missing[0]} in {limits} or {configuration}")
    return limits_found, {name: corners[name] for name in SIGNOFF_CORNERS}


# operating points

@dataclass
class Probe:
    name: str
    model: str
    width: float
    length: float
    fingers: int
    drain: float
    gate: float
    source: float
    bulk: float


@dataclass
class Well:
    name: str
    width: float
    length: float
    voltage: float


def probe(name, size, drain, gate, source, bulk):
    return Probe(name, netlist.MODELS[size["device"]], size["w"] * size["fingers"], size["l"], size["fingers"],
                 drain, gate, source, bulk)


def parse_points(text, probes, wells):
    """Device parameters and well capacitances echoed by the operating-point deck."""
    points = {item.name: {} for item in probes}
    capacitance = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["op"]:
            if len(words) != 4 or words[1] not in points:
                raise AnalysisError(f"unreadable operating point line {line!r}")
            points[words[1]][words[2]] = parse_number(words[3], line)
        elif words[:1] == ["well"]:
            if len(words) != 3:
                raise AnalysisError(f"unreadable well line {line!r}")
            capacitance[words[1]] = parse_number(words[2], line)
    for item in probes:
        missing = [name for name in PARAMETERS if name not in points[item.name]]
        if missing:
            raise AnalysisError(f"no {missing[0]} for {item.name} in the operating point log")
    for item in wells:
        if item.name not in capacitance:
            raise AnalysisError(f"no capacitance for well {item.name} in the log")
        if capacitance[item.name] <= 0:
            raise AnalysisError(f"well {item.name} has capacitance {capacitance[item.name]:g} F, not positive")
    return points, capacitance


def parse_number(text, line):
    try:
        return measure.number(text, repr(line))
    except measure.MeasureError as error:
        raise AnalysisError(str(error)) from None


class Simulator:
    """Runs one operating-point deck per call, each in its own folder."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.count = 0
        self.lock = threading.Lock()

    def __call__(self, corner, probes, wells=()):
        with self.lock:
            self.count += 1
            folder = self.folder / f"op{self.count:04d}"
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / "op.sp"
        deck.write_text(sim.load("analysis_op.sp.j2").render(
            process=corner["process"], temp=corner["temp"], probes=probes, wells=wells,
            parameters=PARAMETERS, frequency=1e6))
        sim.spiceinit(folder)
        sim.run(deck, folder, output=None)
        return parse_points((folder / "ngspice.log").read_text(), probes, wells)


# track phase

def tag(vin):
    return f"{round(vin * 1000):04d}"


def inputs_grid(inputs, count=9):
    low, high = value(inputs, "input_low"), value(inputs, "input_high")
    return [low + (high - low) * index / (count - 1) for index in range(count)]


def boosted_probes(sizes, vin, vgs, vdd):
    """The devices on the boosted node in the track phase, biased as they sit."""
    gate = vin + vgs
    return [
        probe(f"main_{tag(vin)}", sizes["main"], vin, gate, vin, 0.0),
        probe(f"track_{tag(vin)}", sizes["track"], vin, gate, vin, 0.0),
        probe(f"follow_{tag(vin)}", sizes["pgate_follow"], vin, gate, vin, 0.0),
        probe(f"precharge_{tag(vin)}", sizes["precharge"], vdd, gate, gate, gate),
        probe(f"pass_{tag(vin)}", sizes["pass"], gate, vin, gate, gate),
        probe(f"cascode_{tag(vin)}", sizes["cascode"], gate, vdd, vdd, 0.0),
    ]


def parasitics(points, vin, well):
    """Capacitances of the boosted node by what their far side does: follows VIN, fixed and seen from the
    gate side, or fixed and seen from the Cb top side."""
    key = tag(vin)
    channel = {}
    gate_fixed = {}
    top_fixed = {"boot_top n-well": well}
    for name in ("main", "track", "follow"):
        point = points[f"{name}_{key}"]
        channel[name] = point["cgg"] - point["cgb"] + point["cgsol"] + point["cgdol"]
        gate_fixed[name] = point["cgb"]
    point = points[f"pass_{key}"]
    channel["pass"] = point["cgg"] + point["cgsol"] + point["cgdol"]
    point = points[f"precharge_{key}"]
    gate_fixed["precharge"] = point["cgd"] + point["cgdol"]
    top_fixed["precharge"] = point["cjd"]
    point = points[f"cascode_{key}"]
    gate_fixed["cascode"] = point["cgd"] + point["cgdol"] + point["cjd"]
    for group in (channel, gate_fixed, top_fixed):
        for name, capacitance in group.items():
            if capacitance < 0:
                raise AnalysisError(f"{name} adds {capacitance:g} F to the boosted node at VIN = {vin:g} V")
    return {"channel": channel, "gate": gate_fixed, "top": top_fixed}


def total(group):
    return sum(group.values())


def gate_drive(cb, vdd, vin, caps):
    """Gate-source voltage of the main switch after Cb shares its charge, from charge conservation on the
    boosted node: caps to VIN-following nodes start uncharged, caps to fixed nodes start at 0 V (gate side)
    or at VDD (Cb top side)."""
    top, gate, channel = total(caps["top"]), total(caps["gate"]), total(caps["channel"])
    return (cb * vdd + top * (vdd - vin) - gate * vin) / (cb + top + gate + channel)


def needed_cb(vgs, vdd, vin, caps):
    """Cb that leaves exactly vgs at vin."""
    top, gate, channel = total(caps["top"]), total(caps["gate"]), total(caps["channel"])
    if vgs >= vdd:
        raise AnalysisError(f"a gate drive of {vgs:g} V cannot come from a Cb charged to {vdd:g} V")
    return (vgs * (top + gate + channel) + gate * vin - top * (vdd - vin)) / (vdd - vgs)


@dataclass
class Track:
    corner: str
    vdd: float
    cb: float
    vgs: dict
    ron: dict
    caps: dict
    points: dict
    well: float


def track(corner, sizes, design, cb_scale, vdd, simulator, inputs, rounds=12, tolerance=2e-4):
    """Gate drive and on-resistance over the input range, iterated until the parasitics and the drive agree."""
    grid = inputs_grid(inputs)
    cb = design["cb"] * cb_scale
    vgs = {vin: value(inputs, "vgs_target") * vdd for vin in grid}
    for _ in range(rounds):
        probes = [item for vin in grid for item in boosted_probes(sizes, vin, vgs[vin], vdd)]
        wells = [Well(f"w{tag(vin)}", design["well"][0], design["well"][1], vin + vgs[vin]) for vin in grid]
        points, wells_found = simulator(corner, probes, wells)
        caps = {vin: parasitics(points, vin, wells_found[f"w{tag(vin)}"]) for vin in grid}
        updated = {vin: gate_drive(cb, vdd, vin, caps[vin]) for vin in grid}
        change = max(abs(updated[vin] - vgs[vin]) for vin in grid)
        vgs = updated
        if change < tolerance:
            break
    else:
        raise AnalysisError(f"the gate drive at {corner['name']} did not settle in {rounds} rounds")
    ron = {vin: 1.0 / points[f"main_{tag(vin)}"]["gds"] for vin in grid}
    high = grid[-1]
    return Track(corner["name"], vdd, cb, vgs, ron, caps[high], points,
                 wells_found[f"w{tag(high)}"])


# sizes

def sampling_capacitance(inputs, limits):
    """Cs from kT/C at the hot corner against the noise target."""
    spur = value(inputs, "amplitude") * 10 ** (-limits["sfdr"] / 20)
    noise = spur / math.sqrt(2) * 10 ** (-value(inputs, "noise_margin_db") / 20)
    kelvin = value(inputs, "noise_temperature") + 273.15
    return BOLTZMANN * kelvin / noise ** 2, noise


def square_units(capacitance, units):
    """Side of the square cap_cmim unit that gives at least capacitance (F) in units equal units."""
    femto = capacitance * 1e15
    side = kit.mim_square_side(femto / units)
    while kit.mim_capacitance(side, side) * units < femto:
        side = round(side + 2 * kit.GRID, 6)
    return round(math.ceil(round(side / (2 * kit.GRID), 6)) * 2 * kit.GRID, 6)


def hd2(inputs, capacitance, ron):
    """Second harmonic of the tracking error, relative to the fundamental."""
    spread = max(ron.values()) - min(ron.values())
    return math.pi * value(inputs, "input_frequency") * capacitance * spread / 2


def compose(design, inputs):
    sizes = {key: dict(size) for key, (size, _) in GIVEN.items()}
    sizes["main"] = {"device": "nmos", "w": design["finger"], "l": LENGTH, "fingers": value(inputs, "main_fingers")}
    sizes["cb"] = {"w": design["cb_side"], "l": design["cb_side"], "units": value(inputs, "cap_units")}
    sizes["cs"] = {"w": design["cs_side"], "l": design["cs_side"], "units": value(inputs, "cap_units")}
    sizes["ch"] = {"w": design["cs_side"], "l": design["cs_side"], "units": value(inputs, "hold_units")}
    return sizes


cap_total = kit.mim_total


def drawn_well(sizes):
    from segprim.blocks import bootswitch
    layout = bootswitch.build(sizes)
    x0, y0, x1, y1 = layout.boot_well
    return (round(x1 - x0, 6), round(y1 - y0, 6)), layout.area


def finger_width(width, fingers):
    finger = max(width / fingers, minimum_finger())
    return round(math.ceil(round(finger / (2 * kit.GRID), 6)) * 2 * kit.GRID, 6)


def evaluate(design, inputs, corners, simulator, well, jobs):
    sizes = compose(design, inputs)
    design["well"], area = well(sizes)
    design["cb"] = cap_total(sizes["cb"])
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = {name: pool.submit(track, corner, sizes, design, value(inputs, "cap_bcs"), value(inputs, "vdd"),
                                  simulator, inputs)
                for name, corner in corners.items()}
        tracks = {name: run.result() for name, run in runs.items()}
    return sizes, area, tracks


def size(inputs=INPUTS, limits=None, corners=None, simulator=None, well=drawn_well, rounds=16, jobs=1,
         tolerance=2e-3):
    """Every size of the sampler from the rows and the inputs; returns sizes and the analysis behind them.
    The widths settle unrounded, and the drawn sizes round them up to the grid."""
    cs, noise = sampling_capacitance(inputs, limits)
    units, fingers = value(inputs, "cap_units"), value(inputs, "main_fingers")
    vdd, high = value(inputs, "vdd"), value(inputs, "input_high")
    tracking = (kit.mim_capacitance(*[square_units(cs, units)] * 2) * 1e-15 * units * (1 + value(inputs, "hold_units") / units)
                * value(inputs, "cap_wcs"))
    allowed = 2 * value(inputs, "hd2_target_uv") * 1e-6 / value(inputs, "amplitude") / (
        math.pi * value(inputs, "input_frequency") * tracking)
    width, cb = 40.0, 1.0e-12
    for _ in range(rounds):
        design = {"cs_side": square_units(cs, units), "finger": finger_width(width, fingers),
                  "cb_side": square_units(cb, units)}
        sizes, area, tracks = evaluate(design, inputs, corners, simulator, well, jobs)
        drawn = design["finger"] * fingers

        # main switch at ss_hot, from Ron and from linearity
        slow = tracks["ss_hot"]
        width_ron = drawn * max(slow.ron.values()) / limits["ron"]
        spread = max(slow.ron.values()) - min(slow.ron.values())
        width_linear = drawn * spread / allowed

        # Cb at cap_bcs for the gate drive target at the top of the input range
        cb_needed = max(needed_cb(value(inputs, "vgs_target") * vdd, vdd, high, item.caps)
                        for item in tracks.values()) / value(inputs, "cap_bcs")

        settled = (abs(max(width_ron, width_linear) - width) < tolerance * width
                   and abs(cb_needed - cb) < tolerance * cb)
        width, cb = max(width_ron, width_linear), cb_needed
        if settled or (finger_width(width, fingers), square_units(cb, units)) == (design["finger"], design["cb_side"]):
            break
    else:
        raise AnalysisError(f"the sizes did not settle in {rounds} rounds")
    design = {"cs_side": square_units(cs, units), "finger": finger_width(width, fingers),
              "cb_side": square_units(cb, units)}
    sizes, area, tracks = evaluate(design, inputs, corners, simulator, well, jobs)
    return sizes, {
        "cs": cs, "noise": noise, "tracking": tracking, "width_ron": width_ron, "width_linear": width_linear,
        "spread_allowed": allowed, "cb_needed": cb_needed, "tracks": tracks, "design": design, "area": area,
    }


# figures the rows judge, per corner at typical capacitance

def predict(sizes, design, inputs, corners, simulator, jobs, frequency=None):
    frequency = frequency or value(inputs, "input_frequency")
    tracking = cap_total(sizes["cs"]) + cap_total(sizes["ch"])
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = {name: pool.submit(track, corner, sizes, design, 1.0, value(inputs, "vdd"), simulator, inputs)
                for name, corner in corners.items()}
        tracks = {name: run.result() for name, run in runs.items()}
    rows = {}
    for name, item in tracks.items():
        spread = max(item.ron.values()) - min(item.ron.values())
        relative = math.pi * frequency * tracking * spread / 2
        rows[name] = {
            "vgs": min(item.vgs.values()) / item.vdd,
            "ron": max(item.ron.values()),
            "spread": spread,
            "hd2_uv": relative * value(inputs, "amplitude") * 1e6,
            "sfdr_db": -20 * math.log10(relative),
            "cpar": sum(total(group) for group in item.caps.values()),
        }
    return rows, tracks


# bottom switch, plates and discharge path

def on_probe(name, size, vdd):
    if size["device"] == "nmos":
        return probe(name, size, 0.0, vdd, 0.0, 0.0)
    return probe(name, size, vdd, 0.0, vdd, vdd)


def bottom_switch(sizes, inputs, corner, simulator, ron_main):
    vdd = value(inputs, "vdd")
    bottom = sizes["bottom"]
    probes = [on_probe("bottom_on", bottom, vdd),
              probe("bottom_off", bottom, -value(inputs, "excursion_bound"), 0.0, 0.0, 0.0)]
    points, _ = simulator(corner, probes)
    on = points["bottom_on"]
    ron = 1.0 / on["gds"]
    tau = (ron + ron_main) * (cap_total(sizes["cs"]) + cap_total(sizes["ch"])) * value(inputs, "cap_wcs")
    needed = math.log(2 * value(inputs, "amplitude") / (value(inputs, "hd2_target_uv") * 1e-6))
    channel = (on["cgg"] - on["cgb"]) * max(vdd - on["vth"], 0.0)
    return {"ron": ron, "tau": tau, "time_constants": value(inputs, "track_time") / tau, "needed": needed,
            "charge": channel, "off_current": abs(points["bottom_off"]["ids"])}


def plate_drop(sizes, inputs, item):
    """Charge that the main switch leaves on TOP as it opens at the top of the input range, and the drop of
    both floating plates that it causes on Ch."""
    high = value(inputs, "input_high")
    point = item.points[f"main_{tag(high)}"]
    vgs = item.vgs[high]
    channel = (point["cgg"] - point["cgb"]) * max(vgs - point["vth"], 0.0) / 2
    overlap = point["cgsol"] * (high + point["vth"])
    charge = channel + overlap
    return {"charge": charge, "channel": channel, "overlap": overlap, "drop": charge / cap_total(sizes["ch"])}


def discharge_peak(sizes, design, inputs, corner, simulator):
    """Largest drain-source voltage of the cascode on the falling edge of CLK, at the highest supply: the
    gate at VIN + Vgs over a source held at VDD, then the gate near Vgs once Cb's bottom is grounded, over
    a source pulled to VSS."""
    vdd = value(inputs, "vdd_high")
    item = track(corner, sizes, design, 1.0, vdd, simulator, inputs)
    high = value(inputs, "input_high")
    tracking = high + item.vgs[high] - vdd
    released = max(item.vgs.values())
    return {"vdd": vdd, "tracking": tracking, "released": released, "peak": max(tracking, released)}


def early_fall(inputs):
    """t_early: CLKP has fallen before CLK starts to fall, and BOT stays within its excursion bound."""
    slope = 2 * math.pi * value(inputs, "input_frequency") * value(inputs, "amplitude")
    lower = value(inputs, "edge")
    upper = value(inputs, "excursion_bound") / slope - value(inputs, "turn_off_delay")
    chosen = lower
    return {"lower": lower, "upper": upper, "chosen": chosen, "met": upper >= lower,
            "excursion": slope * (chosen + value(inputs, "turn_off_delay")),
            "reference_excursion": slope * (REFERENCE["early"] + value(inputs, "turn_off_delay"))}


# charge drawn per cycle

# pgate swings from VIN to VDD, the rest by VDD
CLOCK_NODES = {"clkb": 1.0, "clkbb": 1.0, "clkd": 1.0, "casc": 1.0, "pgate": None, "CLK": 1.0, "CLKP": 1.0}


def node_capacitance(node, points):
    parts = {}
    for name, key, drain, gate, source, bulk in netlist.BOOTSWITCH_DEVICES:
        point = points[f"on_{key}"]
        found = 0.0
        if gate == node:
            found += point["cgg"] + point["cgsol"] + point["cgdol"]
        if drain == node:
            found += point["cjd"] + point["cgdol"]
        if source == node:
            found += point["cjs"] + point["cgsol"]
        if found:
            parts[name] = found
    return sum(parts.values()), parts


def cycle_charge(sizes, inputs, corner, simulator, item):
    """Charge per cycle by node: what Cb hands to the boosted node's parasitics and the precharge device
    returns from VDD, the clock nodes inside the cell, and the two clock inputs."""
    vdd = value(inputs, "vdd")
    middle = (value(inputs, "input_low") + value(inputs, "input_high")) / 2
    probes = [on_probe(f"on_{key}", sizes[key], vdd) for _, key, *_ in netlist.BOOTSWITCH_DEVICES]
    points, _ = simulator(corner, probes)
    charges = {}

    # boosted node at the middle of the input range, where the sine spends its average
    vgs = item.vgs[min(item.vgs, key=lambda vin: abs(vin - middle))]
    caps = item.caps
    for name, capacitance in caps["top"].items():
        charges[f"boosted, {name}"] = capacitance * (middle + vgs - vdd)
    for name, capacitance in caps["gate"].items():
        charges[f"boosted, {name} (fixed)"] = capacitance * (middle + vgs)
    for name, capacitance in caps["channel"].items():
        charges[f"boosted, {name}"] = capacitance * vgs

    for node, swing in CLOCK_NODES.items():
        capacitance, _ = node_capacitance(node, points)
        charges[f"node {node}"] = capacitance * (swing * vdd if swing else vdd - middle)
    return charges


# report and generated sizes

def report(inputs, limits, sizes, found, rows, bottom, plates, discharge, early, charges, bench_frequency):
    design = found["design"]
    cs, cb = cap_total(sizes["cs"]), cap_total(sizes["cb"])
    width = sizes["main"]["w"] * sizes["main"]["fingers"]
    lines = ["hand analysis of the bootstrapped sampler", ""]
    lines.append("inputs")
    for name, (amount, reason) in inputs.items():
        lines.append(f"  {name:<18}{amount:>12g}  {reason}")
    lines += ["", f"{'quantity':<44}{'analysis':>14}{'reference':>12}  rows met by hand"]

    def row(name, amount, reference="", rows_met=""):
        lines.append(f"{name:<44}{amount:>14}{reference:>12}  {rows_met}")

    row("noise target, rms (uV)", f"{found['noise'] * 1e6:.1f}")
    row("Cs from kT/C at 125 C (fF)", f"{found['cs'] * 1e15:.1f}", f"{REFERENCE['cs'] * 1e15:.0f}")
    row("Cs drawn (fF)", f"{cs * 1e15:.1f}", "", f"{sizes['cs']['units']} x {sizes['cs']['w']:g} um")
    row("Cs largest for the track time (fF)",
        f"{value(inputs, 'track_time') / bottom['needed'] / (limits['ron'] + bottom['ron']) * 1e15:.0f}")
    row("Ch drawn (fF)", f"{cap_total(sizes['ch']) * 1e15:.1f}", "", f"{sizes['ch']['units']} units of Cs")
    row("Cb needed at cap_bcs, nominal (fF)", f"{found['cb_needed'] * 1e15:.1f}")
    row("Cb drawn (fF)", f"{cb * 1e15:.1f}", f"{REFERENCE['cb'] * 1e15:.0f}",
        f"{sizes['cb']['units']} x {sizes['cb']['w']:g} um")
    row("Cb / Cs", f"{cb / cs:.3f}", f"{REFERENCE['ratio']:g}")
    worst = min(rows, key=lambda name: rows[name]["vgs"])
    cpar = rows[worst]["cpar"]
    row(f"Cpar of the boosted node at {worst} (fF)", f"{cpar * 1e15:.1f}")
    row("boot_top n-well, drawn (um)", f"{design['well'][0]:g} x {design['well'][1]:g}")
    row(f"boot_top n-well at {worst} (fF)", f"{found['tracks'][worst].well * 1e15:.2f}")
    row("Cb / (Cb + Cpar)", f"{cb / (cb + cpar):.4f}")
    row("main switch width for Ron at ss_hot (um)", f"{found['width_ron']:.2f}", "", "ron")
    row("largest Ron spread for the HD2 target (ohm)", f"{found['spread_allowed']:.2f}")
    row("main switch width for linearity (um)", f"{found['width_linear']:.2f}", "", "sfdr, residual")
    row("main switch drawn (um)", f"{width:g}", "",
        f"{sizes['main']['fingers']} x {sizes['main']['w']:g} um")
    row("bottom switch drawn (um)", f"{sizes['bottom']['w'] * sizes['bottom']['fingers']:g}", "",
        f"{sizes['bottom']['fingers']} x {sizes['bottom']['w']:g} um")
    row("bottom switch Ron at ss_hot (ohm)", f"{bottom['ron']:.0f}")
    row("track time constants, needed", f"{bottom['time_constants']:.1f}", "", f"{bottom['needed']:.1f}")
    row("bottom switch channel charge (fC)", f"{bottom['charge'] * 1e15:.2f}", "", "signal independent")
    row(f"bottom switch current, BOT at -{value(inputs, 'excursion_bound') * 1e3:g} mV (nA)",
        f"{bottom['off_current'] * 1e9:.3f}")
    row("charge left on TOP as the main switch opens (fC)", f"{plates['charge'] * 1e15:.1f}")
    row("drop of the floating plates on Ch (mV)", f"{plates['drop'] * 1e3:.1f}")
    row(f"cascode drain-source peak at {discharge['vdd']:g} V (V)", f"{discharge['peak']:.3f}", "",
        "under 1.5 V" if discharge["peak"] < 1.5 else "over 1.5 V")
    row("t_early, lower bound (ns)", f"{early['lower'] * 1e9:.2f}")
    row("t_early, upper bound from the BOT excursion (ns)", f"{early['upper'] * 1e9:.2f}", "",
        "met" if early["met"] else "not met")
    row("t_early chosen (ns)", f"{early['chosen'] * 1e9:.2f}", f"{REFERENCE['early'] * 1e9:.0f}")
    row("BOT excursion at t_early (mV)", f"{early['excursion'] * 1e3:.1f}",
        f"{early['reference_excursion'] * 1e3:.0f}")

    lines += ["", f"per corner at typical capacitance, 1.08 V, fin = {bench_frequency / 1e6:g} MHz",
              f"{'corner':<10}{'Vgs (VDD)':>11}{'Ron (ohm)':>11}{'spread':>9}{'HD2 (uV)':>10}{'HD2 (dB)':>10}"]
    for name, item in rows.items():
        lines.append(f"{name:<10}{item['vgs']:>11.4f}{item['ron']:>11.2f}{item['spread']:>9.2f}"
                     f"{item['hd2_uv']:>10.2f}{item['sfdr_db']:>10.2f}")
    met = rows_met(rows, limits, found["area"])
    lines.append(f"rows met by hand at every corner: {', '.join(met) or 'none'}; "
                 f"bootswitch area {found['area']:.1f} um2")

    lines += ["", "charge per cycle at tt (fC)"]
    for name, charge in charges.items():
        lines.append(f"  {name:<40}{charge * 1e15:>10.2f}")
    summed = sum(charges.values())
    lines.append(f"  {'sum':<40}{summed * 1e15:>10.2f}")
    lines.append(f"  {'times the sampling rate (uA)':<40}{summed * value(inputs, 'rate') * 1e6:>10.3f}")
    return "\n".join(lines) + "\n"


def rows_met(rows, limits, area):
    """Rows that the hand figures meet at every corner: vgs and ron directly, residual and sfdr from the
    second harmonic of the tracking error alone, and area from the drawn cell."""
    checks = (
        ("vgs", all(item["vgs"] >= limits["vgs"] for item in rows.values())),
        ("ron", all(item["ron"] <= limits["ron"] for item in rows.values())),
        ("residual", all(item["hd2_uv"] <= limits["residual"] for item in rows.values())),
        ("sfdr", all(item["sfdr_db"] >= limits["sfdr"] for item in rows.values())),
        ("area", area <= limits["area"]),
    )
    return [name for name, ok in checks if ok]


def sizing_source(sizes, early):
    lines = ["# generated by segprim.sampler.analysis (make analysis, then make commit-sizes); edit the analysis, "
             "not this file", "", "SIZES = {"]
    for key, size in sizes.items():
        lines.append(f"    {key!r}: {size!r},")
    lines += ["}", "", "TIMING = {", f"    'early': {early!r},", "}", ""]
    return "\n".join(lines)


def analyse(folder, jobs=1, limits_path=LIMITS, configuration=CONFIGURATION, inputs=INPUTS, simulator=None):
    folder = Path(folder)
    limits, corners = read_spec(limits_path, configuration)
    simulator = simulator or Simulator(folder / "runs")
    sizes, found = size(inputs, limits, corners, simulator, jobs=jobs)
    bench_frequency = bench.SAMPLER["cycles"] / bench.SAMPLER["record"] * value(inputs, "rate")
    rows, tracks = predict(sizes, found["design"], inputs, corners, simulator, jobs, bench_frequency)
    bottom = bottom_switch(sizes, inputs, corners["ss_hot"], simulator, rows["ss_hot"]["ron"])
    plates = plate_drop(sizes, inputs, tracks["tt"])
    discharge = discharge_peak(sizes, found["design"], inputs, corners["tt"], simulator)
    early = early_fall(inputs)
    charges = cycle_charge(sizes, inputs, corners["tt"], simulator, tracks["tt"])
    text = report(inputs, limits, sizes, found, rows, bottom, plates, discharge, early, charges, bench_frequency)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.txt").write_text(text)
    (folder / "sizing.py").write_text(sizing_source(sizes, round(early["chosen"], 15)))
    return text, sizes, rows, tracks


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m segprim.sampler.analysis")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--jobs", type=int, default=1)
    arguments = parser.parse_args(argv)
    try:
        text, *_ = analyse(arguments.folder, arguments.jobs)
    except (AnalysisError, RuntimeError, ValueError) as error:
        print(f"analysis: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
