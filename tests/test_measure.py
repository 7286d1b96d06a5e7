import math

import numpy as np
import pytest
from synthetic import LIMITS, sine_record, write_raw, write_run

from segprim.sampler import measure
from segprim.sampler.measure import MeasureError

AMPLITUDE = 0.4


@pytest.fixture
def run_folder(tmp_path):
    def build(**options):
        return write_run(tmp_path / "run", **options)

    return build


def figures(folder):
    return measure.figures(folder, LIMITS)


def spur_for(sfdr):
    return AMPLITUDE * 10 ** (-sfdr / 20)


# sfdr and residual by hand

def test_sfdr_and_residual_by_hand():
    second = 1e-4
    held = sine_record(AMPLITUDE, spurs=[(2, second)], offset=-0.05)
    assert measure.sfdr_db(held, 15) == pytest.approx(20 * math.log10(AMPLITUDE / second), abs=1e-6)
    # the cosine peaks at the first sample, and the fit cannot absorb bin 2
    assert measure.residual(held, 15) == pytest.approx(second, rel=1e-6)


def test_residual_of_one_spike():
    record = 32
    for spike in (2e-4, -2e-4):
        held = sine_record(AMPLITUDE, offset=0.1)
        held[7] += spike
        assert measure.residual(held, 15) == pytest.approx(abs(spike) * (1 - 3 / record), rel=1e-6)


def test_sfdr_takes_largest_spur():
    for second, third in ((2e-4, 1e-4), (1e-4, 2e-4)):
        held = sine_record(AMPLITUDE, spurs=[(2, second), (3, third)])
        expected = 20 * math.log10(AMPLITUDE / max(second, third))
        assert measure.sfdr_db(held, 15) == pytest.approx(expected, abs=1e-6)


def test_sfdr_nyquist_bin_is_whole_amplitude():
    record = 32
    spur = 1e-4
    held = sine_record(AMPLITUDE) + spur * np.cos(math.pi * np.arange(record))
    assert measure.sfdr_db(held, 15) == pytest.approx(20 * math.log10(AMPLITUDE / spur), abs=1e-6)


@pytest.mark.parametrize("sfdr, passing", [(65.9, False), (66.1, True)])
def test_sfdr_limit(run_folder, sfdr, passing):
    result = figures(run_folder(held=sine_record(AMPLITUDE, spurs=[(2, spur_for(sfdr))])))
    assert result["sfdr_db"] == pytest.approx(sfdr, abs=0.01)
    # a spur this large breaks the residual row as well, so judge sfdr alone
    assert result["pass"] == 0
    alone = {**result, "residual_uv": 100.0}
    assert measure.passes(alone, measure.read_limits(LIMITS)) is passing


@pytest.mark.parametrize("microvolts, passing", [(149, 1), (151, 0)])
def test_residual_limit(run_folder, microvolts, passing):
    # spur at bin 5 stays far below the sfdr limit
    folder = run_folder(held=sine_record(AMPLITUDE, spurs=[(5, microvolts * 1e-6)]))
    result = figures(folder)
    assert result["residual_uv"] == pytest.approx(microvolts, abs=0.01)
    assert result["pass"] == passing


def test_residual_reads_a_peak_that_falls_between_samples():
    # 32 samples at 15/32 fs put the second harmonic on 16 phases 22.5 degrees apart; one that peaks
    # half-way between two of them reads cos(11.25 degrees) of its size at the samples alone
    record, cycles, second = 32, 15, 1e-4
    angle = 2 * math.pi * cycles * np.arange(record) / record
    held = sine_record(AMPLITUDE, record=record, cycles=cycles) + second * np.cos(2 * angle - math.pi / 16)
    assert measure.sampled_residual(held, cycles) == pytest.approx(second * math.cos(math.pi / 16), rel=1e-6)
    assert measure.residual(held, cycles) == pytest.approx(second, rel=1e-5)


