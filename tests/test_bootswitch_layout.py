import copy
import json
import os
import re
import shutil
import subprocess

import pytest

from segprim import kit
from segprim.blocks import bootswitch
from segprim.sampler.netlist import BOOTSWITCH_DEVICES, BOOTSWITCH_PORTS, MODELS
from segprim.sampler.sizing import SIZES

METAL_LAYERS = {"metal1", "metal2", "metal3", "metal4", "metal5", "metal6"}
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

# the ntap rings of a GDS and the NWell under each, from the ring check under the EDA interpreter
RING_PROBE = """
import json, sys
from segprim.checks import rings
layout, cell = rings.load(sys.argv[1])
found, devices, unguarded = rings.check_cell(layout, cell)
wells = rings.region(layout, cell, rings.NWELL)
report = {"unguarded": sorted(unguarded), "rings": []}
for ring in found:
    if ring.kind != "ntap":
        continue
    under = [polygon.to_dtype(layout.dbu) for polygon in wells.interacting(ring.tap).each()]
    report["rings"].append({"box": ring.box, "closed": ring.closed, "guards": ring.guards,
                            "wells": [[box.left, box.bottom, box.right, box.top] for box in
                                      (polygon.bbox() for polygon in under)],
                            "rectangles": [polygon.is_box() for polygon in under]})
print(json.dumps(report))
"""


def resized(key, **values):
    sizes = copy.deepcopy(SIZES)
    sizes[key].update(values)
    return sizes


def generator_calls(text, device):
    pattern = rf"sg13g2::{device}_draw \[dict merge \[sg13g2::{device}_defaults\] \{{([^}}]*)\}}\]"
    calls = []
    for found in re.findall(pattern, text):
        words = found.split()
        calls.append(dict(zip(words[0::2], words[1::2])))
    return calls


def drawn_sizes(text):
    sizes = []
    for model in MODELS.values():
        for call in generator_calls(text, model):
            sizes.append((model, float(call["w"]), float(call["l"]), int(call["nf"])))
    return sorted(sizes)


