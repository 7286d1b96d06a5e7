import numpy as np
import pytest
from synthetic import LIMITS, sine_record, write_run

from segprim.sampler import measure
from segprim.studies import characterise


def test_vgs_values_are_read_per_level_in_order(tmp_path):
    drive = [0.97, 0.95, 0.93, 0.96, 0.99] + [0.95] * 32
    folder = write_run(tmp_path / "run", drive=[value * 1.08 for value in drive])
    waves = measure.read_waves(folder / measure.WAVES)
    setup = measure.read_setup(folder / measure.SETUP)
    assert characterise.vgs_values(waves, setup) == pytest.approx(drive[:5], abs=1e-9)


def test_short_form_just_past_a_fifth_below_the_long_form_is_understated():
    assert characterise.understated(79.9, 100.0)
    assert not characterise.understated(80.1, 100.0)
    assert not characterise.understated(120.0, 100.0)


@pytest.mark.parametrize("short, long", [(float("nan"), 50.0), (50.0, 0.0), (-1.0, 50.0)])
def test_understated_refuses_figures_that_are_not(short, long):
    with pytest.raises(measure.MeasureError):
        characterise.understated(short, long)


def test_a_run_folder_is_read_with_its_arrays(tmp_path):
    folder = write_run(tmp_path / "run", ron=(40.0, 41.0, 42.0, 43.0, 44.0))
    found = characterise.read(folder, LIMITS)
    assert found["ron"] == pytest.approx([40.0, 41.0, 42.0, 43.0, 44.0], rel=1e-6)
    assert found["held"].size == 32 and found["cycles"] == 15
    assert found["pass"] in (0, 1)


@pytest.mark.parametrize("sign", [1, -1])
def test_the_peak_of_a_run_is_the_residual_with_its_sign(tmp_path, sign):
    held = sine_record(spurs=[(2, sign * 30e-6), (3, 5e-6)])
    found = characterise.read(write_run(tmp_path / "run", held=held), LIMITS)
    assert abs(found["peak_uv"]) == pytest.approx(found["residual_uv"], rel=1e-9)
    assert np.sign(found["peak_uv"]) == sign


def test_a_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        characterise.read(tmp_path / "absent", LIMITS)
    folder = write_run(tmp_path / "run")
    (folder / measure.WAVES).write_bytes(b"garbled")
    with pytest.raises(measure.MeasureError):
        characterise.read(folder, LIMITS)


def test_the_long_form_is_a_coherent_record():
    long = characterise.FORMS["long"]
    assert long["record"] >= 128 and long["cycles"] % 2 == 1
    assert np.gcd(long["record"], long["cycles"]) == 1
    assert long["levels"][0] == 0.2 and long["levels"][-1] == 1.0


def test_table_marks_an_understated_corner():
    def figures(residual):
        return {"sfdr_db": 80.0, "residual_uv": residual, "vgs_min_ratio": 0.89, "ron_max_ohm": 42.0,
                "peak_phase": 90.0, "peak_uv": residual, "seconds": 20.0}

    corners = [{"name": "tt"}, {"name": "ff_hot"}]
    results = {("tt", "short"): figures(49.0), ("tt", "long"): figures(50.0),
               ("ff_hot", "short"): figures(35.0), ("ff_hot", "long"): figures(51.0)}
    lines = characterise.table(corners, results).splitlines()
    assert lines[2].endswith("within 20%")
    assert lines[4].endswith("understated")
