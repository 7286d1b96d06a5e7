import math

import pytest

from segprim import kit
from segprim.sampler import analysis
from segprim.sampler.analysis import AnalysisError, Probe, Well

NAMES = ("tt", "ss_hot", "ff_cold", "ff_hot", "fs_hot", "tt_hot")
CORNERS = {name: {"name": name, "process": name[:2], "temp": 27, "vdd": 1.08} for name in NAMES}
LIMITS = {"sfdr": 66.0, "ron": 500.0, "vgs": 0.85, "residual": 150.0, "area": 1500.0}


class Model:
    """Square-law devices with capacitances in proportion to width, for runs without ngspice."""

    def __init__(self, strength=None, capacitance=None, well=8e-15):
        self.strength = strength or {}
        self.capacitance = capacitance or {}
        self.well = well
        self.calls = 0

    def __call__(self, corner, probes, wells=()):
        self.calls += 1
        strength = self.strength.get(corner["name"], 1.0)
        scale = self.capacitance.get(corner["name"], 1.0)
        points = {}
        for item in probes:
            if item.model.endswith("nmos"):
                low = min(item.drain, item.source)
                drive, body = item.gate - low, low - item.bulk
            else:
                high = max(item.drain, item.source)
                drive, body = high - item.gate, item.bulk - high
            threshold = 0.45 + 0.2 * (math.sqrt(0.8 + max(body, 0.0)) - math.sqrt(0.8))
            width = item.width
            points[item.name] = {
                "gds": strength * 2e-3 * width * max(drive - threshold, 0.02),
                "ids": 1e-10 * width, "vth": threshold,
                "cgg": scale * 0.7e-15 * width, "cgb": scale * 0.01e-15 * width, "cgd": scale * 0.3e-15 * width,
                "cgsol": scale * 0.65e-15 * width, "cgdol": scale * 0.65e-15 * width,
                "cjd": scale * 0.3e-15 * width, "cjs": scale * 0.3e-15 * width,
            }
        return points, {item.name: self.well for item in wells}


def drawn(sizes):
    return (3.2, 3.31), 900.0


def design(simulator, corners=CORNERS, limits=LIMITS, inputs=analysis.INPUTS):
    return analysis.size(inputs, limits, corners, simulator, well=drawn)


# operating point log

def points_log(probes, wells, drop=None, replace=None):
    lines = []
    for item in probes:
        for name in analysis.PARAMETERS:
            if (item.name, name) != drop:
                lines.append(f"op {item.name} {name} 1.5E-15")
    lines += [f"well {item.name} 9.1E-15" for item in wells]
    text = "\n".join(lines)
    return text.replace(*replace) if replace else text


PROBES = [Probe("main_1000", "sg13_lv_nmos", 40.0, 0.13, 10, 1.0, 1.96, 1.0, 0.0)]
WELLS = [Well("w1000", 3.2, 3.31, 1.96)]


def test_points_read():
    points, wells = analysis.parse_points(points_log(PROBES, WELLS), PROBES, WELLS)
    assert points["main_1000"]["cgsol"] == 1.5e-15
    assert wells == {"w1000": 9.1e-15}


@pytest.mark.parametrize("drop, replace, message", [
    (("main_1000", "cgdol"), None, "no cgdol"),
    (None, ("op main_1000 gds 1.5E-15", "op main_1000 gds"), "unreadable"),
    (None, ("op main_1000 gds 1.5E-15", "op main_1000 gds 1.5E-15 V"), "unreadable"),
    (None, ("op main_1000 gds 1.5E-15", "op main_1000 gds nan"), "not finite"),
    (None, ("op main_1000 gds 1.5E-15", "op main_1000 gds 1,5E-15"), "cannot parse"),
    (None, ("op main_1000 gds", "op other_1000 gds"), "unreadable"),
    (None, ("well w1000 9.1E-15", ""), "no capacitance"),
    (None, ("well w1000 9.1E-15", "well w1000 -9.1E-15"), "not positive"),
])
def test_points_garbled(drop, replace, message):
    with pytest.raises(AnalysisError, match=message):
        analysis.parse_points(points_log(PROBES, WELLS, drop, replace), PROBES, WELLS)


