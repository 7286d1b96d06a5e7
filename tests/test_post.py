import os
import subprocess
import sys

import pytest
from synthetic import LIMITS, ROOT, sine_record, write_run

FIGURES = ["sfdr_db", "residual_uv", "vgs_min_ratio", "ron_max_ohm", "clock_current_ua", "pass"]


def post(*arguments, environment=None):
    return subprocess.run(
        [sys.executable, "-m", "segprim.sampler.post", *map(str, arguments)],
        cwd=ROOT,
        env={**os.environ, **(environment or {})},
        capture_output=True,
        text=True,
    )


def parse(output):
    figures = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def test_prints_six_figures(tmp_path):
    folder = write_run(tmp_path, held=sine_record(0.4, spurs=[(2, 1e-4)]), ron=(90.0, 100.0, 110.0, 120.0, 130.0))
    result = post(folder)
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == FIGURES
    figures = parse(result.stdout)
    assert figures["sfdr_db"] == pytest.approx(72.04, abs=0.01)
    assert figures["residual_uv"] == pytest.approx(100.0, abs=0.01)
    assert figures["ron_max_ohm"] == pytest.approx(130.0, abs=0.01)
    assert figures["vgs_min_ratio"] == pytest.approx(0.95, abs=1e-6)
    assert figures["clock_current_ua"] == pytest.approx(1.7, abs=1e-4)
    assert figures["pass"] == 1


def test_run_folder_from_environment(tmp_path):
    folder = write_run(tmp_path, ron=(501.0, 100.0, 100.0, 100.0, 100.0))
    result = post(environment={"SIGNOFF_DIR": str(folder)})
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["pass"] == 0


def test_no_folder(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run(
        [sys.executable, "-m", "segprim.sampler.post"], cwd=ROOT, env=environment, capture_output=True, text=True
    )
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_waves(tmp_path):
    folder = write_run(tmp_path)
    (folder / "waves.raw").unlink()
    result = post(folder)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "waves.raw" in result.stderr


def test_truncated_waves(tmp_path):
    folder = write_run(tmp_path)
    path = folder / "waves.raw"
    path.write_bytes(path.read_bytes()[:-8])
    result = post(folder)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_limits(tmp_path):
    result = post(write_run(tmp_path), "--limits", tmp_path / "none.toml")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "limits" in result.stderr


def test_stretch_sfdr_refused(tmp_path):
    limits = tmp_path / "limits.toml"
    text = LIMITS.read_text()
    text = text.replace('name = "sfdr"\n', 'name = "sfdr_old"\n', 1).replace('name = "sfdr_stretch"', 'name = "sfdr"')
    limits.write_text(text)
    result = post(write_run(tmp_path / "run"), "--limits", limits)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "stretch" in result.stderr
