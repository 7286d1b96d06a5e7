"""The modulator's two integrators, each an amplifier cell with its capacitor arrays and its transfer and DAC
switches.

integrator1 takes the sampler's plates: in the transfer BOT joins the summing node SUM (transfer_early) and TOP
joins VCM through a transmission gate (transfer). Its DAC capacitor Cdac1 has its near plate NEAR at VX in
track (CLKP) and on SUM in the transfer (transfer_early), and its far plate FAR at VMID in track (CLK) and on
VREFP or VREFN in the transfer, as the dac block's selects DPB (low for VREFP) and DN (high for VREFN) say. Cf1
lies from SUM to OUT. integrator2 samples IN (the first integrator's output) on Cs2 in track, its summing-side
plate B at VX (CLKP), and in the transfer takes A to VMID and B to SUM; its DAC is the first one's.

integrator1 holds the ``ota`` cell and integrator2 the ``ota2`` cell, the same circuit with less compensation
for its lower feedback factor. The summing-side plate of every capacitor is the TopMetal1 plate, whose parasitic to substrate is small; the
Metal5 plate lies on OUT, FAR or A. The arrays use half of the sampler's Cs unit, so that Cf1 : Cdac1 = 50 : 10
and Cf2 : Cs2 = 8 : 4 share one centroid and a ring of dummies; Cdac2 (217.8 fF, which is no whole number of
half units) is two units of its own with its own ring. Dummies sit on VDD.

Layout, left to right: the capacitor arrays stacked above the channel, their buses brought down by Metal4 to the
channel's tracks, the switch arrays in two rows (NMOS below the channel, PMOS above), and the ota cell, whose
channel the integrator carries on at the same heights.
"""
import argparse
import os
import sys
from dataclasses import dataclass

from segprim import kit, magic
from segprim.blocks import channel
from segprim.magic import Script
from segprim.modulator import ota, system
from segprim.primitives import caparray, subcircuit
from segprim.sampler.sizing import SIZES

NMOS, PMOS = ota.NMOS, ota.PMOS
RING = ota.RING


def half_unit():
    """Sides (w, l) of a cap_cmim of half the sampler's Cs unit, w wide enough for three TopMetal2 lines."""
    target = kit.mim_capacitance(SIZES["cs"]["w"], SIZES["cs"]["l"]) / 2
    return unit_for(target)


def unit_for(target, width=10.5):
    """A cap_cmim width x l um nearest to target fF, l on the grid."""
    area, edge = kit.MIM_AREA_FF, kit.MIM_PERIMETER_FF
    length = (target - 2 * edge * width) / (area * width + 2 * edge)
    # on the 10 nm grid, so that the unit's centre falls on the 5 nm grid
    return width, round(round(length / (2 * kit.GRID)) * 2 * kit.GRID, 6)


@dataclass
class Design:
    name: str
    ports: list
    lower: list
    upper: list
    arrays: list
    # the ota's pins and the integrator's nets on them
    pins: dict
    # the amplifier cell that it holds
    amplifier: str = ota.CELL


def designs():
    half_w, half_l = half_unit()
    caps = system.design()["caps"]
    dac_w, dac_l = unit_for(caps["cdac2"] / 2e-15)
    first = Design(
        "integrator1",
        ["VDD", "VSS", "IBIAS", "VX", "VMID", "VCM", "VREFP", "VREFN", "TOP", "BOT", "SUM", "OUT",
         "T", "TB", "TE", "C", "CB", "CP", "DPB", "DN"],
        [("bottom", NMOS, 2.5, 4, 0.13, [("SUM", "TE", "BOT")]),
         ("switch_n", NMOS, 1.25, 4, 0.13, [("TOP", "T", "VCM"), ("SUM", "TE", "NEAR"), ("NEAR", "CP", "VX"),
                                            ("FAR", "DN", "VREFN")]),
         ("middle_n", NMOS, 10.0, 4, 0.13, [("FAR", "C", "VMID")])],
        [("common_p", PMOS, 2.5, 4, 0.13, [("TOP", "TB", "VCM")]),
         ("switch_p", PMOS, 1.25, 4, 0.13, [("FAR", "DPB", "VREFP")]),
         ("middle_p", PMOS, 10.0, 4, 0.13, [("FAR", "CB", "VMID")])],
        [{"unit_width": half_w, "unit_length": half_l, "dummy_ring": True, "dummy_net": "VDD",
          "groups": [{"units": 50, "top": "SUM", "bottom": "OUT"}, {"units": 10, "top": "NEAR", "bottom": "FAR"}]}],
        {"INP": "VX", "INN": "SUM", "OUT": "OUT", "IBIAS": "IBIAS"},
    )
    second = Design(
        "integrator2",
        ["VDD", "VSS", "IBIAS", "VX", "VMID", "VREFP", "VREFN", "IN", "SUM", "OUT",
         "T", "TB", "TE", "C", "CB", "CP", "DPB", "DN"],
        [("switch_n", NMOS, 0.5, 4, 0.13, [("B", "CP", "VX"), ("SUM", "TE", "B"), ("SUM", "TE", "NEAR"),
                                            ("NEAR", "CP", "VX"), ("FAR", "DN", "VREFN")]),
         ("middle_n", NMOS, 5.0, 4, 0.13, [("A", "C", "IN"), ("A", "T", "VMID"), ("FAR", "C", "VMID")])],
        [("switch_p", PMOS, 1.0, 4, 0.13, [("FAR", "DPB", "VREFP")]),
         ("middle_p", PMOS, 5.0, 4, 0.13, [("A", "CB", "IN"), ("A", "TB", "VMID"), ("FAR", "CB", "VMID")])],
        [{"unit_width": half_w, "unit_length": half_l, "dummy_ring": True, "dummy_net": "VDD",
          "groups": [{"units": 8, "top": "SUM", "bottom": "OUT"}, {"units": 4, "top": "B", "bottom": "A"}]},
         {"unit_width": dac_w, "unit_length": dac_l, "dummy_ring": True, "dummy_net": "VDD",
          "groups": [{"units": 2, "top": "NEAR", "bottom": "FAR"}]}],
        {"INP": "VX", "INN": "SUM", "OUT": "OUT", "IBIAS": "IBIAS"},
        "ota2",
    )
    return {design.name: design for design in (first, second)}