def test_empty_log_fails():
    with pytest.raises(AnalysisError, match="no gds"):
        analysis.parse_points("", PROBES, [])


# hand formulas against numbers worked out by hand

CAPS = {"top": {"well": 10e-15}, "gate": {"cascode": 5e-15}, "channel": {"main": 85e-15}}


def test_gate_drive_by_charge():
    # Cb 1 pF at 1.08 V, VIN 1.0 V: (1080 + 10 * 0.08 - 5 * 1.0) fC over 1100 fF
    vgs = analysis.gate_drive(1e-12, 1.08, 1.0, CAPS)
    assert vgs == pytest.approx((1080e-15 + 0.8e-15 - 5e-15) / 1100e-15, rel=1e-9)
    assert vgs == pytest.approx(0.97800, abs=1e-5)
    # the charge that left Cb sits on the parasitics
    lost = 1e-12 * (1.08 - vgs)
    held = 10e-15 * (1.0 + vgs - 1.08) + 5e-15 * (1.0 + vgs) + 85e-15 * vgs
    assert lost == pytest.approx(held, rel=1e-9)


def test_gate_drive_falls_with_input():
    assert analysis.gate_drive(1e-12, 1.08, 1.0, CAPS) < analysis.gate_drive(1e-12, 1.08, 0.2, CAPS)


def test_needed_cb_inverts_gate_drive():
    cb = analysis.needed_cb(0.91 * 1.08, 1.08, 1.0, CAPS)
    assert analysis.gate_drive(cb, 1.08, 1.0, CAPS) == pytest.approx(0.91 * 1.08, rel=1e-9)
    with pytest.raises(AnalysisError):
        analysis.needed_cb(1.08, 1.08, 1.0, CAPS)


def test_sampling_capacitance_by_hand():
    # spur 0.4 V at -66 dB is 200.5 uV peak, 141.8 uV rms, 71.05 uV after 6 dB; kT/C at 398.15 K
    cs, noise = analysis.sampling_capacitance(analysis.INPUTS, LIMITS)
    assert noise == pytest.approx(71.05e-6, rel=1e-3)
    assert cs == pytest.approx(1.380649e-23 * 398.15 / 71.05e-6 ** 2, rel=2e-3)
    assert cs == pytest.approx(1.089e-12, rel=2e-3)


def test_square_units_cover_the_capacitance():
    side = analysis.square_units(1.089e-12, 4)
    assert kit.mim_capacitance(side, side) * 4 >= 1089.0
    smaller = round(side - 2 * kit.GRID, 6)
    assert kit.mim_capacitance(smaller, smaller) * 4 < 1089.0


def test_hd2_by_hand():
    # pi * 5 MHz * 1.8 pF * 8.86 ohm / 2 = 1.2525e-4
    relative = analysis.hd2(analysis.INPUTS, 1.8e-12, {0.2: 30.0, 0.6: 33.0, 1.0: 38.86})
    assert relative == pytest.approx(1.2525e-4, rel=1e-3)
    assert relative == pytest.approx(analysis.hd2(analysis.INPUTS, 1.8e-12, {1.0: 30.0, 0.2: 38.86}), rel=1e-12)


def test_early_fall_by_hand():
    # slope 2 pi 5 MHz 0.4 V = 12.57 mV/ns; 50 mV allows 3.98 ns, less 4.5 ns of turn-off delay
    inputs = {**analysis.INPUTS, "turn_off_delay": (4.5e-9, "test")}
    early = analysis.early_fall(inputs)
    assert early["upper"] == pytest.approx(3.979e-9 - 4.5e-9, abs=2e-12)
    assert early["excursion"] == pytest.approx(12.566e-3 * 5.5, rel=1e-3)
    assert not early["met"]


@pytest.mark.parametrize("delay, met", [(2.97e-9, True), (2.99e-9, False)])
def test_early_fall_bound_just_past(delay, met):
    inputs = {**analysis.INPUTS, "turn_off_delay": (delay, "test")}
    assert analysis.early_fall(inputs)["met"] is met


# rows met by hand

def corner_rows(**changes):
    rows = {name: {"vgs": 0.9, "ron": 40.0, "hd2_uv": 40.0, "sfdr_db": 80.0} for name in ("tt", "ss_hot")}
    for key, (corner, amount) in changes.items():
        rows[corner][key] = amount
    return rows


