import math

import numpy as np
import pytest

from segprim import sim
from segprim.modulator import model, noisebench, noisepost, system
from segprim.modulator.model import ModelError
from segprim.sim import MeasureError
from synthetic import write_raw

# the capacitors of the design review's finding 20: Cs, Cdac1 of 14 half units, the Metal5 plate of Cs
FINDING_20 = {"cs": 1089.2e-15, "cdac1": 1906.0e-15, "bottom": 80e-15}


def reads_as_in_finding_20(value):
    """A planted 10 uV at the amplifier's input reads as (1089.2 + 1906.0 + 80) / 1089.2 times it at VIN."""
    return abs(value - 28.2e-6) <= 0.05e-6


def test_a_planted_amplifier_noise_reads_at_vin_through_the_noise_gain():
    assert system.noise_gain(FINDING_20) == pytest.approx(2.8234, abs=1e-4)
    assert reads_as_in_finding_20(system.amplifier_at_input(10e-6, 0.0, FINDING_20))
    # the in-band and the sampled parts add in power before the gain
    assert system.amplifier_at_input(6e-6, 8e-6, FINDING_20) == pytest.approx(28.234e-6, rel=1e-4)


def test_a_swapped_noise_gain_fails(monkeypatch):
    # deliberate test bug: the noise gain the other way up, Cs over the switched capacitance
    def swapped(caps):
        return caps["cs"] / (caps["cs"] + caps["cdac1"] + caps["bottom"])

    monkeypatch.setattr(system, "noise_gain", swapped)
    assert not reads_as_in_finding_20(system.amplifier_at_input(10e-6, 0.0, FINDING_20))


def test_the_noise_gain_of_the_design():
    caps = system.design()["caps"]
    # ten half units of Cdac1 at a span of 0.96 V
    assert system.noise_gain(caps) == pytest.approx((1089.2 + 1361.5 + 80.0) / 1089.2, rel=1e-3)


def test_the_noise_sum_refuses_what_is_not_a_noise_or_a_capacitor():
    with pytest.raises(ModelError):
        system.noise_gain({**FINDING_20, "cdac1": 0.0})
    with pytest.raises(ModelError):
        system.noise_gain({"cs": 1e-12, "bottom": 1e-13})
    with pytest.raises(ModelError):
        system.amplifier_at_input(-1e-6, 0.0, FINDING_20)
    with pytest.raises(ModelError):
        system.amplifier_at_input(1e-6, float("nan"), FINDING_20)


def test_sampled_white_noise_by_hand():
    # the design review's hand figure: 24 nV/sqrt(Hz) over pi/2 times 25.3 MHz, over OSR 128
    assert system.sampled_by_hand(24.2e-9, 25.3e6) == pytest.approx(13.5e-6, rel=0.01)
    assert system.sampled_by_hand(24.2e-9, 4 * 25.3e6) == pytest.approx(27.0e-6, rel=0.01)
    with pytest.raises(ModelError):
        system.sampled_by_hand(0.0, 25e6)


def test_the_amplifier_share_of_the_plan():
    found = system.design()
    ktc = system.noise_budget(found, 0.0, 0.0)["ktc"]
    share = system.ota_budget(found)
    assert math.hypot(share["at_vin"], ktc) == pytest.approx(system.PLAN_NOISE, rel=1e-9)
    assert share["at_input"] * system.noise_gain(found["caps"]) == pytest.approx(share["at_vin"], rel=1e-9)
    planned = system.planned_noise(found)
    assert planned["total"] == pytest.approx(system.PLAN_NOISE, rel=1e-9)
    # a plan just under the kT/C noise leaves nothing
    with pytest.raises(ModelError):
        system.ota_budget(found, plan=ktc * 0.999)
    assert system.ota_budget(found, plan=ktc * 1.001)["at_vin"] > 0


