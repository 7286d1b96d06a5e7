"""The integrators: their netlists and capacitors, the bench's sequence and clocks, and the post script on
made-up records."""
import numpy as np
import pytest

from segprim import kit
from segprim.modulator import integrator, intbench, intpost, system
from segprim.sim import MeasureError
from synthetic import write_raw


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
    # 6 x 10 active units (Cf1 50, Cdac1 10) in a ring of dummies: 8 x 12
    assert len(caps) == 96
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
def test_sequence_keeps_the_planned_state_in_range_and_ends_on_the_largest_step(name):
    bench = intbench.settings(name)
    cycles = intbench.sequence(bench)
    state = bench["mid"]
    for level, bit in cycles:
        state += intbench.planned(bench, level, bit)
        # the other bit is taken only inside the window; the nearest may pass it, but not the amplifier's range
        assert abs(state - bench["mid"]) <= system.OUTPUT_RANGE - 0.02
    low, high = bench["range"]
    assert cycles[-1] == (high, 0)
    assert all(low <= level <= high for level, _ in cycles)


@pytest.mark.parametrize("name", ["integrator1", "integrator2"])
def test_sequence_holds_64_random_transfers_with_runs_and_alternations(name):
    bench = intbench.settings(name)
    cycles = intbench.sequence(bench)
    random = cycles[1:1 + intbench.JUDGED]
    judged = set(intbench.judged(bench))
    assert sum(index in judged for index in range(1, 1 + len(random))) == 64
    bits = "".join(str(bit) for _, bit in random)
    assert "111" in bits and "000" in bits and "10101" in bits
    levels = [level for level, _ in random]
    low, high = bench["range"]
    # the levels spread over the whole range
    assert min(levels) < low + 0.1 * (high - low) and max(levels) > high - 0.1 * (high - low)
    assert intbench.sequence(bench) == cycles
    assert intbench.sequence({**bench, "seed": bench["seed"] + 1}) != cycles


def test_the_far_plate_is_read_after_every_transfer_but_the_long_one():
    bench = intbench.settings("integrator1")
    cycles = intbench.sequence(bench)
    reads = intbench.far_reads(bench)
    assert len(reads) == len(cycles) - 1
    # read as CLKP starts to fall, 49 ns into each period after the first, with the bit of the transfer before
    assert reads[:2] == [(149.0, cycles[0][1]), (249.0, cycles[1][1])]
    assert {bit for _, bit in reads} == {0, 1}


def test_inputs_move_where_the_loop_moves_them():
    first = intbench.settings("integrator1")
    second = intbench.settings("integrator2")
    held = intbench.settings("integrator2", move="held")
    index = next(index for index, (level, _) in enumerate(intbench.sequence(second))
                 if index and level != intbench.sequence(second)[index - 1][0])
    start = (index - 1) * intbench.PERIOD
    level, before = intbench.sequence(second)[index][0], intbench.sequence(second)[index - 1][0]
    # integrator2's IN follows the first integrator's output through the transfer, 99% there before it ends
    inside = intbench.input_at(second, [start + 52.0, start + 92.0])
    assert inside[0] == pytest.approx(before)
    assert abs(inside[1] - level) < 0.01 * abs(level - before)
    # held: the level moves after the read and before CLKP falls in its own period
    moves = intbench.input_at(held, [start + 100 + 30.0, start + 100 + 34.0])
    assert moves[0] == pytest.approx(before) and moves[1] == pytest.approx(level)
    assert held["read"] == 30.0
    # integrator1's VIN moves at 75 ns, while the sampler holds
    assert first["at"] == 75.0 and first["follow"] == 0.0
    with pytest.raises(ValueError, match="neither loop nor held"):
        intbench.settings("integrator1", move="early")


