import pytest
from synthetic import LIMITS

from segprim.studies import crossings


def netlists(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("bootswitch", "cs_array"):
        (folder / f"{name}.spice").write_text(f".subckt {name}\n.ends {name}\n")
    return folder


def figures(passing):
    return {"sfdr_db": 70.0, "residual_uv": 90.0, "vgs_min_ratio": 0.88, "ron_max_ohm": 40.0,
            "clock_current_ua": 6.0, "pass": passing, "seconds": 60.0}


def fake(results):
    def simulate(folder, corner, netlists, vdd, limits):
        outcome = results[corner["name"]]
        if isinstance(outcome, Exception):
            raise outcome
        return corner["name"], outcome
    return simulate


def arguments(tmp_path, *extra):
    return [str(tmp_path / "runs"), "--cells", str(netlists(tmp_path / "cells")), "--limits", str(LIMITS), *extra]


def test_missing_netlist_fails(tmp_path, capsys):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "bootswitch.spice").write_text("")
    with pytest.raises(FileNotFoundError, match="cs_array"):
        crossings.cells(tmp_path / "cells")
    assert crossings.main([str(tmp_path / "runs"), "--cells", str(tmp_path / "cells")]) == 2


def test_garbled_limits_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text("[[spec]\nname = ")
    assert crossings.main([str(tmp_path / "runs"), "--cells", str(netlists(tmp_path / "cells")),
                           "--limits", str(limits)]) == 2


def test_every_crossing_passes(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(crossings, "simulate", fake({corner["name"]: figures(1) for corner in crossings.CROSSINGS}))
    assert crossings.main(arguments(tmp_path)) == 0
    text = (tmp_path / "runs" / "crossings.txt").read_text()
    assert [line.split()[0] for line in text.splitlines()[1:]] == [corner["name"] for corner in crossings.CROSSINGS]


@pytest.mark.parametrize("missed", ["ss_cold", "sf_hot"])
def test_one_missed_crossing_fails(tmp_path, monkeypatch, capsys, missed):
    results = {corner["name"]: figures(1) for corner in crossings.CROSSINGS}
    results[missed] = figures(0)
    monkeypatch.setattr(crossings, "simulate", fake(results))
    assert crossings.main(arguments(tmp_path)) == 1
    assert missed in capsys.readouterr().err


def test_failed_simulation_fails(tmp_path, monkeypatch, capsys):
    results = {corner["name"]: figures(1) for corner in crossings.CORNERS}
    results["ff_hot"] = RuntimeError("ngspice failed on sampler.sp")
    monkeypatch.setattr(crossings, "simulate", fake(results))
    assert crossings.main(arguments(tmp_path, "--corners")) == 1
    assert "ff_hot: ngspice failed" in capsys.readouterr().err