def test_the_budget_adds_ktc_and_the_amplifier_in_power():
    found = system.design()
    noise = system.noise_budget(found, 10e-6, 5e-6)
    assert noise["total"] == pytest.approx(math.hypot(noise["ktc"], noise["gain"] * math.hypot(10e-6, 5e-6)))
    assert noise["per_sample_total"] == pytest.approx(noise["total"] * math.sqrt(model.OSR) / found["full_scale"])


# the post script

def write_figures(folder, text):
    path = folder / "noise_figures.txt"
    path.write_text(text)
    return path


def test_noise_figures_are_read_and_refused(tmp_path):
    path = write_figures(tmp_path, "noise2.noise2.amp_inband_uv = 1.2e+01\nnoise4.noise4.sum_broadband_uv = 2.5e+02\n")
    assert noisepost.read_figures(path) == {"amp_inband_uv": 12.0, "sum_broadband_uv": 250.0}
    write_figures(tmp_path, "noise2.amp_inband_uv = 1.2e+01\n")
    with pytest.raises(MeasureError, match="sum_broadband_uv"):
        noisepost.read_figures(path)
    write_figures(tmp_path, "noise2.amp_inband_uv = 1.2e+01\nnoise4.sum_broadband_uv = nan\n")
    with pytest.raises(MeasureError):
        noisepost.read_figures(path)
    write_figures(tmp_path, "noise2.amp_inband_uv = 1.2e+01\nsum_broadband_uv is 250\n")
    with pytest.raises(MeasureError, match="cannot read"):
        noisepost.read_figures(path)
    with pytest.raises(MeasureError, match="missing"):
        noisepost.read_figures(tmp_path / "none.txt")


NETLIST = """* made up: Cs of two cap_cmim, Cdac1 of one, Cf1, a dummy, a unit of compensation, the wiring
.subckt cs_array TOP BOT VSS
X0 TOP__label0xt0 BOT__label1xt0 cap_cmim l=10u w=10u
X1 TOP__label0xt1 BOT__label1xt1 cap_cmim l=10u w=10u
Cw0 BOT__label1xt0 VSS 40f
Cw1 BOT__label1xt1 TOP__label0xt1 2f
Cw2 TOP__label0xt0 VSS 15f
.ends
.subckt integrator1 VDD VSS SUM OUT BOT
X2 near far cap_cmim l=10u w=15u
X3 SUM OUT cap_cmim l=10u w=10u
X4 VDD VDD cap_cmim l=10u w=10u
X5 xota_f2 OUT cap_cmim l=11.5u w=11.5u
Cw3 near VDD 30f
Cw4 near SUM 52f
Cw5 BOT SUM 3f
Cw6 BOT VSS 1f
Cw7 SUM VSS 100f
.ends
"""


def test_the_noise_gain_from_an_extracted_netlist(tmp_path):
    from segprim import kit
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    found = noisepost.noise_gain(path)
    cs = 2 * kit.mim_capacitance(10, 10) * 1e-15 + 2e-15
    cdac = kit.mim_capacitance(15, 10) * 1e-15
    # Cp: BOT to VSS in both cells, near to VDD; not near or BOT to SUM, which the transfer joins, nor SUM to VSS
    plate = 40e-15 + 1e-15 + 30e-15
    assert found["cs"] == pytest.approx(cs, rel=1e-9)
    assert found["cdac1"] == pytest.approx(cdac, rel=1e-9)
    assert found["plate"] == pytest.approx(plate, rel=1e-9)
    assert found["gain"] == pytest.approx((cs + cdac + plate) / cs, rel=1e-9)


@pytest.mark.parametrize("old, new, message", [
    (".subckt cs_array", ".subckt other", "cs_array"),
    ("X4 VDD VDD", "X4 near2 far2", "one pair"),
    ("Cw3 near VDD 30f", "Cw3 near VDD", "fields"),
    ("l=10u w=15u", "w=15u", "cap_cmim"),
])
def test_the_noise_gain_refuses_a_netlist_it_cannot_read(tmp_path, old, new, message):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.replace(old, new))
    with pytest.raises(MeasureError, match=message):
        noisepost.noise_gain(path)


