"""The modulator's amplifier: a folded-cascode first stage and a class-A second stage, from one bias current.

A PMOS pair (input common mode Vx = 0.3 V) folds into NMOS cascodes over NMOS sinks; a PMOS cascode mirror turns the
first stage single-ended at O1, which drives the gate of the PMOS output device. The compensation capacitor runs from
OUT to the low-impedance source F2 of the NMOS cascode on the output side (cascode compensation), which keeps the
right-half-plane zero of plain Miller compensation away. IBIAS flows into a diode that sets BN1 = IBIAS; two more
branches make BP1 (tail and BN2 mirror), BP2 (PMOS cascode gates) and BN2 (NMOS cascode gates).

Sizes are those of the hand analysis in the modulator document (section Amplifier), which
`python3 -m segprim.modulator.ota_analysis` checks against single-device operating points.
"""
import argparse
import os
import sys
from dataclasses import dataclass

from segprim import kit, magic
from segprim.blocks import channel
from segprim.magic import Rect, Script
from segprim.primitives import caparray, subcircuit

CELL = "ota"
PORTS = ["VDD", "VSS", "IBIAS", "INP", "INN", "OUT"]
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
RING = 0.5

# the bias current into IBIAS and the currents that the mirror ratios give
IBIAS = 5e-6

# (block, device, finger width um, fingers, length um, terminals); a pair's fingers are each device's
LOWER = [
    ("bias_n", NMOS, 8.0, 1, 4.0, [("IBIAS", "IBIAS", "VSS"), ("BP1", "IBIAS", "VSS"), ("BP2", "IBIAS", "VSS")]),
    ("bias_n2", NMOS, 0.5, 1, 2.0, [("BN2", "BN2", "VSS")]),
    ("sink", NMOS, 10.0, 4, 4.0, {"DA": "F1", "DB": "F2", "GA": "IBIAS", "GB": "IBIAS", "S": "VSS"}),
    ("cascode_n", NMOS, 4.0, 2, 0.5, [("X", "BN2", "F1"), ("O1", "BN2", "F2")]),
    ("out_n", NMOS, 9.6, 10, 4.0, [("OUT", "IBIAS", "VSS")]),
    # gate capacitance that holds the NMOS cascodes' gate still above the loop's crossover
    ("decap_n", NMOS, 10.0, 2, 4.0, [("VSS", "BN2", "VSS")]),
]
UPPER = [
    ("bias_p", PMOS, 4.0, 1, 1.0, [("BP1", "BP1", "VDD"), ("BN2", "BP1", "VDD")]),
    ("bias_p2", PMOS, 2.0, 1, 1.0, [("BP2", "BP2", "VDD")]),
    ("tail", PMOS, 4.0, 4, 1.0, [("TAIL", "BP1", "VDD")]),
    ("input", PMOS, 5.0, 12, 1.0, {"DA": "F1", "DB": "F2", "GA": "INN", "GB": "INP", "S": "TAIL"}),
    ("cascode_p", PMOS, 4.0, 6, 0.5, [("X", "BP2", "Y1"), ("O1", "BP2", "Y2")]),
    ("load", PMOS, 6.0, 2, 1.5, {"DA": "Y1", "DB": "Y2", "GA": "X", "GB": "X", "S": "VDD"}),
    ("out_p", PMOS, 8.0, 8, 0.5, [("OUT", "O1", "VDD")]),
    ("decap_p", PMOS, 8.0, 2, 4.0, [("VDD", "BP1", "VDD"), ("VDD", "BP2", "VDD")]),
]
# blocks of one device or of devices that need not match go without dummies
PLAIN = ("bias_n", "bias_n2", "out_n", "decap_n", "bias_p", "bias_p2", "tail", "out_p", "decap_p")
# compensation: cap_cmim units from OUT (Metal5 plate) to F2 (TopMetal1 plate). The cells drawn from this
# circuit, with the units of compensation of each and their side (um): integrator2's feedback factor is 0.511
# against integrator1's 0.708 and its load about a quarter, so its amplifier has 0.60 pF in place of 1.0 pF
VARIANTS = {"ota": (5, 11.5), "ota2": (3, 11.5)}
NETS = ["VSS", "IBIAS", "BN2", "BP1", "BP2", "F1", "F2", "X", "O1", "OUT", "TAIL", "Y1", "Y2", "INN", "INP", "VDD"]
# tracks in the channel: the ota's nets and room for those of an integrator that carries the channel on
SLOTS = 26


def blocks(rows):
    return channel.row_blocks(rows, RING, PLAIN)


def clear_gap(blocks, taps):
    """x of the gap between neighbouring rings of a row that lies farthest from every tap."""
    return max(channel.gaps(blocks), key=lambda x: min(abs(x - tap.x) for tap in taps))


def cc_params(variant=VARIANTS["ota"]):
    units, side = variant
    return {"unit_width": side, "unit_length": side,
            "groups": [{"units": units, "top": "F2", "bottom": "OUT"}], "dummy_ring": False}


def capacitance(name=CELL):
    """Compensation capacitance of cell name in F from the cap_cmim model."""
    return caparray.capacitance(cc_params(VARIANTS[name]))[0] * 1e-15