def test_residual_peak_gives_its_sign_and_input_phase():
    record, cycles = 23, 11
    angle = 2 * math.pi * cycles * np.arange(record) / record
    held = sine_record(AMPLITUDE, record=record, cycles=cycles) - 5e-5 * np.cos(2 * (angle - math.radians(40)))
    size, phase = measure.residual_peak(held, cycles)
    assert size == pytest.approx(-5e-5, rel=1e-5)
    assert min(abs(phase - 40), abs(phase - 220)) < 0.11
    shifted = angle - math.radians(25)
    held = sine_record(AMPLITUDE, record=record, cycles=cycles) + 3e-5 * np.cos(3 * shifted) \
        + 1e-5 * np.cos(2 * shifted)
    size, phase = measure.residual_peak(held, cycles)
    assert size == pytest.approx(4e-5, rel=1e-5)
    assert phase == pytest.approx(25, abs=0.11)


@pytest.mark.parametrize("larger, smaller", [(7, 20), (20, 7)])
def test_residual_peak_follows_the_larger_of_two_errors(larger, smaller):
    held = sine_record(AMPLITUDE)
    held[larger] += 30e-6
    held[smaller] -= 20e-6
    size, phase = measure.residual_peak(held, 15)
    # the rebuilt peak may lie a little off the sample, since the fit and the other error tilt it, but
    # within half the 11.25 degrees between samples and no smaller than the error at the sample
    assert size >= measure.sampled_residual(held, 15) > 20e-6
    assert phase == pytest.approx((360 * 15 * larger / 32) % 360, abs=5.625)


def test_rebuilt_error_passes_through_every_sample():
    held = sine_record(AMPLITUDE, spurs=[(2, 4e-5), (3, 1e-5), (7, 2e-6)], offset=0.02)
    held[11] += 3e-6
    samples = 2 * math.pi * 15 * np.arange(32) / 32
    wave = measure.error_wave(held, 15, samples)
    assert np.max(np.abs(wave - (held - measure.fit(held, 15)))) < 1e-15


def test_harmonic_orders_of_a_record():
    orders = measure.harmonic_orders(32, 15)
    # the second harmonic of bin 15 aliases to bin 30, the third to bin 13, the sixteenth to Nyquist
    assert (orders[30], orders[13], orders[15], orders[17], orders[16]) == (2, 3, 1, -1, 16)
    assert sorted(abs(order) for order in measure.harmonic_orders(19, 9)) == sorted([0] + 2 * list(range(1, 10)))


def test_residual_of_a_nyquist_pattern():
    held = sine_record(AMPLITUDE) + 2e-5 * np.cos(math.pi * np.arange(32))
    assert measure.residual(held, 15) == pytest.approx(2e-5, rel=1e-6)


@pytest.mark.parametrize("record, cycles", [(32, 10), (32, 16), (19, 0), (21, 7)])
def test_residual_refuses_a_record_that_is_not_coherent(record, cycles):
    with pytest.raises(MeasureError, match="not a coherent record"):
        measure.residual(np.zeros(record) + np.arange(record) * 1e-6, cycles)


def test_record_must_be_finite():
    held = sine_record(AMPLITUDE)
    held[3] = math.nan
    with pytest.raises(MeasureError, match="NaN"):
        measure.sfdr_db(held, 15)
    with pytest.raises(MeasureError, match="NaN"):
        measure.residual(held, 15)


def test_fundamental_outside_record():
    with pytest.raises(MeasureError, match="outside"):
        measure.sfdr_db(sine_record(AMPLITUDE), 17)


# ron

@pytest.mark.parametrize("worst, passing", [(499.0, 1), (501.0, 0)])
def test_ron_limit(run_folder, worst, passing):
    result = figures(run_folder(ron=(100.0, 120.0, worst, 150.0, 200.0)))
    assert result["ron_max_ohm"] == pytest.approx(worst, abs=1e-3)
    assert result["pass"] == passing


@pytest.mark.parametrize("ron", [(300.0, 100.0, 100.0, 100.0, 200.0), (200.0, 100.0, 100.0, 100.0, 300.0)])
def test_ron_takes_largest(run_folder, ron):
    assert figures(run_folder(ron=ron))["ron_max_ohm"] == pytest.approx(300.0, abs=1e-3)


# vgs