@pytest.mark.parametrize("key, inside, outside, row", [
    ("vgs", 0.85, 0.8499, "vgs"),
    ("ron", 500.0, 500.01, "ron"),
    ("hd2_uv", 150.0, 150.01, "residual"),
    ("sfdr_db", 66.0, 65.99, "sfdr"),
])
@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_rows_met_just_past_each_limit(key, inside, outside, row, corner):
    assert row in analysis.rows_met(corner_rows(**{key: (corner, inside)}), LIMITS, 900.0)
    assert row not in analysis.rows_met(corner_rows(**{key: (corner, outside)}), LIMITS, 900.0)


def test_area_just_past():
    assert "area" in analysis.rows_met(corner_rows(), LIMITS, 1500.0)
    assert "area" not in analysis.rows_met(corner_rows(), LIMITS, 1500.01)


# the sizing loop on model devices

def test_sizes_meet_the_targets():
    sizes, found = design(Model())
    assert sizes["main"]["fingers"] == 10 and sizes["cb"]["units"] == 4 and sizes["cs"]["units"] == 4
    tracks = found["tracks"]
    high = analysis.value(analysis.INPUTS, "input_high")
    least = min(item.vgs[high] for item in tracks.values()) / 1.08
    assert 0.91 <= least < 0.912
    width = sizes["main"]["w"] * sizes["main"]["fingers"]
    assert width >= found["width_linear"] >= found["width_ron"]
    slow = tracks["ss_hot"]
    spread = max(slow.ron.values()) - min(slow.ron.values())
    assert spread <= found["spread_allowed"]


def test_ron_row_sets_the_width_when_it_binds():
    limits = {**LIMITS, "ron": 20.0}
    sizes, found = design(Model(), limits=limits)
    assert found["width_ron"] > found["width_linear"]
    assert max(found["tracks"]["ss_hot"].ron.values()) <= 20.0 * 1.01


@pytest.mark.parametrize("heavy", ["tt", "ff_cold"])
def test_cb_follows_the_corner_with_most_parasitics(heavy):
    sizes, found = design(Model(capacitance={heavy: 1.5}))
    light, _ = design(Model())
    assert sizes["cb"]["w"] > light["cb"]["w"]
    other = "ff_cold" if heavy == "tt" else "tt"
    swapped, _ = design(Model(capacitance={other: 1.5}))
    assert swapped["cb"] == sizes["cb"]


def test_width_follows_ss_hot():
    weak, _ = design(Model(strength={"ss_hot": 0.5}))
    strong, _ = design(Model(strength={"tt": 0.5}))
    assert weak["main"]["w"] > strong["main"]["w"]


def test_sizes_that_never_settle_fail():
    with pytest.raises(AnalysisError, match="did not settle"):
        analysis.size(analysis.INPUTS, LIMITS, CORNERS, Model(), well=drawn, rounds=1)


def test_generated_sizing_reads_back():
    sizes, _ = design(Model())
    namespace = {}
    exec(analysis.sizing_source(sizes, 1e-9), namespace)
    assert namespace["SIZES"] == sizes and namespace["TIMING"] == {"early": 1e-9}


# specification

def test_spec_read_from_the_project():
    limits, corners = analysis.read_spec()
    assert limits == LIMITS
    assert list(corners) == list(NAMES)


def test_missing_spec_fails(tmp_path):
    with pytest.raises(AnalysisError, match="missing"):
        analysis.read_spec(tmp_path / "none.toml", analysis.CONFIGURATION)


@pytest.mark.parametrize("old, new, message", [
    ('name = "ron"', 'name = "ron_other"', "named ron"),
    ('min = 0.85', 'min = "0.85"', "named vgs"),
    ('name = "tt"', 'name = "nokit_tt"', "no corner named tt"),
    ('max = 1500', 'max = 1500\nstretch = true', "named area"),
    ('[[spec]]', '[[spec]', "segprim.limits.toml"),
])
def test_garbled_spec_fails(tmp_path, old, new, message):
    text = analysis.LIMITS.read_text()
    assert old in text
    path = tmp_path / "segprim.limits.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(AnalysisError, match=message):
        analysis.read_spec(path, analysis.CONFIGURATION)
