import os
import shutil

import pytest

from segprim import cells
from segprim.blocks import cs_array
from segprim.magic import Script
from segprim.primitives import caparray, minimum_finger, ring, switcharray
from segprim.sampler.sizing import SIZES


def raises(module, params, *words):
    with pytest.raises(ValueError) as error:
        module.check(params)
    for word in words:
        assert word in str(error.value)


# ring

def test_ring_limits():
    raises(ring, {"ring_width": 0.295}, "ring_width", "0.295", "Cnt.a")
    raises(ring, {"inner_width": 2.003}, "inner_width", "grid")
    raises(ring, {"inner_height": 0.205}, "inner_height", "Act.b")
    raises(ring, {"kind": "nwell"}, "kind")
    raises(ring, {"spacing": 1.0}, "spacing")


def test_ring_tcl():
    text = ring.cell("ring_test", {"kind": "ntap", "ring_width": 0.3})
    assert "paint ntapc" in text and "paint nwell" in text
    assert "label VSS c metal1" in text and "port make 1" in text


def test_ring_closed():
    script = Script("ring_test")
    drawn = ring.draw(script, {"inner_width": 3.0, "inner_height": 2.0}, 0.0, 0.0)
    assert drawn.bottom.x0 == drawn.left.x0 and drawn.top.x1 == drawn.right.x1
    assert drawn.left.y0 == drawn.bottom.y1 and drawn.left.y1 == drawn.top.y0


# switch array

def test_switch_limits():
    raises(switcharray, {"width": 0.145}, "width", "0.145")
    raises(switcharray, {"width": 0.485}, "width", "V1.c1")
    raises(switcharray, {"width": 10.005}, "width", "10.005", "model")
    raises(switcharray, {"width": 1.003}, "width", "grid")
    raises(switcharray, {"length": 0.125}, "length", "Gat.a")
    raises(switcharray, {"length": 10.005}, "length")
    raises(switcharray, {"fingers": 0}, "fingers")
    raises(switcharray, {"switches": 1.5}, "switches")
    raises(switcharray, {"dummies": -1}, "dummies")
    raises(switcharray, {"device": "sg13_hv_nmos"}, "device")
    raises(switcharray, {"ring": 0}, "ring")
    raises(switcharray, {"ring": False, "dummies": 1}, "dummies", "ring")


def test_finger_rule():
    assert minimum_finger() == 0.49
    raises(switcharray, {"width": 0.485}, "width", "0.485", "0.49", "M1.d")
    assert switcharray.check({"width": 0.49})["width"] == 0.49


def test_switch_edges_legal():
    for width in (0.49, 10.0):
        assert "sg13_lv_nmos_draw" in switcharray.cell("edge", {"width": width, "length": 0.13})


def test_switch_terminals():
    script = Script("switch_test")
    array = switcharray.draw(script, {"device": "sg13_lv_pmos", "switches": 2, "fingers": 3}, 0.0, 0.0)
    assert set(array.terminals) == {"D1", "G1", "S1", "D2", "G2", "S2", "B"}
    assert array.terminals["D1"].layer == "Metal2"
    assert array.terminals["G1"].layer == "Metal1"
    assert array.terminals["D1"].x1 < array.terminals["D2"].x0
    assert array.terminals["G1"].y0 > array.terminals["D1"].y1 > array.terminals["S1"].y1


def test_switch_without_ring():
    script = Script("block_test")
    params = {"width": 4.0, "fingers": 10, "dummies": 0, "ring": False}
    array = switcharray.draw(script, params, 2.0, 1.5)
    switch = array.switches[0]
    assert set(array.terminals) == {"D", "G", "S"} and array.bulk is None
    assert "paint ptapc" not in "\n".join(script.lines)
    checked = switcharray.check(params)
    assert switch.columns == switcharray.columns(checked, 10, 2.0)
    assert switch.columns[0] - switcharray.span(checked, 0) == pytest.approx(2.0)
    assert array.outer[0] == 2.0 and array.outer[1] < 1.5 < array.outer[3]
    assert switch.source.y1 < 1.5 < 1.5 + 4.0 < switch.gate.y0
    assert switcharray.ports(params) == ["D", "G", "S"]
    with pytest.raises(ValueError, match="ring"):
        switcharray.cell("lone", params)