def test_the_noise_gain_refuses_a_missing_netlist(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        noisepost.noise_gain(tmp_path / "none.spice")


def test_the_post_script_prints_figures_or_refuses(tmp_path, capsys):
    assert noisepost.main([str(tmp_path)]) == 2
    assert "noisepost: missing noise_figures.txt" in capsys.readouterr().err
    assert sim.report_figures("x", lambda: {"a_uv": 1.5, "b": 2e-3}) == 0
    assert capsys.readouterr().out == "a_uv = 1.5\nb = 0.002\n"


def stepped(bench, gain, vin_step=None):
    """Reads of the three copies: a DAC change common to all, the amplifier's copy gain times the VIN copy's."""
    vin_step = bench["delta"] * len(bench["moved"]) * bench["cs"] / bench["cf"] if vin_step is None else vin_step
    common = 0.0961
    return [np.array([0.55, 0.55 + common]), np.array([0.55, 0.55 + common - gain * vin_step]),
            np.array([0.55, 0.55 + common - vin_step])]


def test_the_loop_gain_of_made_up_reads():
    bench = noisebench.settings()
    by_amplifier, by_vin, gain = noisepost.loop_gain(stepped(bench, 2.4), bench)
    assert gain == pytest.approx(2.4, rel=1e-9)
    assert by_amplifier == pytest.approx(2.4 * by_vin, rel=1e-9)
    with pytest.raises(MeasureError, match="step on VIN"):
        noisepost.loop_gain(stepped(bench, 2.4, vin_step=1e-6), bench)


def test_the_second_opinion_catches_a_factor_of_two():
    assert noisepost.agrees(2.4, 2.4)
    assert noisepost.agrees(2.4 * 1.29, 2.4) and noisepost.agrees(2.4 * 0.71, 2.4)
    assert not noisepost.agrees(2.4 * 1.31, 2.4) and not noisepost.agrees(2.4 * 0.69, 2.4)
    assert not noisepost.agrees(4.8, 2.4) and not noisepost.agrees(1.2, 2.4)


def test_the_states_are_read_from_the_raw_file(tmp_path):
    bench = noisebench.settings()
    time = np.linspace(0, bench["stop"], 2000)
    before, after = (instant * 1e-9 for instant in noisebench.reads(bench))
    data = {"time": time}
    for index, change in enumerate((0.01, 0.02, 0.015)):
        data[f"v(out{index})"] = 0.55 + change * (time > (before + after) / 2)
        data[f"v(sum{index})"] = np.full_like(time, 0.3)
    path = tmp_path / "noise1.raw"
    write_raw(path, data)
    found = noisepost.states(path, bench)
    assert [reads[1] - reads[0] for reads in found] == pytest.approx([0.01, 0.02, 0.015], abs=1e-9)
    write_raw(path, {key: value for key, value in data.items() if key != "v(sum2)"})
    with pytest.raises(MeasureError, match="v\\(sum2\\)"):
        noisepost.states(path, bench)
    write_raw(path, {key: value[:100] for key, value in data.items()})
    with pytest.raises(MeasureError, match="cover"):
        noisepost.states(path, bench)


def test_the_deck_holds_both_circuits_and_the_steps():
    text = noisebench.render()
    bench = noisebench.settings()
    assert "xamp A_VDD VSS A_IBIAS A_INP A_SUM A_OUT ota" in text
    # the closed ota is off before the transient
    assert text.index("alter vsupplya dc=0") < text.index("\ntran ")
    for index in range(3):
        assert f"xdut{index} VDD VSS IBIAS{index} VX{index}" in text
    # the step on VX lies inside each moved transfer and ends before CP joins the near plate to VX again
    points = noisebench.vx_points(bench)
    high = [time for time, value in points if value > bench["vx"]]
    for index in bench["moved"]:
        inside = [time - index * system.PERIOD for time in high if 0 <= time - index * system.PERIOD < 100]
        assert min(inside) <= 52.0 and 98.0 <= max(inside) < 100.0
    assert noisebench.reads(bench) == (145.0, 345.0)