def device_blocks(text, span):
    """Each device name of the Tcl with the span lines that follow its '# NAME' comment."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        match = re.match(r"# (\S+)$", line)
        if match:
            yield match.group(1), lines[index + 1:index + 1 + span]


def named_devices(text):
    """Model, w, l and nf of the generator call under each device name in the Tcl."""
    found = {}
    for name, following in device_blocks(text, 3):
        for line in following:
            call = re.match(r"sg13g2::(\S+)_draw \[dict merge \[\S+\] \{([^}]*)\}\]", line)
            if call:
                words = call.group(2).split()
                values = dict(zip(words[0::2], words[1::2]))
                found[name] = (call.group(1), float(values["w"]), float(values["l"]), int(values["nf"]))
                break
    return found


def placed_devices(text):
    """Where the Tcl places the generator cell under each device name."""
    found = {}
    for name, following in device_blocks(text, 6):
        for before, line in zip(following, following[1:]):
            place = re.match(r"box values (\S+)um (\S+)um", line)
            if before == "load bootswitch" and place:
                found[name] = (float(place.group(1)), float(place.group(2)))
                break
    return found


def expected_sizes(sizes):
    return sorted((MODELS[sizes[key]["device"]], sizes[key]["w"], sizes[key]["l"], sizes[key]["fingers"])
                  for _, key, *_ in BOOTSWITCH_DEVICES)


def labels(text):
    """Label text, layer and port index from the Tcl, in order."""
    found = []
    lines = text.splitlines()
    for index, line in enumerate(lines):
        match = re.match(r"label (\S+) c (\S+)$", line)
        if match:
            following = lines[index + 1] if index + 1 < len(lines) else ""
            port = re.match(r"port make (\d+)$", following)
            found.append((match.group(1), match.group(2), int(port.group(1)) if port else None))
    return found


# sizes

def test_tcl_follows_current_sizes():
    text = bootswitch.build().script
    assert drawn_sizes(text) == expected_sizes(SIZES)
    caps = generator_calls(text, "cap_cmim")
    assert len(caps) == SIZES["cb"]["units"]
    assert all((float(cap["w"]), float(cap["l"])) == (SIZES["cb"]["w"], SIZES["cb"]["l"]) for cap in caps)


def test_tcl_follows_a_resize():
    sizes = resized("main", fingers=20, w=3.0)
    sizes["cb"]["units"] = 8
    text = bootswitch.build(sizes).script
    assert drawn_sizes(text) == expected_sizes(sizes)
    assert len(generator_calls(text, "cap_cmim")) == 8


def test_every_device_drawn_by_name():
    found = named_devices(bootswitch.build().script)
    for name, key, *_ in BOOTSWITCH_DEVICES:
        size = SIZES[key]
        assert found.get(name) == (MODELS[size["device"]], size["w"], size["l"], size["fingers"]), name
    assert len(found) == len(BOOTSWITCH_DEVICES)


@pytest.mark.parametrize("units", [1, 4])
def test_extra_supply_devices_draw(monkeypatch, units):
    extra = [("xspare_up", "cascode_up", "casc", "clkbb", "VDD", "VDD"),
             ("xspare_hold", "cascode_hold", "pgate", "clkd", "VDD", "VDD")]
    monkeypatch.setattr(bootswitch, "BOOTSWITCH_DEVICES", BOOTSWITCH_DEVICES + extra)
    sizes = copy.deepcopy(SIZES)
    sizes["cb"]["units"] = units
    layout = bootswitch.build(sizes)
    assert set(named_devices(layout.script)) == {name for name, *_ in BOOTSWITCH_DEVICES + extra}
    assert layout.cb_over_devices


def test_fault_counts_draw():
    sizes = resized("main", fingers=SIZES["main"]["fingers"] // 10)
    sizes["cb"]["units"] = SIZES["cb"]["units"] // 4
    layout = bootswitch.build(sizes)
    assert drawn_sizes(layout.script) == expected_sizes(sizes)
    assert len(generator_calls(layout.script, "cap_cmim")) == sizes["cb"]["units"]


def test_outline_within_budget():
    layout = bootswitch.build()
    assert layout.area <= 1500
    assert layout.cb_over_devices
    assert 0 < layout.boot_well_area < 21


# labels

def test_ports_labelled_on_metal_in_order():
    found = labels(bootswitch.build().script)
    ports = {name: (layer, index) for name, layer, index in found if index is not None}
    assert list(ports) == BOOTSWITCH_PORTS
    for position, name in enumerate(BOOTSWITCH_PORTS, start=1):
        layer, index = ports[name]
        assert layer in METAL_LAYERS
        assert index == position


@pytest.mark.parametrize("net", ["gate", "boot_top"])
def test_inner_net_labelled_on_metal(net):
    found = [(layer, index) for name, layer, index in labels(bootswitch.build().script) if name == net]
    assert len(found) == 1
    layer, index = found[0]
    assert layer in METAL_LAYERS and index is None


# refusals

@pytest.mark.parametrize("key, values, words", [
    ("main", {"w": 4.003}, ["main.w", "grid"]),
    ("main", {"w": 4.005}, ["main.w", "10 nm grid"]),
    ("track", {"l": 0.12}, ["track.l", "0.12", "Gat.a"]),
    ("precharge", {"w": 0.25}, ["precharge.w", "0.25", "Cnt.a"]),
    ("bottom", {"w": 10.5}, ["bottom.w", "10.5", "model"]),
    ("main", {"fingers": 0}, ["main.fingers"]),
    ("main", {"fingers": 2.5}, ["main.fingers"]),
    ("cb", {"w": 1.1}, ["cb.w", "1.1", "MIM.a"]),
    ("cb", {"l": 13.003}, ["cb.l", "grid"]),
    ("cb", {"w": 80.0, "l": 80.0}, ["cb unit area", "MIM.g"]),
    ("cb", {"units": 0}, ["cb.units"]),
])
def test_bad_size_names_parameter(key, values, words):
    with pytest.raises(ValueError) as error:
        bootswitch.build(resized(key, **values))
    for word in words:
        assert word in str(error.value)


@pytest.mark.parametrize("key", ["delay1_n", "main", "bottom"])
def test_finger_below_the_primitive_rule(key):
    with pytest.raises(ValueError) as error:
        bootswitch.check(resized(key, w=0.48))
    for word in [f"{key}.w", "0.48", "0.49", "V1.c1"]:
        assert word in str(error.value)
    assert named_devices(bootswitch.build(resized(key, w=0.49)).script)[f"x{key}"][1] == 0.49


def test_switches_drawn_by_the_primitive():
    text = bootswitch.build().script
    for name in bootswitch.SWITCHES:
        call = text.split(f"# {name}\n", 1)[1].split("\n")[2]
        assert "viasrc 0 viadrn 0" in call and "conn_gates" not in call, name


def test_switch_outside_the_nmos_row(monkeypatch):
    monkeypatch.setattr(bootswitch, "SWITCHES", bootswitch.SWITCHES + ("xpass",))
    with pytest.raises(ValueError, match="xpass"):
        bootswitch.build()


def test_switch_source_only_below(monkeypatch):
    devices = [("xmain", "main", "VIN", "gate", "clkb", "VSS") if name == "xmain" else (name, *rest)
               for name, *rest in BOOTSWITCH_DEVICES]
    monkeypatch.setattr(bootswitch, "BOOTSWITCH_DEVICES", devices)
    with pytest.raises(ValueError, match="xmain has its source on clkb"):
        bootswitch.build()


def test_missing_size_names_key():
    sizes = copy.deepcopy(SIZES)
    del sizes["pass"]
    with pytest.raises(ValueError, match="pass"):
        bootswitch.check(sizes)


# Magic

@pytest.mark.magic
@pytest.mark.skipif(shutil.which("magic") is None, reason="Magic is not installed")
def test_magic_draws_labelled_cell(tmp_path):
    layout = bootswitch.write(tmp_path / "cases", tmp_path / "gds")
    text = (tmp_path / "cases" / "bootswitch.mag").read_text()
    assert (tmp_path / "gds" / "bootswitch.gds").stat().st_size > 0
    found = re.findall(r"^rlabel (\S+) .* (\S+)$", text, re.MULTILINE)
    named = {name: layer for layer, name in found}
    for net in BOOTSWITCH_PORTS + ["gate", "boot_top"]:
        assert named.get(net) in METAL_LAYERS, net
    assert layout.area <= 1500


@pytest.mark.magic
@pytest.mark.skipif(shutil.which("magic") is None, reason="Magic is not installed")
def test_boot_top_ring_closed_round_the_drawn_well(tmp_path):
    layout = bootswitch.write(tmp_path / "cases", tmp_path / "gds")
    result = subprocess.run([PYTHON, "-c", RING_PROBE, str(tmp_path / "gds" / "bootswitch.gds")], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    report = json.loads(result.stdout)
    assert report["unguarded"] == []

    placed = placed_devices(layout.script)
    boot = [(name, key) for name, key, *_, bulk in BOOTSWITCH_DEVICES if bulk == bootswitch.BOOT_TOP]

    def inside(box, name):
        x, y = placed[name]
        return box[0] < x < box[2] and box[1] < y < box[3]

    around = [ring for ring in report["rings"] if all(inside(ring["box"], name) for name, _ in boot)]
    assert len(around) == 1
    ring = around[0]
    assert ring["closed"] == {"Activ": True, "Cont": True, "Metal1": True}
    assert ring["guards"] == sum(SIZES[key]["fingers"] for _, key in boot)
    assert ring["rectangles"] == [True]
    assert ring["wells"][0] == pytest.approx(list(layout.boot_well), abs=kit.GRID / 2)
    margin = kit.rule("NW.e")
    grown = [ring["box"][0] - margin, ring["box"][1] - margin, ring["box"][2] + margin, ring["box"][3] + margin]
    assert ring["wells"][0] == pytest.approx(grown, abs=kit.GRID / 2)
