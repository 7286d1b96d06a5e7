import numpy as np
import pytest
from synthetic import SETUP, write_raw, write_run

from segprim.sampler import measure
from segprim.sampler.measure import MeasureError
from segprim.studies import leakage

NETLIST = """* bootswitch, extracted by Magic
.subckt bootswitch VDD VSS VIN TOP BOT CLK CLKP
X0 VSS__label1xt0 CLKP__label2xt1 BOT__label3xt0 VSS__label1xt2 sg13_lv_nmos w=1u l=0.13u
X1 BOT CLKP VSS VSS sg13_lv_nmos w=1u l=0.13u
X2 TOP__label4xt0 gate VIN__label5xt1 VSS sg13_lv_nmos w=4u l=0.13u
X3 boot_top boot_bot cap_cmim l=13u w=13u
X4 VSS clkb boot_bot VSS sg13_lv_nmos w=2u l=0.13u
.ends bootswitch
"""


def write_netlist(tmp_path, text=NETLIST):
    path = tmp_path / "bootswitch.spice"
    path.write_text(text)
    return path


def test_devices_by_schematic_name(tmp_path):
    found = leakage.devices(write_netlist(tmp_path))
    assert sorted(found) == ["xbottom", "xmain"]
    assert [probe for probe, *_ in found["xbottom"]] == ["@n.xdut.x0.nsg13_lv_nmos[ids]", "@n.xdut.x1.nsg13_lv_nmos[ids]"]
    assert found["xmain"] == [("@n.xdut.x2.nsg13_lv_nmos[ids]", "TOP", "VIN", 4.0, 0.13)]


def test_device_without_size_fails(tmp_path):
    text = NETLIST.replace("X1 BOT CLKP VSS VSS sg13_lv_nmos w=1u l=0.13u", "X1 BOT CLKP VSS VSS sg13_lv_nmos w=1u")
    with pytest.raises(MeasureError, match="X1 has no w and l"):
        leakage.devices(write_netlist(tmp_path, text))


def test_device_of_no_schematic_role_fails(tmp_path):
    text = NETLIST.replace("X2 TOP__label4xt0 gate VIN", "X2 TOP__label4xt0 clkb VIN")
    with pytest.raises(MeasureError, match="X2"):
        leakage.devices(write_netlist(tmp_path, text))


def test_netlist_without_plate_devices_fails(tmp_path):
    text = "\n".join(line for line in NETLIST.splitlines() if "TOP" not in line and "BOT" not in line)
    with pytest.raises(MeasureError, match="no device"):
        leakage.devices(write_netlist(tmp_path, text))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        leakage.devices(tmp_path / "bootswitch.spice")


@pytest.mark.parametrize("drain, source", [("BOT", "VSS"), ("VSS", "BOT")])
@pytest.mark.parametrize("bot, sign", [(-0.08, -1.0), (0.05, 1.0)])
def test_conduction_sense(drain, source, bot, sign):
    time = np.arange(5) * 1e-9
    waves = {"time": time, "v(bot)": np.full(5, bot), "v(top)": np.zeros(5), "v(vin)": np.zeros(5),
             "probe": np.full(5, 2e-8)}
    # the channel carries current out of BOT when BOT is above VSS, into it when below
    assert np.all(leakage.conduction(waves, "probe", drain, source, "BOT") == sign * 2e-8)


def test_charge_by_hand():
    time = np.linspace(0, 20e-9, 41)
    current = np.full(time.size, -25e-9)
    assert leakage.charge(time, current, 2e-9, 12e-9) == pytest.approx(-25e-9 * 10e-9, rel=1e-9)
    # ends between grid points count only the part of the step inside the window
    ramp = time * 1e-1
    assert leakage.charge(time, ramp, 2.1e-9, 2.2e-9) == pytest.approx(0.5 * 1e-1 * (2.2e-9 ** 2 - 2.1e-9 ** 2), rel=1e-9)
    with pytest.raises(MeasureError, match="outside"):
        leakage.charge(time, current, 15e-9, 25e-9)
    with pytest.raises(MeasureError, match="outside"):
        leakage.charge(time, current, 5e-9, 5e-9)


