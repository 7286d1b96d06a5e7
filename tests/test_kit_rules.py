import pytest

from segprim import kit
from segprim.blocks import cs_array


def test_mim_rules():
    assert kit.rule("MIM.a") == 1.14
    assert kit.rule("MIM.c") == 0.6
    assert kit.rule("MIM.g") == 5625.0


def test_metal_rules():
    assert kit.rule("M1.a") == 0.16
    assert kit.rule("M1.b") == 0.18
    assert kit.rule("Mn.b") == 0.21
    assert kit.rule("TM1.a") == 1.64


def test_every_layer_has_a_magic_name():
    for layer in kit.METALS + kit.VIAS + ["MIM", "NWell"]:
        assert kit.LAYERS[layer]


def test_unknown_rule():
    with pytest.raises(KeyError):
        kit.rule("M9.z")


def test_grid():
    assert kit.on_grid(0.13)
    assert kit.on_grid(13.425)
    assert not kit.on_grid(0.132)
    assert kit.snap(0.1324) == 0.13
    assert kit.ceil_grid(0.131) == 0.135
    assert kit.ceil_grid(0.13) == 0.13


def test_mim_capacitance():
    assert kit.mim_capacitance(10.0, 10.0) == pytest.approx(150.0 + 1.6)


def test_mim_square_side():
    side = kit.mim_square_side(272.5)
    assert kit.on_grid(side)
    assert kit.mim_capacitance(side, side) == pytest.approx(272.5, rel=1e-3)


def test_cs_total_within_one_percent():
    sampling, hold = cs_array.capacitance()
    assert sampling == pytest.approx(1090.0, rel=0.01)
    assert hold == pytest.approx(545.0, rel=0.01)
    unit = {"w": 12.0, "l": 12.0}
    sizes = {"cs": {**unit, "units": 4}, "ch": {**unit, "units": 2}}
    each = 1.5 * 12.0 * 12.0 + 0.08 * 24.0
    assert cs_array.capacitance(sizes) == pytest.approx([4 * each, 2 * each])


def test_hold_unit_must_match():
    sizes = {"cs": {"w": 10.0, "l": 10.0, "units": 4}, "ch": {"w": 12.0, "l": 10.0, "units": 2}}
    with pytest.raises(ValueError, match="ch unit"):
        cs_array.array_params(sizes)
