import re

import pytest

from segprim.sampler import netlist
from segprim.sampler.sizing import SIZES


def devices(text):
    return [line.split() for line in text.splitlines() if line.lower().startswith("x")]


def test_bootswitch_devices():
    lines = devices(netlist.bootswitch())
    names = [line[0] for line in lines]
    assert len(names) == len(set(names))
    mos = [line for line in lines if line[5].startswith("sg13_lv_")]
    assert len(mos) == len(netlist.BOOTSWITCH_DEVICES)
    caps = [line for line in lines if line[3] == "cap_cmim"]
    assert len(caps) == SIZES["cb"]["units"]
    assert all(line[1:3] == ["boot_top", "boot_bot"] for line in caps)


def test_counts_that_faults_cut():
    assert SIZES["main"]["fingers"] % 10 == 0
    assert SIZES["cb"]["units"] % 4 == 0
    assert SIZES["main"]["w"] <= 10.0


def test_main_switch_line():
    line = next(line for line in devices(netlist.bootswitch()) if line[0] == "xmain")
    assert line[1:6] == ["VIN", "gate", "TOP", "VSS", "sg13_lv_nmos"]
    total = SIZES["main"]["w"] * SIZES["main"]["fingers"]
    assert f"w={total:g}u" in line and f"ng={SIZES['main']['fingers']}" in line


def test_no_multiplier_anywhere():
    for text in (netlist.bootswitch(), netlist.cs_array()):
        assert not re.search(r"\bm\s*=", text)


def test_cs_array_groups():
    lines = devices(netlist.cs_array())
    assert sum(line[1:3] == ["TOP", "BOT"] for line in lines) == SIZES["cs"]["units"]
    assert sum(line[1:3] == ["TOP", "VSS"] for line in lines) == SIZES["ch"]["units"]


def test_size_override():
    sizes = netlist.overridden(["ch.units=0", "main.w=5.0"])
    assert sizes["ch"]["units"] == 0 and sizes["main"]["w"] == 5.0
    assert SIZES["ch"]["units"] == 2
    assert "xch" not in netlist.cs_array(sizes)


@pytest.mark.parametrize("change", ["ch.unit=0", "nokey.w=1", "main=3", "main.w", "ch.units=two"])
def test_size_override_refused(change):
    with pytest.raises(ValueError):
        netlist.overridden([change])