def test_largest_step_by_hand():
    bench = intbench.settings("integrator1")
    caps = system.design()["caps"]
    # Cs x 0.4 V + Cdac1 x 0.48 V over Cf1
    hand = (caps["cs"] * 0.4 + caps["cdac1"] * 0.48) / caps["cf1"]
    assert intbench.step(bench, 1.0, 0) == pytest.approx(hand, rel=0.003)
    assert intbench.step(bench, 0.2, 1) == pytest.approx(-hand, rel=0.003)


def test_dac_selects_follow_the_bit_and_the_transfer():
    bench = intbench.settings("integrator1")
    cycles = intbench.sequence(bench)
    clocks = dict(intbench.clocks(cycles, bench["long"]))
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
    clocks = dict(intbench.clocks(intbench.sequence(bench), bench["long"]))
    falls = {}
    for name in ("TE", "T", "CP", "C"):
        points = [(float(time[:-1]), value) for time, value in clocks[name]]
        falls[name] = next(time for (time, value), (_, after) in zip(points, points[1:])
                           if value == "{vdd}" and after == "0" and time > 10)
    assert falls["TE"] < falls["T"] and falls["CP"] < falls["C"]


def test_the_plan_takes_the_bit_offsets_of_the_bench():
    bench = intbench.settings("integrator2")
    assert intbench.planned(bench, 0.5, 0) == pytest.approx(intbench.step(bench, 0.5, 0) + 5.3e-3)
    assert intbench.planned(bench, 0.5, 1) == pytest.approx(intbench.step(bench, 0.5, 1))
    # with the offset that the plan takes left out, the same bits walk the state by about 2.6 mV a period
    cycles = intbench.sequence(bench)
    drift = sum(5.3e-3 for _, bit in cycles if bit == 0)
    assert drift > 0.15
    assert intbench.judged(bench).tolist() == list(range(1, len(cycles) - 1))


def test_deck_writes_a_raw_file_with_the_far_plate():
    text = intbench.render("integrator2")
    assert "write integrator2.raw v(out) v(sum) v(vin) v(xdut.far)" in text
    assert "wrdata" not in text


# post script

def record(bench, gain=1.0, leak=0.0, feedthrough=0.0, memory=0.0, tail=0.0, transition=0.0, settle=0.0,
           bump=0.0, far=(0.0, 0.0), amplifier=(0.0, 0.0), square=0.0):
    """A made-up run: each transfer moves the state by gain x ideal - leak x (state - mid) plus the named terms
    in volts at the output (memory and transition as fractions of the DAC's step for one bit, feedthrough of the
    input's move, tail of the previous ideal step), and bump on transfer 20; the last transfer reaches its final
    value settle later than a normal one. The far plate sits at its reset level plus far[0] after a transfer to
    VREFP and far[1] after one to VREFN."""
    reads, (normal_end, long_end), stop = intbench.times(bench)
    cycles = intbench.sequence(bench)
    time = np.arange(0.0, stop, 0.5) * 1e-9
    out = np.full_like(time, bench["mid"])
    plate = np.full_like(time, bench["dac_mid"])
    moves = np.diff(intbench.input_at(bench, reads))
    unit = intpost.dac_step(bench)
    state, previous, last = bench["mid"], 1.0, 0.0
    for index, (level, bit) in enumerate(cycles):
        begin = (index * intbench.PERIOD + 52.0) * 1e-9
        sign = 2.0 * bit - 1
        ideal = intbench.step(bench, level, bit)
        step = (gain * ideal - leak * (state - bench["mid"]) + feedthrough * moves[index]
                + memory * unit * previous + tail * last + transition * unit * sign * previous
                + amplifier[0] * ideal * (state - bench["mid"]) + amplifier[1] * ideal ** 2
                + square * (level - bench["reference"]) ** 2
                + (bump if index == 20 else 0.0))
        new = state + step
        if index == len(cycles) - 1:
            out[time >= begin] = new - settle * step
            out[time >= normal_end * 1e-9 + 1e-9] = new
        else:
            out[time >= begin] = new
        plate[time >= begin + 48e-9] = bench["dac_mid"] + (far[0] if bit else far[1])
        state, previous, last = new, sign, ideal
    vin = intbench.input_at(bench, time * 1e9)
    return time, out, vin, plate


