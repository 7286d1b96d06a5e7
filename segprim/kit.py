from math import sqrt

NAME = "ihp-sg13g2"
GRID = 0.005

# magic layer names
LAYERS = {
    "NWell": "nwell",
    "Activ.ptap": "ptap",
    "Activ.ntap": "ntap",
    "Cont.ptap": "ptapc",
    "Cont.ntap": "ntapc",
    "Metal1": "metal1",
    "Metal2": "metal2",
    "Metal3": "metal3",
    "Metal4": "metal4",
    "Metal5": "metal5",
    "TopMetal1": "metal6",
    "TopMetal2": "metal7",
    "Via1": "via1",
    "Via2": "via2",
    "Via3": "via3",
    "Via4": "via4",
    "TopVia1": "via5",
    "TopVia2": "via6",
    "MIM": "mimcap",
    "Vmim": "mimcc",
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# SG13G2 Layout Rules, chapters 5 and 6.11 (um, um2)
RULES = {
    "NW.a": (0.62, "NWell width"),
    "NW.b": (0.62, "NWell space"),
    "NW.c": (0.31, "NWell enclosure of P+Activ"),
    "NW.d": (0.31, "NWell space to external N+Activ"),
    "NW.e": (0.24, "NWell enclosure of NWell tie"),
    "NW.f": (0.24, "NWell space to substrate tie"),
    "Act.a": (0.15, "Activ width"),
    "Act.b": (0.21, "Activ space"),
    "Gat.a": (0.13, "GatPoly width"),
    "Gat.b": (0.18, "GatPoly space"),
    "Gat.c": (0.18, "GatPoly extension over Activ"),
    "Gat.d": (0.07, "GatPoly space to Activ"),
    "pSD.a": (0.31, "pSD width"),
    "pSD.c": (0.18, "pSD enclosure of P+Activ in NWell"),
    "pSD.c1": (0.03, "pSD enclosure of P+Activ in PWell"),
    "pSD.d1": (0.03, "pSD space to N+Activ in NWell"),
    "pSD.i": (0.30, "pSD enclosure of PFET gate"),
    "Cnt.a": (0.16, "Cont width"),
    "Cnt.b": (0.18, "Cont space"),
    "Cnt.c": (0.07, "Activ enclosure of Cont"),
    "Cnt.d": (0.07, "GatPoly enclosure of Cont"),
    "M1.a": (0.16, "Metal1 width"),
    "M1.b": (0.18, "Metal1 space"),
    "M1.c1": (0.05, "Metal1 endcap enclosure of Cont"),
    "M1.d": (0.09, "Metal1 area"),
    "Mn.d": (0.144, "Metal2-5 area"),
    "M1.e": (0.22, "Metal1 space, one line wider than 0.3 um"),
    "M1.f": (0.60, "Metal1 space, one line wider than 10 um"),
    "Mn.a": (0.20, "Metal2-5 width"),
    "Mn.b": (0.21, "Metal2-5 space"),
    "Mn.c1": (0.05, "Metal2-5 endcap enclosure of Via"),
    "Mn.e": (0.24, "Metal2-5 space, one line wider than 0.39 um"),
    "Mn.f": (0.60, "Metal2-5 space, one line wider than 10 um"),
    "V1.a": (0.19, "Via1 width"),
    "V1.b": (0.22, "Via1 space"),
    "V1.c1": (0.05, "Metal1 endcap enclosure of Via1"),
    "Vn.a": (0.19, "Via2-4 width"),
    "Vn.b": (0.22, "Via2-4 space"),
    "Vn.c1": (0.05, "Metal endcap enclosure of Via2-4"),
    "TV1.a": (0.42, "TopVia1 width"),
    "TV1.b": (0.42, "TopVia1 space"),
    "TV1.c": (0.10, "Metal5 enclosure of TopVia1"),
    "TV1.d": (0.42, "TopMetal1 enclosure of TopVia1"),
    "TM1.a": (1.64, "TopMetal1 width"),
    "TM1.b": (1.64, "TopMetal1 space"),
    "TV2.a": (0.90, "TopVia2 width"),
    "TV2.b": (1.06, "TopVia2 space"),
    "TV2.c": (0.50, "TopMetal1 enclosure of TopVia2"),
    "TV2.d": (0.50, "TopMetal2 enclosure of TopVia2"),
    "TM2.a": (2.00, "TopMetal2 width"),
    "TM2.b": (2.00, "TopMetal2 space"),
    "MIM.a": (1.14, "MIM width"),
    "MIM.b": (0.60, "MIM space"),
    "MIM.c": (0.60, "Metal5 enclosure of MIM"),
    "MIM.d": (0.36, "MIM enclosure of TopVia1"),
    "MIM.e": (0.60, "TopMetal1 space to MIM"),
    "MIM.f": (1.30, "MIM area per device"),
    "MIM.g": (5625.0, "largest MIM area per device"),
    "Slt.c": (30.0, "largest metal width without slits"),
    "LU.b": (20.0, "N+Activ to substrate tie"),
}

# sg13_lv model header, valid per finger
MOS_WIDTH = (0.15, 10.0)
MOS_LENGTH = (0.13, 10.0)
MOS_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")

# cap_cmim in capacitors_mod.lib: CJ = cap_carea per um2, CJSW per um of perimeter
MIM_AREA_FF = 1.5
MIM_PERIMETER_FF = 0.04


def rule(name):
    return RULES[name][0]


def describe(name):
    value, text = RULES[name]
    return f"{name} ({text}, {value:g})"


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def ceil_grid(value):
    steps = value / GRID
    whole = round(steps)
    if abs(steps - whole) < 1e-6:
        return snap(value)
    return snap((int(steps) + 1) * GRID)


def mim_capacitance(width, length):
    """Capacitance in fF of one cap_cmim of the given sides in um."""
    return MIM_AREA_FF * width * length + 2 * MIM_PERIMETER_FF * (width + length)


def mim_total(size):
    """Capacitance in F of size["units"] cap_cmim of sides size["w"] and size["l"] in um."""
    return mim_capacitance(size["w"], size["l"]) * size["units"] * 1e-15


def mim_square_side(capacitance):
    """Side in um of the square cap_cmim nearest to capacitance in fF, on the grid."""
    area, perimeter = MIM_AREA_FF, 4 * MIM_PERIMETER_FF
    side = (-perimeter + sqrt(perimeter * perimeter + 4 * area * capacitance)) / (2 * area)
    return snap(side)

# spacings the sg13g2 fet generator draws with (its ruleset, ihp-sg13g2.tcl)
FET_GATE_TO_DIFFUSION_CONTACT = 0.19
FET_GATE_TO_POLY_CONTACT = 0.22
FET_POLY_ABOVE_CONTACT = 0.15
FET_CONTACT_HALF_METAL = 0.13

# the cap_cmim generator insets Vmim and its TopMetal1 plate this far inside the MIM
MIM_GENERATOR_INSET = 0.2