def switch_blocks(rows):
    return channel.row_blocks(rows, RING)


def capacitance(design):
    """Capacitance of every group of every array in F, by its top and bottom nets."""
    found = {}
    for params in design.arrays:
        for group, value in zip(params["groups"], caparray.capacitance(params)):
            found[(group["top"], group["bottom"])] = value * 1e-15
    return found


def schematic(design):
    lines = []
    for rows in (design.lower, design.upper):
        for name, device, width, fingers, length, terminals in rows:
            bulk = "VSS" if device == NMOS else "VDD"
            for index, (drain, gate, source) in enumerate(terminals, start=1):
                lines.append(f"x{name}_{index} {drain} {gate} {source} {bulk} {device} "
                             f"w={kit.snap(width * fingers):g}u l={length:g}u ng={fingers}")
    count = 1
    for params in design.arrays:
        made = caparray.devices(params, start=count)
        lines += made
        count += len(made)
        if params["dummy_ring"]:
            grid = caparray.placement(params)
            dummies = sum(row.count(-1) for row in grid)
            net = params["dummy_net"]
            for _ in range(dummies):
                lines.append(f"XC{count} {net} {net} cap_cmim w={params['unit_width']:g}u l={params['unit_length']:g}u")
                count += 1
    pins = " ".join(design.pins.get(pin, pin) for pin in ota.PORTS)
    lines.append(f"xota {pins} {design.amplifier}")
    return "* written by segprim.modulator.integrator from its device table\n" + subcircuit(design.name, design.ports, lines)


def slots(design, below, above):
    """The ota's slots for the nets on its pins; the others take the slots of the ota's inner nets and then the
    spare ones, the nets tapped only from below the channel lowest and those only from above it highest, so that
    a Metal4 line from below and one from above at the same x end apart."""
    found = {design.pins[pin]: ota.NETS.index(pin) for pin in design.pins}
    free = sorted([index for index, net in enumerate(ota.NETS) if net not in design.pins] +
                  list(range(len(ota.NETS), ota.SLOTS)))
    nets = sorted((below | above) - set(found), key=lambda net: (net in above, net not in below, net))
    if len(nets) > len(free):
        raise ValueError(f"{design.name}: {len(nets)} nets need tracks, the ota's channel has {len(free)} free")
    # lower-only nets from the bottom up, the rest from the top down
    lower_only = [net for net in nets if net not in above]
    rest = [net for net in nets if net in above]
    for net, index in zip(lower_only, free):
        found[net] = index
    for net, index in zip(reversed(rest), reversed(free[len(lower_only):])):
        found[net] = index
    return found


