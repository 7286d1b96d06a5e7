"""The integrators: their netlists and capacitors, the bench's sequence and clocks, and the post script on
made-up records."""
import numpy as np
import pytest

from segprim import kit
from segprim.modulator import integrator, intbench, intpost, system
from segprim.sim import MeasureError


@pytest.fixture(scope="module")
def designs():
    return integrator.designs()


def test_capacitors_are_those_of_the_system_design(designs):
    caps = system.design()["caps"]
    first = integrator.capacitance(designs["integrator1"])
    second = integrator.capacitance(designs["integrator2"])
    assert first[("SUM", "OUT")] == pytest.approx(caps["cf1"], rel=0.002)
    assert first[("NEAR", "FAR")] == pytest.approx(caps["cdac1"], rel=0.002)
    assert second[("B", "A")] == pytest.approx(caps["cs2"], rel=0.002)
    assert second[("SUM", "OUT")] == pytest.approx(caps["cf2"], rel=0.002)
    assert second[("NEAR", "FAR")] == pytest.approx(caps["cdac2"], rel=0.002)


def test_units_are_centred_on_the_grid(designs):
    for design in designs.values():
        for params in design.arrays:
            for side in (params["unit_width"], params["unit_length"]):
                assert kit.on_grid(side / 2)


def test_schematic_holds_the_ota_and_every_dummy(designs):
    text = integrator.schematic(designs["integrator1"])
    lines = text.splitlines()
    assert lines[0].startswith("* written by segprim.modulator.integrator")
    assert lines[1].startswith(".subckt integrator1 VDD VSS IBIAS VX VMID VCM")
    assert "xota VDD VSS IBIAS VX SUM OUT ota" in lines
    caps = [line for line in lines if line.startswith("XC")]
    # 8 x 8 active units in a ring of dummies: 10 x 10
    assert len(caps) == 100
    assert sum(" VDD VDD cap_cmim" in line for line in caps) == 36
    assert all(" m=" not in line for line in lines)


def test_slots_put_lower_only_nets_low_and_keep_the_ota_pins(designs):
    design = designs["integrator1"]
    found = integrator.slots(design, {"BOT", "TE", "SUM"}, {"TB", "FAR", "SUM"})
    assert found["SUM"] == 13 and found["VX"] == 14 and found["OUT"] == 9
    assert found["BOT"] < found["TB"] and found["TE"] < found["FAR"]
    assert len(set(found.values())) == len(found)


# bench

@pytest.mark.parametrize("name", ["integrator1", "integrator2"])
def test_sequence_keeps_the_ideal_state_in_its_window_and_ends_on_equal_largest_steps(name):
    bench = intbench.settings(name)
    cycles = intbench.sequence(bench)
    state = bench["mid"]
    for level, bit in cycles:
        state += intbench.step(bench, level, bit)
        assert abs(state - bench["mid"]) <= 2 * bench["window"] + 1e-9
    top, low = max(bench["inputs"]), min(bench["inputs"])
    assert cycles[-3:] == [(top, 0), (low, 1), (top, 0)]
    assert {bit for _, bit in cycles} == {0, 1}


def test_largest_step_by_hand():
    bench = intbench.settings("integrator1")
    caps = system.design()["caps"]
    # Cs x 0.4 V + Cdac1 x 0.35 V over Cf1
    hand = (caps["cs"] * 0.4 + caps["cdac1"] * 0.35) / caps["cf1"]
    assert intbench.step(bench, 1.0, 0) == pytest.approx(hand, rel=0.003)
    assert intbench.step(bench, 0.2, 1) == pytest.approx(-hand, rel=0.003)


def test_dac_selects_follow_the_bit_and_the_transfer():
    bench = intbench.settings("integrator1")
    cycles = intbench.sequence(bench)
    clocks = dict(intbench.clocks(bench))
    for index, (_, bit) in enumerate(cycles[:-1]):
        inside = index * intbench.PERIOD + 75.0
        for name, active in (("DN", bit == 0), ("DPB", bit == 1)):
            points = [(float(time[:-1]), value) for time, value in clocks[name]]
            before = [value for time, value in points if time <= inside][-1]
            if name == "DN":
                assert (before == "{vdd}") == active
            else:
                assert (before == "0") == active