def devices():
    """(name, model, drain, gate, source, bulk, total width, length, fingers) of every MOS, dummies left out."""
    found = []
    for rows in (LOWER, UPPER):
        for name, device, width, fingers, length, terminals in rows:
            bulk = "VSS" if device == NMOS else "VDD"
            if isinstance(terminals, dict):
                for side in "AB":
                    found.append((f"x{name}_{side.lower()}", device, terminals[f"D{side}"], terminals[f"G{side}"],
                                  terminals["S"], bulk, kit.snap(width * fingers), length, fingers))
            else:
                for index, (drain, gate, source) in enumerate(terminals, start=1):
                    suffix = f"_{index}" if len(terminals) > 1 else ""
                    found.append((f"x{name}{suffix}", device, drain, gate, source, bulk,
                                  kit.snap(width * fingers), length, fingers))
    return found


def schematic(name=CELL):
    variant = VARIANTS[name]
    lines = [f"{device} {drain} {gate} {source} {bulk} {model} w={width:g}u l={length:g}u ng={fingers}"
             for device, model, drain, gate, source, bulk, width, length, fingers in devices()]
    lines += caparray.devices(cc_params(variant))
    return "* written by segprim.modulator.ota from its device table\n" + subcircuit(name, PORTS, lines)


@dataclass
class Drawn:
    """Where the ota's rows, channel, tracks and rails lie, for a cell that holds it."""
    outer: tuple
    channel_low: float
    channel_high: float
    tracks: dict
    rails: dict
    well: Rect


def draw(script, variant=VARIANTS["ota"]):
    """Draw the ota with its lower row's rings from y = 0 and x = 0 and the (units, side) of compensation of
    variant; returns where its parts lie."""
    lower, upper = blocks(LOWER), blocks(UPPER)
    slots = channel.slot_map(NETS)

    channel.place(lower, 0.0, 0.0)
    taps = channel.draw_row(script, lower, "lower")
    channel_low = kit.snap(max(block.drawn.outer[3] for block in lower) + channel.MARGIN)
    channel_high = kit.snap(channel_low + SLOTS * channel.PITCH + channel.MARGIN)
    offset = channel.shift_upper(taps, upper, slots, channel_low, channel_high)
    channel.place(upper, offset, channel_high)
    taps += channel.draw_row(script, upper, "upper")
    well = channel.well(script, upper)
    lower_rail = channel.rail(script, lower)
    upper_rail = channel.rail(script, upper)
    # the decoupling devices' drains reach the rails through the VSS and VDD tracks, each in the gap of its row
    # farthest from the row's other Metal4 lines
    taps += [channel.rail_tap("VSS", lower_rail, clear_gap(lower, taps)),
             channel.rail_tap("VDD", upper_rail, clear_gap(upper, taps))]

    # the compensation capacitor right of both rows, its buses brought to the tracks by Metal4 at its left; a
    # cell that holds the ota carries the channel on to the left
    right = max(block.drawn.outer[2] for block in lower + upper)
    cap_x = kit.snap(right + 4.0)
    cap = caparray.draw(script, cc_params(variant), cap_x, kit.snap(channel_low + 3.0))
    group = cap.groups[0]
    taps.append(channel.link_bus(script, "OUT", group.bottom, kit.snap(cap_x - 2.0)))
    taps.append(channel.link_bus(script, "F2", group.top, kit.snap(cap_x - 3.0)))
    tracks = channel.route(script, taps, slots, channel_low)

    x0 = min(block.drawn.outer[0] for block in lower + upper)
    x1 = max([block.drawn.outer[2] for block in lower + upper] + [cap.outer[2]])
    y1 = max(well.y1, cap.outer[3])
    return Drawn((x0, lower_rail.y0, x1, y1), channel_low, channel_high, tracks,
                 {"VSS": lower_rail, "VDD": upper_rail}, well)


def build(name=CELL, gds=None):
    script = Script(name)
    drawn = draw(script, VARIANTS[name])
    labels = {**drawn.rails, **{net: drawn.tracks[net] for net in ("IBIAS", "INP", "INN", "OUT")}}
    for index, port in enumerate(PORTS, start=1):
        script.label(port, labels[port], index)
    return script.finish(gds), drawn.outer


def write(folder, gds_folder="build/gds", run=True, name=CELL):
    os.makedirs(gds_folder, exist_ok=True)
    gds = os.path.relpath(os.path.join(gds_folder, f"{name}.gds"), folder)
    text, outer = build(name, gds)
    magic.draw_cell(folder, name, text, run)
    return outer


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m segprim.modulator.ota", description="draw the ota cells")
    parser.add_argument("folder", nargs="?", default="tests/cases")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--views", default="build/views", help="folder of the schematic netlists")
    args = parser.parse_args(argv)
    os.makedirs(args.views, exist_ok=True)
    for name in VARIANTS:
        with open(os.path.join(args.views, f"{name}.spice"), "w") as handle:
            handle.write(schematic(name))
        x0, y0, x1, y1 = write(args.folder, args.gds, name=name)
        print(f"{name}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