@pytest.mark.parametrize("ratio, passing", [(0.849, 0), (0.851, 1)])
def test_vgs_limit(run_folder, ratio, passing):
    drive = [0.95 * 1.08] * 37
    drive[20] = ratio * 1.08
    result = figures(run_folder(drive=drive))
    assert result["vgs_min_ratio"] == pytest.approx(ratio, abs=1e-6)
    assert result["pass"] == passing


@pytest.mark.parametrize("low, high", [(2, 30), (30, 2)])
def test_vgs_takes_least(run_folder, low, high):
    drive = [1.0] * 37
    drive[low] = 0.90
    drive[high] = 0.95
    assert figures(run_folder(drive=drive))["vgs_min_ratio"] == pytest.approx(0.90 / 1.08, abs=1e-6)


def test_vgs_from_higher_of_input_and_top(tmp_path):
    folder = write_run(tmp_path, ron=(-1000.0, 100.0, 100.0, 100.0, 100.0), drive=[1.0] * 37)
    # top sits 20 mV above the input in the first track phase
    assert figures(folder)["vgs_min_ratio"] == pytest.approx(0.98 / 1.08, abs=1e-6)


def test_vdd_from_environment(tmp_path, monkeypatch):
    columns = ["v(vin)", "v(top)", "v(out)", "v(clk)", "v(xdut.gate)", "charge_supply", "charge_clk", "charge_clkp"]
    folder = write_run(tmp_path, drive=[1.0] * 37, vdd=1.2, columns=columns)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_VDD"):
        figures(folder)
    monkeypatch.setenv("SIGNOFF_VDD", "1.25")
    assert figures(folder)["vgs_min_ratio"] == pytest.approx(1.0 / 1.25, abs=1e-9)


# clock current

def test_clock_current_by_hand(tmp_path):
    folder = write_run(tmp_path, supply_current=0.8e-6, clock_charge=60e-15, phase_charge=25e-15)
    expected = 0.8 + (60e-15 + 25e-15) / 100e-9 * 1e6
    assert figures(folder)["clock_current_ua"] == pytest.approx(expected, rel=1e-6)


# broken runs

def test_missing_files(tmp_path):
    folder = write_run(tmp_path / "run")
    (folder / measure.WAVES).unlink()
    with pytest.raises(MeasureError, match="missing"):
        figures(folder)
    folder = write_run(tmp_path / "again")
    (folder / "setup.txt").unlink()
    with pytest.raises(MeasureError, match="missing"):
        figures(folder)


@pytest.mark.parametrize("column", ["v(out)", "v(xdut.gate)", "v(top)", "charge_clkp", "v(clk)"])
def test_missing_vector(tmp_path, column):
    names = ["v(vin)", "v(top)", "v(out)", "v(vdd)", "v(clk)", "v(xdut.gate)", "charge_supply", "charge_clk", "charge_clkp"]
    folder = write_run(tmp_path, columns=[name for name in names if name != column])
    with pytest.raises(MeasureError, match=r"missing"):
        figures(folder)


def rewrite(folder, change, **options):
    path = folder / measure.WAVES
    waves = measure.read_waves(path)
    change(waves)
    write_raw(path, waves, **options)


def test_garbled_header(tmp_path):
    folder = write_run(tmp_path)
    path = folder / measure.WAVES
    path.write_bytes(path.read_bytes().replace(b"No. Variables: 10", b"No. Variables: ten", 1))
    with pytest.raises(MeasureError, match="cannot read"):
        figures(folder)


def test_garbage_in_place_of_a_raw_file(tmp_path):
    folder = write_run(tmp_path)
    (folder / measure.WAVES).write_bytes(b"time v(vin)\n0 0.6\n1e-9 0.6\n")
    with pytest.raises(MeasureError):
        figures(folder)


def test_truncated_raw_file(tmp_path):
    folder = write_run(tmp_path)
    path = folder / measure.WAVES
    data = path.read_bytes()
    path.write_bytes(data[: len(data) - 1000])
    with pytest.raises(MeasureError, match="cannot read"):
        figures(folder)


