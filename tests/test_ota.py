"""The ota: its netlist, the channel router's clash check, the bench's post script on made-up records, and the
hand analysis against the bench on the schematic at tt (second opinion)."""
import math

import pytest

from segprim import sim
from segprim.blocks import channel
from segprim.blocks.channel import Tap
from segprim.modulator import ota, ota_analysis, otabench, otapost
from segprim.sim import MeasureError

TT = {"process": "tt", "cap": "typ", "temp": 27, "vdd": 1.08}


# netlist

def test_schematic_lists_every_device_once_with_its_ports():
    text = ota.schematic()
    assert text.splitlines()[0].startswith("* written by segprim.modulator.ota")
    assert text.splitlines()[1] == ".subckt ota VDD VSS IBIAS INP INN OUT"
    names = [line.split()[0] for line in text.splitlines()[2:-1]]
    assert len(names) == len(set(names))
    devices = [name for name in names if not name.startswith("XC")]
    assert len(devices) == len(ota.devices()) == 23
    assert sum(name.startswith("XC") for name in names) == ota.VARIANTS["ota"][0]
    assert all(" m=" not in line for line in text.splitlines())


@pytest.mark.parametrize("name, hand", [("ota", 1.00e-12), ("ota2", 0.60e-12)])
def test_compensation_capacitance_by_hand(name, hand):
    units, side = ota.VARIANTS[name]
    unit = 1.5 * side * side + 2 * 0.04 * (2 * side)
    assert ota.capacitance(name) == pytest.approx(units * unit * 1e-15)
    assert ota.capacitance(name) == pytest.approx(hand, rel=0.01)


def test_the_two_cells_differ_only_in_compensation():
    one, two = ota.schematic("ota").splitlines(), ota.schematic("ota2").splitlines()
    assert [line for line in one[2:-1] if not line.startswith("XC")] == \
        [line for line in two[2:-1] if not line.startswith("XC")]


# channel router

def clash(one_x, other_x, one_net="A", other_net="B"):
    taps = [Tap(one_net, one_x, 0.0, "Metal2", "lower"), Tap(other_net, other_x, 0.0, "Metal2", "lower")]
    tracks = {"A": 0, "B": 1}
    return channel.conflicts(taps, tracks, lambda index: 5.0 + index)


def test_lines_of_two_nets_just_inside_the_gap_clash_in_both_orders():
    assert clash(1.0, 1.0 + channel.LINE_GAP - 0.01)
    assert clash(1.0 + channel.LINE_GAP - 0.01, 1.0)


def test_lines_just_outside_the_gap_or_of_one_net_at_one_place_do_not_clash():
    assert not clash(1.0, 1.0 + channel.LINE_GAP)
    assert not clash(1.0, 1.0, "A", "A")


def test_landings_of_one_net_keep_their_space_in_both_orders():
    # pads of 0.29 um on one track: Via3 cuts 0.2 um apart at 0.2 um (V3.b is 0.22), a notch of 0.13 um at
    # 0.42 um, clear at 0.51 um
    assert clash(1.0, 1.2, "A", "A") and clash(1.2, 1.0, "A", "A")
    assert clash(1.0, 1.42, "A", "A") and clash(1.42, 1.0, "A", "A")
    assert not clash(1.0, 1.51, "A", "A") and not clash(1.51, 1.0, "A", "A")


def test_a_net_without_a_track_is_refused():
    from segprim.magic import Script
    with pytest.raises(ValueError, match="no track for net C"):
        channel.route(Script("x"), [Tap("C", 0.0, 0.0, "Metal2", "lower")], ["A", "B"], 10.0)


# post script on made-up records

def write_ac(folder, loop, beta=0.5, frequencies=None):
    """An ota_ac.txt for a loop gain function loop(f); OUT = -loop/beta, INN = 1, SUM = -loop."""
    frequencies = frequencies or [10 * 10 ** (index / 40) for index in range(321)]
    lines = []
    for frequency in frequencies:
        value = loop(frequency)
        out, summed = -value / beta, -value
        lines.append(f"{frequency:.9e} {out.real:.9e} {out.imag:.9e} {frequency:.9e} 1 0 "
                     f"{frequency:.9e} {summed.real:.9e} {summed.imag:.9e}")
    (folder / "ota_ac.txt").write_text("\n".join(lines) + "\n")


