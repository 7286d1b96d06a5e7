import pytest

from segprim import cells
from segprim.magic import Script
from segprim.primitives import matchedpair


def raises(params, *words):
    with pytest.raises(ValueError) as error:
        matchedpair.check(params)
    for word in words:
        assert word in str(error.value)


def centroid(row_letters, letter):
    places = [(r, c) for r, row in enumerate(row_letters) for c, value in enumerate(row) if value == letter]
    return (sum(r for r, _ in places) / len(places), sum(c for _, c in places) / len(places))


# limits

def test_width_limits():
    raises({"width": 0.485}, "width", "0.485", "0.49", "M1.d")
    raises({"width": 10.005}, "width", "10.005", "model")
    raises({"width": 1.003}, "width", "1.003", "grid")
    for width in (0.49, 10.0):
        assert matchedpair.check({"width": width})["width"] == width


def test_length_limits():
    raises({"length": 0.125}, "length", "0.125", "Gat.a")
    raises({"length": 10.005}, "length", "10.005", "model")
    raises({"length": 0.132}, "length", "grid")
    assert matchedpair.check({"length": 0.13})["length"] == 0.13


def test_other_limits():
    raises({"fingers": 3}, "fingers", "odd")
    raises({"fingers": 0}, "fingers")
    raises({"fingers": 2.0}, "fingers")
    raises({"dummies": 0}, "dummies")
    raises({"ring_width": 0.295}, "ring_width", "Cnt.a")
    raises({"ring_width": 0.502}, "ring_width", "grid")
    raises({"bulk": "S"}, "bulk")
    raises({"spacing": 1.0}, "spacing")


def test_wrong_device():
    raises({"device": "nokit_nmos"}, "device", "nokit_nmos", "sg13_lv_nmos")


def test_unknown_pattern():
    raises({"pattern": "spiral"}, "pattern", "spiral", "abba", "centroid")


# finger order

def test_abba_order():
    assert matchedpair.order({"pattern": "abba", "fingers": 2}) == ["dabbad"]
    assert matchedpair.order({"pattern": "abba", "fingers": 4, "dummies": 2}) == ["ddaabbbbaadd"]


def test_centroid_order():
    assert matchedpair.order({"pattern": "centroid", "fingers": 2}) == ["dabd", "dbad"]
    assert matchedpair.order({"pattern": "centroid", "fingers": 4}) == ["daabbd", "dbbaad"]


@pytest.mark.parametrize("pattern", matchedpair.PATTERNS)
def test_shared_centroid(pattern):
    rows = matchedpair.order({"pattern": pattern, "fingers": 6})
    assert centroid(rows, "a") == pytest.approx(centroid(rows, "b"))
    assert sum(row.count("a") for row in rows) == sum(row.count("b") for row in rows) == 6


# drawing and schematic

@pytest.mark.parametrize("pattern", matchedpair.PATTERNS)
def test_terminals(pattern):
    script = Script("pair_test")
    pair = matchedpair.draw(script, {"device": "sg13_lv_pmos", "pattern": pattern}, 0.0, 0.0)
    assert set(pair.terminals) == {"DA", "DB", "GA", "GB", "S", "B"}
    assert pair.terminals["DA"].layer == pair.terminals["DB"].layer == "Metal2"
    assert pair.terminals["GA"].layer == pair.terminals["S"].layer == "Metal1"
    assert len(pair.devices["A"]) == 2
    assert "paint ntapc" in "\n".join(script.lines)


def test_schematic():
    text = matchedpair.schematic("pair", {"width": 1.5, "fingers": 4, "pattern": "centroid"})
    lines = text.splitlines()
    assert lines[0] == ".subckt pair DA DB GA GB S B"
    assert "XA1 DA GA S B sg13_lv_nmos w=3u l=0.13u ng=2" in lines
    assert "XB2 DB GB S B sg13_lv_nmos w=3u l=0.13u ng=2" in lines
    assert len([line for line in lines if line.startswith("X")]) == 4
    text = matchedpair.schematic("pair", {"width": 1.5, "fingers": 4})
    assert "XB1 DB GB S B sg13_lv_nmos w=6u l=0.13u ng=4" in text and "XB2" not in text


def test_edges_legal():
    for width in (0.49, 10.0):
        for pattern in matchedpair.PATTERNS:
            assert "sg13_lv_nmos_draw" in matchedpair.cell("edge", {"width": width, "pattern": pattern})


@pytest.mark.magic
def test_build_pairs(tmp_path):
    names = ["matched_pair_nmos_small", "matched_pair_pmos_small"]
    assert cells.build(str(tmp_path / "cases"), str(tmp_path / "gds"), names) == []
    for name in names:
        assert (tmp_path / "cases" / f"{name}.mag").exists()
        assert (tmp_path / "gds" / f"{name}.gds").exists()
