import json
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
BUILDER = os.path.join(ROOT, "tests", "ringlayouts.py")

PTAP = {"kind": "ptap"}
NMOS = {"kind": "nmos", "x": 3.0, "y": 3.0}


@pytest.fixture(scope="module", autouse=True)
def klayout_python():
    # the project venv has no klayout, so the check and the layouts run under the EDA interpreter
    found = shutil.which(PYTHON)
    assert found, f"PYTHON_EXE={PYTHON} is not on this machine, and the ring check needs its klayout module"
    result = subprocess.run([found, "-c", "import klayout.db"], capture_output=True, text=True)
    assert result.returncode == 0, f"{PYTHON} cannot import klayout.db: {result.stderr}"


def layout(folder, name, items, cell=None):
    path = os.path.join(folder, f"{name}.gds")
    spec = {"items": items, "cell": cell or name}
    subprocess.run([PYTHON, BUILDER, path, json.dumps(spec)], check=True)
    return path


def check(*arguments):
    result = subprocess.run([PYTHON, "-m", "segprim.checks.rings", *arguments], cwd=ROOT, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def test_closed_ring_passes(tmp_path):
    code, text = check(layout(tmp_path, "closed", [PTAP, NMOS]))
    assert code == 0, text
    assert "Activ closed, Cont closed, Metal1 closed, width 0.300 um, 1 gates inside" in text
    assert text.rstrip().endswith("RINGS PASS")


@pytest.mark.parametrize("layer", ["Activ", "Metal1"])
def test_one_grid_step_gap_fails(tmp_path, layer):
    ring = dict(PTAP, gap={"layer": layer, "width": 0.005})
    code, text = check(layout(tmp_path, "gap", [ring, NMOS]))
    assert code != 0
    assert f"{layer} open" in text and f"open ring, ptap at 0.000, 0.000 um, gap in {layer}" in text
    assert text.rstrip().endswith("RINGS FAIL")


@pytest.mark.parametrize("shift, closed", [(0.005, True), (0.0, False)])
def test_contact_row_one_grid_step(tmp_path, shift, closed):
    # a missing contact leaves a space of 0.52 um, which holds one more contact; 5 nm less does not
    ring = dict(PTAP, missing_contact={"x": 0.15 + 5 * 0.34, "shift": shift})
    code, text = check(layout(tmp_path, "row", [ring, NMOS]))
    assert ("Cont closed" in text) is closed, text
    assert (code == 0) is closed
    if not closed:
        assert "gap in Cont" in text


def test_missing_corner_fails(tmp_path):
    ring = dict(PTAP, corner=True)
    code, text = check(layout(tmp_path, "corner", [ring, NMOS]))
    assert code != 0
    # the contacts beside the missing corner are 0.25 um apart diagonally, so the row itself stays closed
    assert "Activ open, Cont closed, Metal1 open" in text
    assert "open ring, ptap" in text


@pytest.mark.parametrize("reverse", [False, True])
def test_two_rings_in_both_orders(tmp_path, reverse):
    items = [PTAP, NMOS, {"kind": "ntap", "x": 10.0}, {"kind": "pmos", "x": 13.0, "y": 3.0}]
    code, text = check(layout(tmp_path, "two", items[::-1] if reverse else items))
    assert code == 0, text
    lines = text.splitlines()
    assert lines[0].startswith("two: 2 rings, smallest width 0.300 um, 1 nmos and 1 pmos gates")
    assert lines[1].startswith("  ntap ring (10.000, 0.000) to (17.100, 7.100) um: Activ closed")
    assert lines[2].startswith("  ptap ring (0.000, 0.000) to (7.100, 7.100) um: Activ closed")


@pytest.mark.parametrize("reverse", [False, True])
def test_two_rings_one_open_in_both_orders(tmp_path, reverse):
    items = [dict(PTAP, gap={"layer": "Metal1", "width": 0.005}), dict(PTAP, x=10.0)]
    code, text = check(layout(tmp_path, "two", items[::-1] if reverse else items))
    assert code != 0
    assert text.count("FAIL open ring") == 1
    assert "open ring, ptap at 0.000, 0.000 um, gap in Metal1" in text


def test_unguarded_device_and_listed_miss(tmp_path):
    path = layout(tmp_path, "bare", [PTAP, {"kind": "nmos", "x": 9.0, "y": 3.0}])
    code, text = check(path)
    assert code != 0 and "1 nmos gates outside every ptap ring" in text
    code, text = check(path, "--miss", "bare unguarded nmos")
    assert code == 0 and "listed miss: 1 nmos gates" in text


def test_pmos_in_a_well_without_ring_is_unguarded(tmp_path):
    path = layout(tmp_path, "strip", [PTAP, {"kind": "pmos", "x": 3.0, "y": 3.0, "well": True}])
    code, text = check(path)
    assert code != 0 and "1 pmos gates outside every ntap ring" in text


def test_stale_miss_fails(tmp_path):
    code, text = check(layout(tmp_path, "clean", [PTAP, NMOS]), "--miss", "clean unguarded pmos")
    assert code != 0 and "no longer occurs" in text


def test_missing_layout_fails(tmp_path):
    code, text = check(os.path.join(tmp_path, "nothing.gds"))
    assert code != 0 and "missing" in text and "RINGS PASS" not in text


@pytest.mark.parametrize("content", [b"", b"not a layout\n" * 20, "half"])
def test_garbled_layout_fails(tmp_path, content):
    path = os.path.join(tmp_path, "garbled.gds")
    if content == "half":
        whole = open(layout(tmp_path, "whole", [PTAP, NMOS]), "rb").read()
        content = whole[: len(whole) // 2]
    with open(path, "wb") as handle:
        handle.write(content)
    code, text = check(path)
    assert code != 0 and "RINGS PASS" not in text


def test_cell_missing_from_config_fails(tmp_path):
    config = os.path.join(tmp_path, "cells.toml")
    with open(config, "w") as handle:
        handle.write('[[cell]]\nname = "nokit_cell"\n')
    code, text = check("--config", config, "--gds", str(tmp_path))
    assert code != 0 and "nokit_cell" in text and "missing" in text