def read_back(bench, **terms):
    time, out, _, plate = record(bench, **terms)
    return intpost.figures(time, out, bench), time, plate


def test_a_perfect_integrator_reads_zero_for_every_term():
    bench = intbench.settings("integrator1")
    found, _, _ = read_back(bench)
    for name in ("gain_error_pct", "leak_pct", "feedthrough_pct", "memory_pct", "tail_pct", "transition_pct",
                 "offset_high_mv", "offset_low_mv"):
        assert found[name] == pytest.approx(0, abs=1e-6), name
    assert found["nonlinearity_uv"] == pytest.approx(0, abs=1e-3)
    assert found["transfers"] >= 64


@pytest.mark.parametrize("name", ["integrator1", "integrator2"])
def test_each_named_term_is_read_back(name):
    bench = intbench.settings(name)
    found, _, _ = read_back(bench, gain=0.98, leak=0.003, feedthrough=-0.0032, memory=0.0011, tail=0.0005,
                            transition=-0.0004, settle=0.004)
    assert found["gain_error_pct"] == pytest.approx(-2.0, abs=1e-4)
    assert found["leak_pct"] == pytest.approx(0.3, abs=1e-4)
    assert found["feedthrough_pct"] == pytest.approx(-0.32, abs=1e-4)
    assert found["memory_pct"] == pytest.approx(0.11, abs=1e-4)
    assert found["tail_pct"] == pytest.approx(0.05, abs=1e-4)
    assert found["transition_pct"] == pytest.approx(-0.04, abs=1e-4)
    assert found["settling_pct"] == pytest.approx(0.4, rel=1e-3)
    assert found["nonlinearity_uv"] == pytest.approx(0, abs=1e-3)


def test_memory_by_hand_in_volts():
    bench = intbench.settings("integrator1")
    caps = system.design()["caps"]
    # 0.11% of Cdac1 x 0.48 V / Cf1 is 106 uV at the output
    assert abs(intpost.dac_step(bench)) * 0.0011 == pytest.approx(caps["cdac1"] * 0.48 / caps["cf1"] * 0.0011,
                                                                   rel=0.003)
    assert abs(intpost.dac_step(bench)) * 0.0011 == pytest.approx(106e-6, rel=0.05)


def test_the_committed_fit_counts_linear_memory_as_nonlinearity():
    bench = intbench.settings("integrator1")
    found, _, _ = read_back(bench, memory=0.002, feedthrough=-0.003)
    assert found["nonlinearity_uv"] == pytest.approx(0, abs=1e-3)
    assert found["nonlinearity_committed_uv"] > 100


def test_one_odd_transfer_is_the_nonlinearity_referred_to_the_input():
    bench = intbench.settings("integrator1")
    found, _, _ = read_back(bench, bump=10e-6)
    # a 10 uV bump is spread over the fit; its largest part, referred through Cf / Cs, is near 10 uV x 6.25
    assert 40 < found["nonlinearity_uv"] < 10e-6 * bench["cf"] / bench["cs"] * 1e6 + 1e-6


def test_the_amplifier_terms_are_not_taken_up_by_the_transition():
    bench = intbench.settings("integrator1")
    # at ss 125 C the step squared loses about 0.009 of the step per volt of step
    found, _, _ = read_back(bench, amplifier=(0.001, -0.009))
    assert found["step_square_pct_v"] == pytest.approx(-0.9, abs=1e-4)
    assert found["step_state_pct_v"] == pytest.approx(0.1, abs=1e-4)
    assert found["transition_pct"] == pytest.approx(0, abs=1e-6)
    assert found["nonlinearity_rest_uv"] == pytest.approx(0, abs=1e-3)
    # the step squared stays in the nonlinearity: 0.009 x (0.16 V)^2 is 230 uV at the output at most, a large
    # part of which no linear term takes
    assert 200 < found["nonlinearity_uv"] < 0.009 * 0.17 ** 2 * bench["cf"] / bench["cs"] * 1e6