def test_switch_schematic():
    text = switcharray.schematic("sw", {"width": 2.5, "fingers": 4})
    assert text.splitlines()[0] == ".subckt sw D G S B"
    assert "XM1 D G S B sg13_lv_nmos w=10u l=0.13u ng=4" in text


# cap array

def test_cap_limits():
    raises(caparray, {"unit_width": 1.135}, "unit_width", "MIM.a")
    raises(caparray, {"unit_width": 76.0, "unit_length": 75.0}, "area", "MIM.g")
    raises(caparray, {"unit_width": 29.0}, "unit_width", "Slt.c")
    raises(caparray, {"unit_length": 5.002}, "unit_length", "grid")
    # a side that is an odd number of 5 nm steps puts the unit's centre, and its 1.9 um TopVia2, off the grid,
    # which cut the via to 1.895 um and left it without a cut
    raises(caparray, {"unit_length": 8.545}, "unit_length", "10 nm grid")
    raises(caparray, {"groups": [{"units": 3, "top": "A", "bottom": "B"},
                                 {"units": 2, "top": "C", "bottom": "D"}]}, "odd")
    raises(caparray, {"groups": [{"units": 0, "top": "A", "bottom": "B"}]}, "units")
    raises(caparray, {"unit_width": 5.0, "dummy_ring": True}, "TM2")


def test_common_centroid():
    params = {**caparray.defaults(), "groups": [{"units": 4, "top": "A", "bottom": "B"},
                                                {"units": 4, "top": "C", "bottom": "D"}]}
    grid = caparray.placement(params)
    for group in (0, 1):
        places = [(r, c) for r, row in enumerate(grid) for c, value in enumerate(row) if value == group]
        assert len(places) == 4
        assert sum(r for r, _ in places) / 4 == pytest.approx((len(grid) - 1) / 2)
        assert sum(c for _, c in places) / 4 == pytest.approx((len(grid[0]) - 1) / 2)


def test_cap_sub_part():
    script = Script("bootswitch_test")
    params = {"unit_width": 12.86, "unit_length": 12.86, "groups": [{"units": 4, "top": "CBT", "bottom": "CBB"}]}
    array = caparray.draw(script, params, 20.0, 5.0)
    assert array.terminals["CBT"].layer == "TopMetal1"
    assert array.terminals["CBB"].layer == "Metal3"
    assert array.outer[0] >= 20.0
    assert sum(caparray.capacitance(params)) == pytest.approx(1000.0, rel=0.01)
    assert len(caparray.devices(params)) == 4


def test_cs_array():
    text = cs_array.schematic()
    assert ".subckt cs_array TOP BOT VSS" in text.splitlines()
    side = f"w={SIZES['cs']['w']:g}u l={SIZES['cs']['l']:g}u"
    assert text.count(f"TOP BOT cap_cmim {side}") == SIZES["cs"]["units"] == 4
    assert text.count(f"TOP VSS cap_cmim {side}") == SIZES["ch"]["units"] == 2
    assert "sg13g2::cap_cmim_draw" in cs_array.cell()


def test_cs_array_from_sizing():
    unit = {"w": 13.45, "l": 13.45}
    params = cs_array.array_params({"cs": {**unit, "units": 4}, "ch": {**unit, "units": 2}})
    assert params["unit_width"] == 13.45
    assert [group["units"] for group in params["groups"]] == [4, 2]
    assert [group["bottom"] for group in params["groups"]] == ["BOT", "VSS"]


@pytest.mark.magic
def test_build_cases(tmp_path):
    failed = cells.build(str(tmp_path / "cases"), str(tmp_path / "gds"), ["switch_nmos_small", "cap_array_small"])
    assert failed == []
    assert (tmp_path / "cases" / "switch_nmos_small.mag").exists()
    assert (tmp_path / "gds" / "cap_array_small.gds").exists()
