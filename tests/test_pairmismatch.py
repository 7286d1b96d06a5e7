import pytest

from segprim.sampler.measure import MeasureError
from segprim.studies import pairmismatch

KIT = {"delvto": 0.0039, "factuo": 0.005, "dw": 4e-9, "dl": 2e-9}

EXTRACTED = """* matched_pair_nmos_small, extracted by Magic
.subckt matched_pair_nmos_small DA DB GA GB S B
X0 S__label4xt1 GB__label3xt1 DB__label1xt1 B__label5xt2 sg13_lv_nmos ad=0.19p w=1u l=0.13u pre_layout=0
X1 S__label4xt2 GA__label2xt1 DA__label0xt1 B__label5xt0 sg13_lv_nmos ad=0.34p w=1u l=0.13u pre_layout=0
X2 B B B B sg13_lv_nmos w=1u l=0.13u
X5 S__label4xt0 GA__label2xt0 DA__label0xt0 B__label5xt1 sg13_lv_nmos ad=0.34p w=1u l=0.13u pre_layout=0
.ends matched_pair_nmos_small
"""


def test_kit_parameters():
    found = pairmismatch.kit_parameters()
    assert found["sg13_lv_nmos"] == pytest.approx(KIT)
    assert found["sg13_lv_pmos"]["delvto"] == pytest.approx(0.0022)


def test_kit_parameters_missing_or_garbled(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        pairmismatch.kit_parameters(tmp_path / "none.lib")
    path = tmp_path / "mismatch.lib"
    path.write_text(".param sg13g2_lv_nmos_delvto_mm = 0.0039\n.param sg13g2_lv_pmos_delvto_mm = 0.0022\n")
    with pytest.raises(MeasureError, match="factuo"):
        pairmismatch.kit_parameters(path)


def test_hand_sigma_by_hand():
    # 0.26 um2 a device: 7.648 mV of threshold; 0.005^2/0.26 + ((0.01538)^2 + 0.004^2)/2 of current factor,
    # 14.92 mV over gm/Id 13.5 is 1.105 mV; sqrt(2 (7.648^2 + 1.105^2)) = 10.93 mV
    assert pairmismatch.hand_sigma(KIT, 1.0, 0.13, 2, 13.5) == pytest.approx(10.93e-3, rel=1e-3)


def test_hand_sigma_falls_with_area():
    small = pairmismatch.hand_sigma(KIT, 1.0, 0.13, 2, 13.5)
    large = pairmismatch.hand_sigma(KIT, 4.0, 0.5, 4, 13.5)
    assert large < small / 3


def test_fingers_of_device_a(tmp_path):
    path = tmp_path / "pair.spice"
    path.write_text(EXTRACTED)
    model, width, length, count, name, ports = pairmismatch.fingers(path)
    assert (model, width, length, count, name) == ("sg13_lv_nmos", 1.0, 0.13, 2, "x1")
    assert ports == ["DA", "DB", "GA", "GB", "S", "B"]


@pytest.mark.parametrize("old, new, message", [
    (".subckt matched_pair_nmos_small DA DB GA GB S B", "* none", "no subcircuit"),
    ("DA DB GA GB S B", "DA DB GA GB S", "ports"),
    ("X5 S__label4xt0 GA__label2xt0", "X5 S__label4xt0 GB__label2xt0", "no finger"),
    ("ad=0.34p w=1u l=0.13u pre_layout=0\nX2", "ad=0.34p w=2u l=0.13u pre_layout=0\nX2", "differ"),
])
def test_fingers_refused(tmp_path, old, new, message):
    path = tmp_path / "pair.spice"
    text = EXTRACTED.replace(old, new, 1)
    if "no finger" in message:
        text = text.replace("GA__label2xt1", "GB__label2xt1")
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        pairmismatch.fingers(path)


@pytest.mark.parametrize("text, message", [
    ("", "one pair line"),
    ("pair 0.5 0.4\npair 0.5 0.4\n", "one pair line"),
    ("pair 0.5 x\n", "cannot parse"),
])
def test_garbled_log_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        pairmismatch.parse(text)


def test_log_read():
    difference, ratio = pairmismatch.parse("pair 0.50 0.49\ndevice 1.35e-4 1e-5\n", probe=True)
    assert difference == pytest.approx(0.01)
    assert ratio == pytest.approx(13.5)
    with pytest.raises(MeasureError, match="positive"):
        pairmismatch.parse("pair 0.50 0.49\ndevice 1.35e-4 -1e-5\n", probe=True)


@pytest.mark.ngspice
def test_sigma_against_pelgrom_on_the_schematic(tmp_path):
    # the schematic of the large pair, two halves a device, each half its own draw
    result = pairmismatch.study(tmp_path, "matched_pair_nmos_large", "tests/cases/matched_pair_nmos_large.spice",
                                pairmismatch.kit_parameters(), 2)
    assert result["fingers"] == 2 and result["width"] == 8.0
    assert pairmismatch.AGREEMENT[0] <= result["sigma"] / result["hand"] <= pairmismatch.AGREEMENT[1]