def test_transfer_edges_keep_the_plan_order():
    bench = intbench.settings("integrator1")
    clocks = dict(intbench.clocks(bench))
    falls = {}
    for name in ("TE", "T", "CP", "C"):
        points = [(float(time[:-1]), value) for time, value in clocks[name]]
        falls[name] = next(time for (time, value), (_, after) in zip(points, points[1:])
                           if value == "{vdd}" and after == "0" and time > 10)
    assert falls["TE"] < falls["T"] and falls["CP"] < falls["C"]


# post script

def record(bench, changes=None, settle=0.0, leak=0.0, gain=1.0, bump=0.0):
    """A made-up output: each transfer moves the state by gain x ideal - leak x (state - mid), plus bump on
    transfer 5; the last transfer reaches its final value settle later than a normal one."""
    reads, (normal_end, long_end), stop = intbench.times(bench)
    cycles = intbench.sequence(bench)
    time = np.arange(0.0, stop, 0.5) * 1e-9
    out = np.full_like(time, bench["mid"])
    state = bench["mid"]
    for index, (level, bit) in enumerate(cycles):
        begin = (index * intbench.PERIOD + 52.0) * 1e-9
        step = gain * intbench.step(bench, level, bit) - leak * (state - bench["mid"]) + (bump if index == 5 else 0)
        new = state + step
        if index == len(cycles) - 1:
            out[time >= begin] = new - settle * step
            out[time >= normal_end * 1e-9 + 1e-9] = new
        else:
            out[time >= begin] = new
        state = new
    return time, out


def test_a_perfect_integrator_reads_zero_errors():
    bench = intbench.settings("integrator1")
    found = intpost.figures(*record(bench), bench)
    assert found["gain_error_pct"] == pytest.approx(0, abs=1e-6)
    assert found["leak_pct"] == pytest.approx(0, abs=1e-6)
    assert found["nonlinearity_uv"] == pytest.approx(0, abs=1e-3)


def test_gain_leak_and_settling_are_read_back():
    bench = intbench.settings("integrator1")
    found = intpost.figures(*record(bench, gain=0.98, leak=0.003, settle=0.004), bench)
    assert found["gain_error_pct"] == pytest.approx(-2.0, abs=1e-4)
    assert found["leak_pct"] == pytest.approx(0.3, abs=1e-4)
    assert found["settling_pct"] == pytest.approx(0.4, rel=1e-3)


def test_one_odd_transfer_is_the_nonlinearity_referred_to_the_input():
    bench = intbench.settings("integrator1")
    found = intpost.figures(*record(bench, bump=10e-6), bench)
    # a 10 uV bump is spread over the fit; its largest part, referred through Cf / Cs, is near 10 uV x 6.25
    assert 40 < found["nonlinearity_uv"] < 10e-6 * bench["cf"] / bench["cs"] * 1e6 + 1e-6


def test_missing_short_and_garbled_records_fail(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        intpost.read(tmp_path / "integrator1_out.txt")
    path = tmp_path / "integrator1_out.txt"
    path.write_text("0 1\n1 2\n")
    with pytest.raises(MeasureError, match="not a waveform"):
        intpost.read(path)
    path.write_text("\n".join(f"{index} x" for index in range(20)))
    with pytest.raises(MeasureError, match="cannot be read"):
        intpost.read(path)
    path.write_text("\n".join(f"{index} {'nan' if index == 3 else 1}" for index in range(20)))
    with pytest.raises(MeasureError, match="not finite"):
        intpost.read(path)


def test_a_record_that_stops_early_fails():
    bench = intbench.settings("integrator1")
    time, out = record(bench)
    with pytest.raises(MeasureError, match="not over every read instant"):
        intpost.figures(time[: len(time) // 2], out[: len(time) // 2], bench)