def draw(design, script):
    # the ota first, in a scratch script, for where its channel and rails lie
    held = ota.draw(Script("scratch"), ota.VARIANTS[design.amplifier])
    channel_low, channel_high = held.channel_low, held.channel_high
    lower, upper = switch_blocks(design.lower), switch_blocks(design.upper)

    # one Metal4 line a capacitor bus, at the left, then the switch rows
    buses = sum(2 * len(params["groups"]) + (1 if params["dummy_ring"] else 0) for params in design.arrays)
    links = [kit.snap(2.0 + index * 1.0) for index in range(buses)]
    start = kit.snap(links[-1] + 2.0)
    channel.place(lower, start, 0.0)
    for block in lower:
        if block.size()[1] > channel_low - channel.MARGIN:
            raise ValueError(f"{block.name} is taller than the ota's lower row")
    lower_taps = channel.draw_row(script, lower, "lower")

    below = {tap.net for tap in lower_taps}
    above = ({group[key] for params in design.arrays for group in params["groups"] for key in ("top", "bottom")} |
             {net for block in upper for net in block.nets.values()} | {"VDD"})
    slot = slots(design, below, above - {"VSS"})
    offset = channel.shift_upper(lower_taps, upper, slot, channel_low, channel_high, start=start, reach=20.0,
                                 step=0.05)
    channel.place(upper, offset, channel_high)
    upper_taps = channel.draw_row(script, upper, "upper")
    well = channel.well(script, upper)
    lower_rail = channel.rail(script, lower)
    upper_rail = channel.rail(script, upper)
    between = channel.gaps(upper)
    rail_x = between[0] if between else kit.snap(upper[-1].drawn.outer[2] + channel.GAP / 2)
    taps = lower_taps + upper_taps + [channel.rail_tap("VDD", upper_rail, rail_x)]

    right = max(block.drawn.outer[2] for block in lower + upper)
    ota_x = kit.snap(right + channel.GAP - held.outer[0])
    script.box(ota_x, 0.0, ota_x, 0.0)
    script.add(f"getcell {design.amplifier} child 0 0")

    # the rails and the well carried on to the ota's
    script.paint("Metal1", lower_rail.x1 - 0.1, lower_rail.y0, ota_x + held.rails["VSS"].x0 + 0.1, lower_rail.y1)
    script.paint("Metal1", upper_rail.x1 - 0.1, upper_rail.y0, ota_x + held.rails["VDD"].x0 + 0.1, upper_rail.y1)
    script.paint("NWell", well.x0, min(well.y0, held.well.y0), ota_x + held.well.x1, max(well.y1, held.well.y1))

    # the capacitor arrays stacked above the rows and the ota, from the rows' left edge; each bus to its line
    base = kit.snap(max(well.y1, held.outer[3]) + 4.0)
    arrays = []
    for params in design.arrays:
        size = caparray.draw(Script("scratch"), params, 0.0, 0.0).outer
        x, y = kit.snap(start - size[0]), kit.snap(base - size[1])
        arrays.append((params, caparray.draw(script, params, x, y)))
        base = kit.snap(base + size[3] - size[1] + 4.0)
    cursor = iter(links)
    for params, array in arrays:
        found = []
        for group, plates in zip(params["groups"], array.groups):
            found += [(group["bottom"], plates.bottom), (group["top"], plates.top)]
        if array.dummy:
            found.append((params["dummy_net"], array.dummy.bottom))
        for net, bus in found:
            taps.append(channel.link_bus(script, net, bus, next(cursor)))

    reach = {design.pins[pin]: kit.snap(ota_x + held.tracks[pin].x0 + 0.5) for pin in design.pins}
    tracks = channel.route(script, taps, slot, channel_low, reach)

    x0 = min([links[0] - 1.0] + [array.outer[0] for _, array in arrays])
    x1 = max([ota_x + held.outer[2]] + [array.outer[2] for _, array in arrays])
    y1 = max(max(array.outer[3] for _, array in arrays), held.outer[3])
    labels = {"VSS": lower_rail, "VDD": upper_rail}
    for port in design.ports:
        if port not in labels:
            labels[port] = tracks[port]
    for index, port in enumerate(design.ports, start=1):
        script.label(port, labels[port], index)
    return (x0, lower_rail.y0, x1, y1)


def write(design, folder, gds_folder="build/gds", run=True):
    os.makedirs(gds_folder, exist_ok=True)
    gds = os.path.relpath(os.path.join(gds_folder, f"{design.name}.gds"), folder)
    script = Script(design.name)
    outer = draw(design, script)
    if run and not os.path.exists(os.path.join(folder, f"{design.amplifier}.mag")):
        raise RuntimeError(f"{design.name} holds the {design.amplifier} cell, which is not drawn in {folder}")
    magic.draw_cell(folder, design.name, script.finish(gds), run)
    return outer


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m segprim.modulator.integrator", description="draw the integrators")
    parser.add_argument("folder", nargs="?", default="tests/cases")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--views", default="build/views", help="folder of the schematic netlists")
    args = parser.parse_args(argv)
    os.makedirs(args.views, exist_ok=True)
    for design in designs().values():
        with open(os.path.join(args.views, f"{design.name}.spice"), "w") as handle:
            handle.write(schematic(design))
        x0, y0, x1, y1 = write(design, args.folder, args.gds)
        print(f"{design.name}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