def test_the_input_square_is_read_at_the_input_and_not_as_a_transition():
    bench = intbench.settings("integrator1")
    # -0.00067 V at the output per V^2 of input, as integrator1 reads at ff 125 C, is -0.42% per volt at the input
    found, _, _ = read_back(bench, square=-0.00067)
    assert found["input_square_pct_v"] == pytest.approx(-0.00067 * bench["cf"] / bench["cs"] * 100, rel=1e-6)
    assert found["input_square_pct_v"] == pytest.approx(-0.42, abs=0.01)
    assert found["transition_pct"] == pytest.approx(0, abs=1e-6)
    assert found["input_cube_pct_v2"] == pytest.approx(0, abs=1e-6)


def test_standard_error_names_by_unit():
    assert intpost.error_name("gain_error_pct") == "gain_error_se_pct"
    assert intpost.error_name("offset_low_mv") == "offset_low_se_mv"
    assert intpost.error_name("step_square_pct_v") == "step_square_se_pct_v"
    assert intpost.error_name("input_cube_pct_v2") == "input_cube_se_pct_v2"
    with pytest.raises(ValueError, match="no unit"):
        intpost.error_name("swing_v")


def test_a_transition_term_is_nonlinearity_to_the_linear_fit():
    bench = intbench.settings("integrator1")
    found, _, _ = read_back(bench, transition=0.001)
    assert found["nonlinearity_uv"] == pytest.approx(0, abs=1e-3)
    assert found["nonlinearity_linear_uv"] > 50


# second opinions

CELLS = """* made-up extraction
.subckt integrator2 VDD VSS IN SUM OUT
C1 IN SUM 0.5f
C2 a SUM 3.0e-15
C3 SUM__2 a__1 {extra}
C4 IN OUT 9f
C5 b SUM 30f
X7 SUM OUT cap_cmim l=8.55u w=10.5u
.ends
.subckt integrator1 VDD VSS TOP SUM
C1 TOP SUM 0.2f
.ends
"""


def write_cells(folder, extra="0"):
    path = folder / "cells.spice"
    path.write_text(CELLS.format(extra=extra))
    return path


def test_coupling_sums_the_input_nets_to_sum_only(tmp_path):
    path = write_cells(tmp_path, extra="0.25f")
    assert intpost.coupling(path, "integrator2", intpost.INPUT_NETS["integrator2"]) == pytest.approx(3.75e-15)
    assert intpost.coupling(path, "integrator1", intpost.INPUT_NETS["integrator1"]) == pytest.approx(0.2e-15)