def two_pole(gain, first, second):
    return lambda f: gain / ((1 + 1j * f / first) * (1 + 1j * f / second))


def test_loop_crossover_and_margin_of_a_two_pole_loop_match_the_formula(tmp_path):
    gain, first, second = 1000.0, 20e3, 40e6
    write_ac(tmp_path, two_pole(gain, first, second))
    found = otapost.ac_figures(otapost.rows(tmp_path / "ota_ac.txt", 9))
    # by hand: |T| = 1 where f = gain first / sqrt(1 + (f / second)^2), solved by iteration
    f = gain * first
    for _ in range(50):
        f = gain * first / math.sqrt(1 + (f / second) ** 2)
    margin = 180 - math.degrees(math.atan(f / first) + math.atan(f / second))
    assert found["loop_mhz"] == pytest.approx(f / 1e6, rel=0.01)
    assert found["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert found["gain_db"] == pytest.approx(20 * math.log10(gain / 0.5), abs=0.01)


def test_the_highest_crossover_is_taken_when_the_loop_gain_rises_back_above_one(tmp_path):
    base = two_pole(1000.0, 20e3, 200e6)
    # a bump above 1 between 30 and 70 MHz, past the first crossing near 20 MHz
    bump = lambda f: base(f) * (1 + 2.5 * math.exp(-((math.log(f) - math.log(50e6)) / 0.3) ** 2))
    write_ac(tmp_path, bump)
    found = otapost.ac_figures(otapost.rows(tmp_path / "ota_ac.txt", 9))
    assert found["loop_mhz"] > 50


def test_a_loop_that_never_crosses_one_fails(tmp_path):
    write_ac(tmp_path, lambda f: complex(5.0, 0.0))
    with pytest.raises(MeasureError, match="never falls through 1"):
        otapost.ac_figures(otapost.rows(tmp_path / "ota_ac.txt", 9))


def test_a_positive_loop_fails(tmp_path):
    write_ac(tmp_path, lambda f: -two_pole(1000.0, 20e3, 40e6)(f))
    with pytest.raises(MeasureError, match="not negative"):
        otapost.ac_figures(otapost.rows(tmp_path / "ota_ac.txt", 9))


def test_missing_short_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        otapost.figures(tmp_path)
    (tmp_path / "bad.txt").write_text("1 2 3\n")
    with pytest.raises(MeasureError, match="3 columns"):
        otapost.rows(tmp_path / "bad.txt", 4)
    (tmp_path / "bad.txt").write_text("1 2 x 4\n")
    with pytest.raises(MeasureError, match="not numeric"):
        otapost.rows(tmp_path / "bad.txt", 4)
    (tmp_path / "bad.txt").write_text("1 2 nan 4\n")
    with pytest.raises(MeasureError, match="not finite"):
        otapost.rows(tmp_path / "bad.txt", 4)
    (tmp_path / "bad.txt").write_text("\n")
    with pytest.raises(MeasureError, match="empty"):
        otapost.rows(tmp_path / "bad.txt", 4)


def sweep(gains, start=0.1, step=0.05):
    levels = [[0, start + index * step, 0, 0.3] for index in range(len(gains))]
    table = [[10, -gain, 0, 10, 1, 0] for gain in gains]
    return levels, table


def test_range_ends_fall_where_the_gain_crosses_half_its_peak():
    # levels 0.1 .. 1.0; the gain is 1000 from 0.25 to 0.85 and 400 outside
    gains = [400, 400, 400] + [1000] * 13 + [400, 400, 400]
    levels, table = sweep(gains)
    found = otapost.range_figures(levels, table, 0.55)
    # half of 1000 is 500, a sixth of the way from 1000 down to 400
    assert found["range_low_v"] == pytest.approx(0.25 - 0.05 / 1.2, abs=1e-9)
    assert found["range_high_v"] == pytest.approx(0.85 + 0.05 / 1.2, abs=1e-9)
    assert found["swing_v"] == pytest.approx(0.3 + 0.05 / 1.2, abs=1e-9)


def test_the_nearer_end_sets_the_swing_in_both_orders():
    low_side = [400, 400, 400, 400] + [1000] * 12 + [400, 400, 400]
    high_side = list(reversed(low_side))
    one = otapost.range_figures(*sweep(low_side), 0.55)
    two = otapost.range_figures(*sweep(high_side), 0.55)
    assert one["swing_v"] == pytest.approx(two["swing_v"])
    assert one["swing_v"] == pytest.approx(min(0.55 - one["range_low_v"], one["range_high_v"] - 0.55))
    assert two["swing_v"] == pytest.approx(min(0.55 - two["range_low_v"], two["range_high_v"] - 0.55))


def test_a_gain_just_below_half_the_peak_ends_the_range_and_just_above_does_not():
    below = [400, 400, 499.9] + [1000] * 13 + [400, 400, 400]
    above = [400, 400, 500.1] + [1000] * 13 + [400, 400, 400]
    assert otapost.range_figures(*sweep(below), 0.55)["range_low_v"] > 0.2
    assert otapost.range_figures(*sweep(above), 0.55)["range_low_v"] < 0.2


def test_a_range_that_the_sweep_does_not_bound_fails():
    with pytest.raises(MeasureError, match="does not bound"):
        otapost.range_figures(*sweep([1000] * 19), 0.55)


def test_a_mid_level_far_below_the_peak_fails():
    gains = [1000] * 5 + [300] * 9 + [1000] * 5
    with pytest.raises(MeasureError, match="below its peak"):
        otapost.range_figures(*sweep(gains), 0.55)


def test_unequal_counts_of_levels_and_gains_fail():
    levels, table = sweep([400] * 3 + [1000] * 13 + [400] * 3)
    with pytest.raises(MeasureError, match="output levels but"):
        otapost.range_figures(levels, table[:-1], 0.55)


def test_levels_of_the_sweep_bracket_the_mid_level():
    bench = otabench.settings()
    shifts = otabench.levels(bench)
    outs = [bench["vx"] + shift for shift in shifts]
    assert min(outs) == pytest.approx(bench["low"]) and max(outs) == pytest.approx(bench["high"])
    with pytest.raises(ValueError):
        otabench.levels({**bench, "low": 0.6})


# second opinion: the hand analysis against the bench, both on the schematic at tt

@pytest.mark.ngspice
def test_hand_gain_and_frequencies_agree_with_the_bench_at_tt(tmp_path):
    cell = tmp_path / "ota.spice"
    cell.write_text(ota.schematic())
    points = ota_analysis.operating_points(tmp_path / "op", cell, TT)
    hand = ota_analysis.figures(points)
    folder = tmp_path / "bench"
    deck = otabench.write(folder, standalone=True, cell=str(cell.resolve()), corner=TT)
    sim.run(deck, folder, output="ota_ac.txt")
    bench = otapost.figures(folder)
    # a factor of two is 6 dB of gain and 100% of a frequency
    assert hand["gain_db"] == pytest.approx(bench["gain_db"], abs=3.0)
    assert hand["ugf_mhz"] == pytest.approx(bench["ugf_mhz"], rel=0.3)
    assert hand["loop_mhz"] == pytest.approx(bench["loop_mhz"], rel=0.3)


@pytest.mark.ngspice
def test_hand_thermal_floor_agrees_with_the_bench_above_the_flicker_corner(tmp_path):
    cell = tmp_path / "ota.spice"
    cell.write_text(ota.schematic())
    points = ota_analysis.operating_points(tmp_path / "op", cell, TT)
    hand = ota_analysis.thermal_floor(points, TT["temp"])
    # the bench's noise from 3 to 4 MHz, where the flicker of these devices has mostly faded
    folder = tmp_path / "bench"
    deck = otabench.write(folder, standalone=True, cell=str(cell.resolve()), corner=TT, band_low=3e6, band_high=4e6)
    sim.run(deck, folder, output="ota_ac.txt")
    text = (folder / "ngspice.log").read_text()
    line = next(line for line in text.splitlines() if line.startswith("noise_uv = "))
    density = float(line.split("=")[1]) * 1e-6 / math.sqrt(1e6)
    # the hand floor leaves out the cascodes and excess noise, so it may read lower, but not by a factor of two
    assert 0.5 < hand / density < 1.0