def sine_input(folder):
    """The synthetic run with a sine at the input, so that samples fall on both slopes."""
    path = folder / measure.WAVES
    waves = measure.read_waves(path)
    waves["v(vin)"] = 0.6 + 0.4 * np.sin(2 * np.pi * 4.6875e6 * waves["time"])
    write_raw(path, waves)
    return folder


def write_probes(folder, bot, current):
    path = folder / measure.WAVES
    waves = measure.read_waves(path)
    waves["v(bot)"] = np.full(waves["time"].size, bot)
    waves["i(probe)"] = np.full(waves["time"].size, current)
    write_raw(path, waves)


def test_study_by_hand(tmp_path):
    folder = sine_input(write_run(tmp_path / "run"))
    write_probes(folder, -0.05, 10e-9)
    found = {"xbottom": [("probe", "VSS", "BOT", 1.0, 0.13)]}
    rows, excursion, delays, cycles = leakage.study(folder, found, 20e-9)
    # the synthetic gate drops at the period boundary, read on a 0.5 ns grid
    assert np.allclose(delays, 0.5e-9)
    float_time = 20e-9 - 0.5e-9
    early_time = SETUP["early"] - SETUP["edge"] + 0.5e-9
    assert np.allclose(rows["xbottom"]["float"], -10e-9 * float_time, rtol=1e-6)
    assert np.allclose(rows["xbottom"]["early"], -10e-9 * early_time, rtol=1e-6)
    assert excursion["float", "falling"] == pytest.approx((-0.05, -0.05))
    assert cycles == SETUP["cycles"]


def test_study_needs_probes(tmp_path):
    folder = write_run(tmp_path / "run")
    with pytest.raises(MeasureError, match="lacks the probes v\\(bot\\), i\\(probe\\)"):
        leakage.study(folder, {"xbottom": [("probe", "VSS", "BOT", 1.0, 0.13)]}, 20e-9)


def test_study_refuses_truncated_record(tmp_path):
    folder = write_run(tmp_path / "run")
    write_probes(folder, -0.05, 10e-9)
    path = folder / measure.WAVES
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(MeasureError, match="cannot read"):
        leakage.study(folder, {"xbottom": [("probe", "VSS", "BOT", 1.0, 0.13)]}, 20e-9)


def test_gate_that_never_falls_fails(tmp_path):
    folder = write_run(tmp_path / "run")
    waves = measure.read_waves(folder / measure.WAVES)
    waves["v(xdut.gate)"] = waves["v(vin)"] + 1.0
    with pytest.raises(MeasureError, match="does not fall"):
        leakage.windows(waves, measure.read_setup(folder / measure.SETUP), 20e-9)


def test_off_current_parse():
    assert leakage.parse_current("@n.xbottom.nsg13_lv_nmos[ids] = 2.937367e-08\n") == pytest.approx(2.937367e-08)
    for text in ("", "@n.xbottom.nsg13_lv_nmos[ids] = garbled\n", "@n.xbottom.nsg13_lv_nmos[ids] = 1e-8\n" * 2):
        with pytest.raises(MeasureError):
            leakage.parse_current(text)


def test_off_current_refuses_mixed_lengths(tmp_path):
    with pytest.raises(MeasureError, match="differ in length"):
        leakage.off_current(tmp_path, "ff", 125, -0.08, [("a", "BOT", "VSS", 1.0, 0.13), ("b", "BOT", "VSS", 1.0, 0.2)])


@pytest.mark.ngspice
def test_off_current_rises_below_ground(tmp_path):
    fingers = [("a", "VSS", "BOT", 1.0, 0.13), ("b", "BOT", "VSS", 1.0, 0.13)]
    above = leakage.off_current(tmp_path / "above", "ff", 125, 0.08, fingers)
    below = leakage.off_current(tmp_path / "below", "ff", 125, -0.08, fingers)
    # with BOT below VSS it is the source, and the channel sees a forward gate-source voltage
    assert 0 < above < below
    assert below == pytest.approx(24.3e-9, rel=0.5)


def test_recorded_names():
    assert leakage.recorded("v(bot)") == "v(bot)"
    assert leakage.recorded("@n.xdut.x1.nsg13_lv_nmos[ids]") == "i(@n.xdut.x1.nsg13_lv_nmos[ids])"