def test_coupling_refuses_missing_and_garbled_netlists(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        intpost.coupling(tmp_path / "cells.spice", "integrator2", ["IN"])
    path = write_cells(tmp_path)
    with pytest.raises(MeasureError, match="no subcircuit"):
        intpost.coupling(path, "integrator3", ["IN"])
    write_cells(tmp_path, extra="3.0x")
    with pytest.raises(MeasureError, match="unknown unit"):
        intpost.coupling(path, "integrator2", ["A"])
    write_cells(tmp_path, extra="three")
    with pytest.raises(MeasureError, match="cannot parse"):
        intpost.coupling(path, "integrator2", ["A"])


def test_feedthrough_by_hand_from_the_coupling(tmp_path):
    bench = intbench.settings("integrator2")
    path = write_cells(tmp_path, extra="0")
    found, time, plate = read_back(bench)
    opinion = intpost.second_opinion(found, bench, path, time, plate)
    # 3.5 fF over Cf2 of 1089 fF
    assert opinion["feedthrough_extracted_pct"] == pytest.approx(-3.5 / 1089.2 * 100, rel=0.003)


@pytest.mark.parametrize("factor, agrees", [(1.0, 1.0), (1.25, 1.0), (0.75, 1.0), (2.0, 0.0), (-1.0, 0.0),
                                            (1.35, 0.0), (0.65, 0.0)])
def test_feedthrough_is_held_to_the_extracted_coupling(tmp_path, factor, agrees):
    bench = intbench.settings("integrator2")
    path = write_cells(tmp_path, extra="0")
    expected = -3.5e-15 / bench["cf"]
    found, time, plate = read_back(bench, feedthrough=factor * expected)
    assert intpost.second_opinion(found, bench, path, time, plate)["feedthrough_agrees"] == agrees


@pytest.mark.parametrize("factor, agrees", [(1.0, 1.0), (1.25, 1.0), (0.75, 1.0), (2.0, 0.0), (-1.0, 0.0),
                                            (1.35, 0.0), (0.65, 0.0)])
def test_memory_is_held_to_the_far_plate(tmp_path, factor, agrees):
    bench = intbench.settings("integrator1")
    path = write_cells(tmp_path)
    span = bench["levels"]["VREFP"] - bench["levels"]["VREFN"]
    # the far plate left 0.48 mV above its level after VREFP and 0.48 mV below after VREFN: -0.1% of 0.96 V
    far = (0.48e-3, -0.48e-3)
    expected = -100 * (far[0] - far[1]) / span / 100
    found, time, plate = read_back(bench, memory=factor * expected, far=far)
    opinion = intpost.second_opinion(found, bench, path, time, plate)
    assert opinion["memory_far_pct"] == pytest.approx(-0.1, rel=1e-6)
    assert opinion["far_after_p_uv"] == pytest.approx(480, rel=1e-6)
    assert opinion["memory_agrees"] == agrees


def test_zero_expected_terms_are_held_within_the_fit_spread():
    assert intpost.agrees(0.002, 0.001, 0.0)
    assert not intpost.agrees(0.004, 0.001, 0.0)
    # the larger of the two allowances counts, in either order of size
    assert intpost.agrees(1.25, 0.01, 1.0) and intpost.agrees(1.25, 0.1, 1.0)
    assert not intpost.agrees(1.35, 0.01, 1.0) and intpost.agrees(1.35, 0.2, 1.0)


# records

def write_record(path, bench, **changes):
    time, out, vin, plate = record(bench)
    data = {"time": time, "v(out)": out, "v(sum)": np.full_like(time, bench["levels"]["VX"]), "v(vin)": vin,
            "v(xdut.far)": plate}
    data.update(changes)
    write_raw(path, data)


def test_a_raw_record_is_read_back(tmp_path):
    bench = intbench.settings("integrator2")
    path = tmp_path / "integrator2.raw"
    write_record(path, bench)
    found = intpost.read(path)
    figures = intpost.figures(found["time"], found["out"], bench, found["sum"])
    assert figures["gain_error_pct"] == pytest.approx(0, abs=1e-6)
    assert found["far"][-1] == pytest.approx(bench["dac_mid"])


def test_missing_short_and_garbled_records_fail(tmp_path):
    bench = intbench.settings("integrator1")
    path = tmp_path / "integrator1.raw"
    with pytest.raises(MeasureError, match="missing"):
        intpost.read(path)
    path.write_text("not a raw file\n")
    with pytest.raises(MeasureError, match="cannot read as a raw file|first vector must be time"):
        intpost.read(path)
    time, out, vin, plate = record(bench)
    write_raw(path, {"time": time, "v(out)": out, "v(sum)": out, "v(xdut.far)": plate})
    with pytest.raises(MeasureError, match="no vector v\\(vin\\)"):
        intpost.read(path)
    broken = out.copy()
    broken[7] = np.nan
    write_record(path, bench, **{"v(out)": broken})
    with pytest.raises(MeasureError, match="NaN"):
        intpost.read(path)
    write_record(path, bench, time=time[::-1].copy())
    with pytest.raises(MeasureError, match="time does not increase"):
        intpost.read(path)
    write_raw(path, {"time": time[:5], "v(out)": out[:5], "v(sum)": out[:5], "v(vin)": vin[:5],
                     "v(xdut.far)": plate[:5]})
    with pytest.raises(MeasureError, match="not a waveform"):
        intpost.read(path)


def test_a_record_that_stops_early_fails():
    bench = intbench.settings("integrator1")
    time, out, _, _ = record(bench)
    with pytest.raises(MeasureError, match="not over every read instant"):
        intpost.figures(time[: len(time) // 2], out[: len(time) // 2], bench)


def test_a_fit_that_cannot_tell_its_terms_apart_fails():
    bench = intbench.settings("integrator1")
    time, out, _, _ = record(bench)
    states = np.interp(np.array(intbench.times(bench)[0]) * 1e-9, time, out)
    found, judged = intpost.columns(bench, states)
    found["transition"] = found["memory"].copy()
    with pytest.raises(MeasureError, match="undecided"):
        intpost.fit(found, judged, np.diff(states), intpost.TERMS)


def wobble(bench, time, size):
    """A summing node that sits size above VX through each track phase after a transfer to VREFP and size below
    after one to VREFN, as the amplifier's input transient leaves it at the read."""
    summing = np.full_like(time, bench["levels"]["VX"])
    for index, (_, bit) in enumerate(intbench.sequence(bench)):
        begin = ((index + 1) * intbench.PERIOD) * 1e-9
        inside = (time >= begin) & (time < begin + 50e-9)
        summing[inside] += size if bit else -size
    return summing


def test_the_state_is_read_across_the_feedback_capacitor():
    bench = intbench.settings("integrator1")
    time, out, _, _ = record(bench)
    summing = wobble(bench, time, 70e-6)
    # the amplifier's input moves OUT with it, and leaves the charge on Cf alone
    found = intpost.figures(time, out + summing - bench["levels"]["VX"], bench, summing)
    assert found["memory_pct"] == pytest.approx(0, abs=1e-6)
    alone = intpost.figures(time, out + summing - bench["levels"]["VX"], bench)
    # read from OUT alone the same record has a previous-bit term of 70 uV over 98 mV, about 0.07%
    assert abs(alone["memory_pct"]) == pytest.approx(70e-6 / abs(intpost.dac_step(bench)) * 100, rel=0.05)


def test_strobe_error_is_taken_in_the_strobe_window_only():
    bench = intbench.settings("integrator2")
    time, out, _, _ = record(bench)
    kicked = out.copy()
    window = (time >= 1002.5e-9) & (time <= 1003.5e-9)
    kicked[window] += 5e-3
    later = out.copy()
    later[(time >= 1006e-9) & (time <= 1008e-9)] += 9e-3
    assert intpost.figures(time, kicked, bench)["strobe_error_mv"] == pytest.approx(5, rel=1e-6)
    assert intpost.figures(time, later, bench)["strobe_error_mv"] == pytest.approx(0, abs=1e-9)
    both = kicked.copy()
    both[(time >= 1903e-9) & (time <= 1903.5e-9)] -= 7e-3
    assert intpost.figures(time, both, bench)["strobe_error_mv"] == pytest.approx(7, rel=1e-6)


def test_a_term_left_out_is_neither_fitted_nor_printed():
    bench = intbench.settings("integrator2", move="held")
    time, out, _, _ = record(bench)
    with pytest.raises(MeasureError, match="undecided"):
        intpost.figures(time, out, bench)
    found = intpost.figures(time, out, bench, without=("tail",))
    assert "tail_pct" not in found and found["feedthrough_pct"] == pytest.approx(0, abs=1e-6)
