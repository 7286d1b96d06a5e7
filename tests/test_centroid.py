import pytest

from segprim import cells
from segprim.checks import centroid
from segprim.checks.centroid import CentroidError

HEADER = "tech ihp-sg13g2\nscale 1000 1 0.5\n"


def mos(x, y, gate, w=800, l=100):
    return f'device msubckt sg13_lv_nmos {x} {y} {x + 1} {y + 1} l={l} w={w} "B" "{gate}" 200 0 "S" 800 1,1 "D{gate}" 800 1,1\n'


def cap(x, y, top, bottom):
    return f'device csubckt cap_cmim {x} {y} {x + 1} {y + 1} w=2400 l=2400 "None" "{top}" 0 0 "{bottom}" 0 1,1\n'


def test_coinciding_groups():
    text = HEADER + mos(0, 0, "GA") + mos(100, 0, "GB") + mos(200, 0, "GB") + mos(300, 0, "GA")
    found, distance, passed = centroid.judge(text)
    assert passed and distance == 0.0
    assert found[("sg13_lv_nmos", "GA")][:2] == pytest.approx((0.75, 0.0))


@pytest.mark.parametrize("shift, passed", [((1, 0), True), ((0, 1), True), ((1, 1), False), ((2, 0), False)])
def test_one_grid_step_just_inside_and_outside(shift, passed):
    # one unit of the scale line is 5 nm, the grid
    text = HEADER + mos(0, 0, "GA") + mos(shift[0], shift[1], "GB")
    _, distance, result = centroid.judge(text)
    assert result is passed
    assert distance == pytest.approx(0.005 * (shift[0] ** 2 + shift[1] ** 2) ** 0.5)


@pytest.mark.parametrize("order", [0, 1])
def test_groups_in_both_orders(order):
    lines = [cap(0, 0, "TA", "BA"), cap(2880, 0, "TB", "BB"), cap(0, 2880, "TB", "BB"), cap(2880, 2880, "TA", "BA"),
             cap(5760, 0, "VSS", "VSS")]
    text = HEADER + "".join(lines if order == 0 else lines[::-1])
    found, distance, passed = centroid.judge(text)
    assert passed and len(found) == 2
    assert found[("cap_cmim", "BA TA")][:2] == pytest.approx((7.2, 7.2))


def test_off_centre_pair_fails():
    text = HEADER + mos(0, 0, "GA") + mos(100, 0, "GA") + mos(200, 0, "GB") + mos(300, 0, "GB")
    _, distance, passed = centroid.judge(text)
    assert not passed and distance == pytest.approx(1.0)


@pytest.mark.parametrize("text, message", [
    ("tech ihp-sg13g2\n" + mos(0, 0, "GA"), "scale"),
    (HEADER, "no device"),
    (HEADER + "device msubckt sg13_lv_nmos 0 0\n", "unreadable"),
    (HEADER + "device msubckt nokit_nmos 0 0 1 1 l=100 w=800 \"B\" \"G\" 1 1 \"S\" 1 1\n", "unreadable"),
    (HEADER + mos(0, 0, "GA").replace(" w=800", ""), "w and l"),
    (HEADER + mos(0, 0, "GA").replace(" 0 0 ", " x 0 ", 1), "unreadable"),
    (HEADER + mos(0, 0, "B").replace('"S"', '"B"').replace('"DB"', '"B"'), "dummy"),
    (HEADER + mos(0, 0, "GA") + mos(100, 0, "GB", w=400), "differ in size"),
])
def test_garbled_extraction_fails(text, message):
    with pytest.raises(CentroidError, match=message):
        centroid.judge(text)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(CentroidError, match="missing"):
        centroid.extract(tmp_path / "none.mag", tmp_path / "run")


@pytest.mark.magic
def test_built_pair(tmp_path):
    assert cells.build(str(tmp_path / "cases"), str(tmp_path / "gds"), ["matched_pair_nmos_small"]) == []
    found, distance, passed = centroid.judge(centroid.extract(tmp_path / "cases" / "matched_pair_nmos_small.mag",
                                                              tmp_path / "run"))
    assert passed and len(found) == 2
