import pytest

from segprim.sampler import bench
from segprim.studies import forms, montecarlo
from segprim.studies.montecarlo import SampleError

COMMITTED = {"sfdr_db": 78.39, "residual_uv": 49.86, "vgs_min_ratio": 0.895958, "ron_max_ohm": 41.3315}


def moved(**changes):
    return {**COMMITTED, "sampled_residual_uv": COMMITTED["residual_uv"], **changes}


# bounds of a form against the committed form and the long form

@pytest.mark.parametrize("figure, value, missed", [
    ("sfdr_db", 78.39 + 0.299, False), ("sfdr_db", 78.39 + 0.301, True),
    ("residual_uv", 49.86 * 0.981, False), ("residual_uv", 49.86 * 0.979, True),
    ("vgs_min_ratio", 0.895958 + 2.9e-4, False), ("vgs_min_ratio", 0.895958 + 3.1e-4, True),
    ("ron_max_ohm", 41.3315 - 0.029, False), ("ron_max_ohm", 41.3315 - 0.031, True),
])
def test_each_bound_just_inside_and_just_past(figure, value, missed):
    assert forms.misses(moved(**{figure: value}), COMMITTED) == ([figure] if missed else [])


def test_a_form_may_read_on_the_strict_side_by_any_amount():
    found = moved(sfdr_db=70.0, residual_uv=80.0, vgs_min_ratio=0.85, ron_max_ohm=60.0)
    assert forms.misses(found, COMMITTED) == []


@pytest.mark.parametrize("broken", [{"residual_uv": 0.0}, {"sfdr_db": float("nan")}, {"ron_max_ohm": None}])
def test_a_garbled_reference_is_refused(broken):
    reference = {**COMMITTED, **broken}
    with pytest.raises(SampleError, match="not a figure"):
        forms.misses(moved(), reference)
    with pytest.raises(SampleError, match="not a figure"):
        forms.misses(moved(), {key: value for key, value in COMMITTED.items() if key not in broken})


# the study on stand-in runs

def study_with(tmp_path, monkeypatch, figures, names=("n19",), points=(("tt", 1), ("tt", 2), ("tt", None)),
               reference=None, long_points=()):
    ran = []

    def simulate(seed, corner, netlists, work, settings, limits, form=None):
        name = next(key for key, value in forms.FORMS.items() if value == form)
        ran.append((name, corner["name"], seed))
        return {"seed": seed, "corner": corner["name"], "settings": bench.settings_of(), "form": montecarlo.form_of(form),
                "status": "ok", "seconds": 10.0 if name == "long" else 5.0,
                "figures": figures.get((name, corner["name"], seed), moved())}

    monkeypatch.setattr(montecarlo, "simulate", simulate)
    reference = reference or {point: COMMITTED for point in points}
    text = forms.study(tmp_path, list(names), list(points), {}, 2, reference, long_points=long_points)
    summary = {line.split()[0]: line for line in text.splitlines()[-len(names):]}
    return text, summary, ran


def test_the_long_form_runs_once_at_each_nominal_corner(tmp_path, monkeypatch):
    _, summary, ran = study_with(tmp_path, monkeypatch, {}, names=("n19", "n23"))
    assert sorted(ran, key=str) == sorted([(name, "tt", seed) for name in ("n19", "n23") for seed in (1, 2, None)]
                                          + [("long", "tt", None)], key=str)
    assert " within;" in summary["n19"] and "19 samples at 9/19 fs, 5 levels" in summary["n19"]


@pytest.mark.parametrize("first, second", [(0.99, 0.97), (0.97, 0.99)])
def test_the_lowest_residual_is_taken_in_either_order(tmp_path, monkeypatch, first, second):
    figures = {("n19", "tt", 1): moved(residual_uv=49.86 * first), ("n19", "tt", 2): moved(residual_uv=49.86 * second)}
    _, summary, _ = study_with(tmp_path, monkeypatch, figures)
    assert summary["n19"].split()[6] == "-3.00%"
    assert "tt_sample_" + ("2" if second < first else "1") + " residual_uv against the committed form" in summary["n19"]


def test_a_form_is_held_against_the_long_form_at_the_nominal_corner(tmp_path, monkeypatch):
    figures = {("long", "tt", None): moved(residual_uv=52.0)}
    _, summary, _ = study_with(tmp_path, monkeypatch, figures)
    assert "tt residual_uv against the long form" in summary["n19"]
    assert summary["n19"].split()[7] == "-4.12%"
    figures = {("long", "tt", None): moved(residual_uv=50.8)}
    _, summary, _ = study_with(tmp_path / "again", monkeypatch, figures)
    assert " within;" in summary["n19"]


def test_the_long_form_also_runs_at_the_named_mismatch_runs(tmp_path, monkeypatch):
    figures = {("long", "tt", 2): moved(residual_uv=49.86 * 1.05)}
    _, summary, ran = study_with(tmp_path, monkeypatch, figures, long_points=[("tt", 2)])
    assert ("long", "tt", 2) in ran and ("long", "tt", 1) not in ran
    assert "tt_sample_2 residual_uv against the long form" in summary["n19"]
    with pytest.raises(SampleError, match="does not run"):
        study_with(tmp_path, monkeypatch, {}, long_points=[("tt", 3)])
    assert forms.long_point("ff_hot:40") == ("ff_hot", 40)
    for text in ("ff_hot", "ff_hot:0", "ff_hot:x"):
        with pytest.raises(SampleError, match="not a mismatch run"):
            forms.long_point(text)


def test_the_study_refuses_missing_references_and_failed_runs(tmp_path, monkeypatch):
    with pytest.raises(SampleError, match="no reference figures for tt_sample_2"):
        study_with(tmp_path, monkeypatch, {}, reference={("tt", 1): COMMITTED, ("tt", None): COMMITTED})
    with pytest.raises(SampleError, match="no corner nocorner"):
        study_with(tmp_path, monkeypatch, {}, points=[("nocorner", 1)], reference={("nocorner", 1): COMMITTED})
    monkeypatch.setattr(montecarlo, "simulate", lambda *arguments, **options: {
        "status": "failed", "reason": "ngspice failed on sampler.sp"})
    with pytest.raises(SampleError, match="ngspice failed"):
        forms.study(tmp_path, ["n19"], [("tt", 1)], {}, 1, {("tt", 1): COMMITTED})


def test_a_resumed_study_reruns_only_what_is_missing(tmp_path, monkeypatch):
    study_with(tmp_path, monkeypatch, {})
    (tmp_path / "n19" / "tt_sample_2" / "record.json").unlink()
    (tmp_path / "long" / "tt" / "record.json").write_text("{garbled")
    _, _, ran = study_with(tmp_path, monkeypatch, {})
    assert sorted(ran, key=str) == sorted([("n19", "tt", 2), ("long", "tt", None)], key=str)


def test_every_candidate_is_a_coherent_record_near_half_the_rate():
    for name, form in forms.CANDIDATES.items():
        assert set(form) == set(montecarlo.FORM_KEYS), name
        assert form["cycles"] % 2 == 1 and 0.43 < form["cycles"] / form["record"] < 0.5, name
    assert forms.FORMS["long"]["record"] == 128


def test_unknown_forms_are_refused(capsys):
    assert forms.main(["build/nowhere", "--forms", "n17"]) == 1
    assert "no form n17" in capsys.readouterr().err
