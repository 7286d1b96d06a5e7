import pytest
from synthetic import sine_record, write_run

from segprim.sampler.measure import MeasureError
from segprim.studies import harmonics


def test_second_harmonic_at_its_alias():
    # bin 15 of 32: the second harmonic folds to bin 2 and the third to bin 13
    held = sine_record(spurs=((2, 50e-6), (3, 7e-6)))
    assert harmonics.harmonic(held, 15, 2) == pytest.approx(50e-6, rel=1e-6)
    assert harmonics.harmonic(held, 15, 3) == pytest.approx(7e-6, rel=1e-6)


def test_harmonics_in_both_sizes():
    small, large = sine_record(spurs=((2, 10e-6), (3, 90e-6))), sine_record(spurs=((2, 90e-6), (3, 10e-6)))
    assert harmonics.harmonic(small, 15, 2) < harmonics.harmonic(large, 15, 2)
    assert harmonics.harmonic(small, 15, 3) > harmonics.harmonic(large, 15, 3)


@pytest.mark.parametrize("cycles, order", [(16, 2), (0, 2), (8, 4)])
def test_harmonic_off_the_record_fails(cycles, order):
    with pytest.raises(MeasureError):
        harmonics.harmonic(sine_record(), cycles, order)


def test_run_folder(tmp_path):
    write_run(tmp_path, held=sine_record(spurs=((2, 40e-6),)))
    assert harmonics.read(tmp_path)[2] == pytest.approx(40e-6, rel=1e-3)


def test_missing_run_fails(tmp_path, capsys):
    assert harmonics.main([str(tmp_path)]) == 1
    assert str(tmp_path) in capsys.readouterr().err
