import argparse
import os
import sys

from segprim import kit, magic
from segprim.blocks import cs_array
from segprim.magic import Rect, Script
from segprim.primitives import caparray, matchedpair, ring, switcharray


class RingCase:
    """A ring around one cap_cmim, because signoff wants a device in every schematic."""

    @staticmethod
    def split(params):
        params = dict(params)
        unit = params.pop("unit")
        return ring.check(params), unit

    @classmethod
    def cell(cls, name, params, gds=None):
        params, (width, length) = cls.split(params)
        script = Script(name)
        drawn = ring.draw(script, params, 0.0, 0.0)
        plates = caparray.unit(script, width, length, params["inner_width"] / 2, params["inner_height"] / 2)
        bottom = plates.bottom
        edge = Rect("Metal5", bottom.x0, bottom.y0, bottom.x1, bottom.y0 + kit.rule("MIM.c") / 2)
        script.label("PLUS", plates.top, 1)
        script.label("MINUS", edge, 2)
        script.label(params["net"], drawn.bottom, 3)
        return script.finish(gds)

    @classmethod
    def schematic(cls, name, params):
        params, (width, length) = cls.split(params)
        return (f".subckt {name} PLUS MINUS {params['net']}\n"
                f"XC1 PLUS MINUS cap_cmim w={width:g}u l={length:g}u\n.ends {name}\n")


class CsCase:
    @staticmethod
    def cell(name, params, gds=None):
        return cs_array.cell(name, params, gds)

    @staticmethod
    def schematic(name, params):
        return cs_array.schematic(name, params)


CASES = {
    "ring_ptap_small": (RingCase, {"kind": "ptap", "inner_width": 6.0, "inner_height": 6.0, "ring_width": 0.3,
                                   "unit": (3.0, 3.0)}),
    "ring_ptap_large": (RingCase, {"kind": "ptap", "inner_width": 14.0, "inner_height": 10.0, "ring_width": 1.0,
                                   "unit": (7.0, 5.0)}),
    "ring_ntap_small": (RingCase, {"kind": "ntap", "inner_width": 6.0, "inner_height": 6.0, "ring_width": 0.3,
                                   "net": "VDD", "unit": (3.0, 3.0)}),
    "ring_ntap_large": (RingCase, {"kind": "ntap", "inner_width": 12.0, "inner_height": 8.0, "ring_width": 1.0,
                                   "net": "VDD", "unit": (6.0, 4.0)}),
    "switch_nmos_small": (switcharray, {"device": "sg13_lv_nmos", "width": 1.0, "length": 0.13, "fingers": 2}),
    "switch_nmos_large": (switcharray, {"device": "sg13_lv_nmos", "width": 5.0, "length": 0.5, "fingers": 6,
                                        "switches": 2, "dummies": 2}),
    "switch_pmos_small": (switcharray, {"device": "sg13_lv_pmos", "width": 1.0, "length": 0.13, "fingers": 2}),
    "switch_pmos_large": (switcharray, {"device": "sg13_lv_pmos", "width": 5.0, "length": 0.2, "fingers": 4,
                                        "switches": 2, "dummies": 2}),
    "cap_array_small": (caparray, {"unit_width": 5.0, "unit_length": 4.0,
                                   "groups": [{"units": 2, "top": "TOP", "bottom": "BOT"}]}),
    "cap_array_large": (caparray, {"unit_width": 12.0, "unit_length": 12.0, "dummy_ring": True,
                                   "groups": [{"units": 4, "top": "TA", "bottom": "BA"},
                                              {"units": 4, "top": "TB", "bottom": "BB"}]}),
    "matched_pair_nmos_small": (matchedpair, {"device": "sg13_lv_nmos", "width": 1.0, "length": 0.13, "fingers": 2,
                                              "pattern": "abba"}),
    "matched_pair_nmos_large": (matchedpair, {"device": "sg13_lv_nmos", "width": 4.0, "length": 0.5, "fingers": 4,
                                              "pattern": "centroid", "dummies": 2}),
    "matched_pair_pmos_small": (matchedpair, {"device": "sg13_lv_pmos", "width": 1.0, "length": 0.13, "fingers": 2,
                                              "pattern": "centroid"}),
    "matched_pair_pmos_large": (matchedpair, {"device": "sg13_lv_pmos", "width": 4.0, "length": 0.5, "fingers": 4,
                                              "pattern": "abba", "dummies": 2}),
    "cs_array": (CsCase, None),
}


def build(folder, gds_folder, names=None):
    os.makedirs(folder, exist_ok=True)
    os.makedirs(gds_folder, exist_ok=True)
    failed = []
    for name, (module, params) in CASES.items():
        if names and name not in names:
            continue
        gds = os.path.relpath(os.path.join(gds_folder, f"{name}.gds"), folder)
        script = os.path.join(folder, f"{name}.tcl")
        with open(script, "w") as handle:
            handle.write(module.cell(name, params, gds))
        with open(os.path.join(folder, f"{name}.spice"), "w") as handle:
            handle.write(module.schematic(name, params))
        layout = os.path.join(folder, f"{name}.mag")
        if os.path.exists(layout):
            os.remove(layout)
        result = magic.run(script, folder)
        if result.returncode != 0 or not os.path.exists(layout):
            failed.append(name)
            sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        print(f"{name}: {'failed' if name in failed else 'built'}")
    return failed


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m segprim.cells", description="build the case cells")
    parser.add_argument("folder", nargs="?", default="tests/cases")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--only", nargs="*", help="cells to build")
    args = parser.parse_args(argv)
    return 1 if build(args.folder, args.gds, args.only) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