def test_header_count_differs_from_data(tmp_path):
    folder = write_run(tmp_path)
    rewrite(folder, lambda waves: None, points=7000)
    with pytest.raises(MeasureError):
        figures(folder)


def test_nan_in_waves(tmp_path):
    folder = write_run(tmp_path)
    rewrite(folder, lambda waves: np.put(waves["v(top)"], 200, math.nan))
    with pytest.raises(MeasureError, match="NaN"):
        figures(folder)


def test_time_must_increase(tmp_path):
    folder = write_run(tmp_path)
    rewrite(folder, lambda waves: np.put(waves["time"], 300, waves["time"][299]))
    with pytest.raises(MeasureError, match="does not increase"):
        figures(folder)


def test_short_record(tmp_path):
    folder = write_run(tmp_path)
    path = folder / measure.WAVES
    waves = measure.read_waves(path)
    half = waves["time"].size // 2
    write_raw(path, {name: values[:half] for name, values in waves.items()})
    with pytest.raises(MeasureError, match="record ends"):
        figures(folder)


def test_record_length_differs_from_setup(tmp_path):
    folder = write_run(tmp_path)
    text = (folder / "setup.txt").read_text().replace("record 32", "record 33")
    (folder / "setup.txt").write_text(text)
    with pytest.raises(MeasureError, match="record ends"):
        figures(folder)


def test_garbled_setup(tmp_path):
    folder = write_run(tmp_path)
    (folder / "setup.txt").write_text((folder / "setup.txt").read_text().replace("cycles 15", "cycles fifteen"))
    with pytest.raises(MeasureError, match="cannot parse"):
        figures(folder)
    (folder / "setup.txt").write_text((folder / "setup.txt").read_text().replace("cycles fifteen\n", ""))
    with pytest.raises(MeasureError, match="lacks cycles"):
        figures(folder)


def test_timing_mismatch(tmp_path):
    folder = write_run(tmp_path, setup={"early": 2e-9})
    (folder / "setup.txt").write_text((folder / "setup.txt").read_text().replace("settle 1e-08", "settle -6e-08"))
    with pytest.raises(MeasureError, match="CLK"):
        figures(folder)


# limits

def test_limits_by_row_name():
    limits = measure.read_limits(LIMITS)
    assert limits == {"sfdr": ("min", 66.0), "ron": ("max", 500.0), "vgs": ("min", 0.85), "residual": ("max", 150.0)}


def stretch_under(name, text):
    return text.replace(f'name = "{name}"\n', f'name = "{name}"\nstretch = true\n', 1)


@pytest.mark.parametrize("name", ["sfdr", "ron", "vgs", "residual"])
def test_stretch_row_refused(tmp_path, name):
    path = tmp_path / "limits.toml"
    path.write_text(stretch_under(name, LIMITS.read_text()))
    with pytest.raises(MeasureError, match="stretch"):
        measure.read_limits(path)


def test_stretch_sfdr_not_taken_by_figure(tmp_path):
    text = LIMITS.read_text().replace('name = "sfdr"\n', 'name = "sfdr_binding"\n', 1)
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(MeasureError, match="no row named sfdr"):
        measure.read_limits(path)


@pytest.mark.parametrize("name", ["sfdr", "ron", "vgs", "residual"])
def test_missing_row(tmp_path, name):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS.read_text().replace(f'name = "{name}"\n', 'name = "other"\n', 1))
    with pytest.raises(MeasureError, match=f"no row named {name}"):
        measure.read_limits(path)


def test_missing_or_garbled_limits(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.read_limits(tmp_path / "none.toml")
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]\nname = ")
    with pytest.raises(MeasureError):
        measure.read_limits(path)


def test_passes_bounds():
    limits = measure.read_limits(LIMITS)
    good = {"sfdr_db": 66.0, "ron_max_ohm": 500.0, "vgs_min_ratio": 0.85, "residual_uv": 150.0}
    assert measure.passes(good, limits)
    for key, value in (("sfdr_db", 65.99), ("ron_max_ohm", 500.01), ("vgs_min_ratio", 0.8499), ("residual_uv", 150.01)):
        assert not measure.passes({**good, key: value}, limits)
