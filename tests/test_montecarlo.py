import json
import math
from math import comb

import pytest

from segprim import sim
from segprim.sampler import bench
from segprim.sampler.measure import read_limits
from segprim.studies import montecarlo
from segprim.studies.montecarlo import SampleError

LIMITS = read_limits(montecarlo.LIMITS)
GOOD = {"sfdr_db": 78.3, "ron_max_ohm": 41.8, "vgs_min_ratio": 0.895, "residual_uv": 49.4,
        "clock_current_ua": 3.1, "pass": 1}


def record(seed, status="ok", draw=None, **changes):
    found = {"seed": seed, "corner": "tt", "settings": bench.settings_of(), "form": montecarlo.form_of(),
             "seconds": 20.0, "status": status}
    if status == "ok":
        found["figures"] = {**GOOD, **changes}
        found["drawn"] = {"device": "x0", "delvto_v": draw if draw is not None else 1e-3 * seed}
    else:
        found["reason"] = "ngspice failed on sampler.sp"
    return found


# Clopper-Pearson against the binomial tails, computed here by bisection without scipy

def tail_at_least(total, passed, share):
    return sum(comb(total, count) * share ** count * (1 - share) ** (total - count)
               for count in range(passed, total + 1))


def tail_at_most(total, passed, share):
    return sum(comb(total, count) * share ** count * (1 - share) ** (total - count) for count in range(passed + 1))


def bisect(rising, low=0.0, high=1.0):
    for _ in range(80):
        middle = (low + high) / 2
        low, high = (low, middle) if rising(middle) else (middle, high)
    return (low + high) / 2


def test_interval_at_475_of_500_against_binomial_tails():
    low, high = montecarlo.interval(475, 500)
    assert low == pytest.approx(bisect(lambda share: tail_at_least(500, 475, share) >= 0.025), abs=1e-9)
    assert high == pytest.approx(bisect(lambda share: tail_at_most(500, 475, share) <= 0.025), abs=1e-9)
    # values of the bisection above, written out
    assert (low, high) == pytest.approx((0.927072, 0.967385), abs=1e-6)


def test_interval_at_the_ends():
    # with no pass or no miss one tail is 0.025 = (1 - p)^500 or p^500
    assert montecarlo.interval(500, 500) == pytest.approx((0.025 ** (1 / 500), 1.0), abs=1e-12)
    assert montecarlo.interval(0, 500) == pytest.approx((0.0, 1 - 0.025 ** (1 / 500)), abs=1e-12)
    assert montecarlo.interval(500, 500)[0] == pytest.approx(0.992649, abs=1e-6)


@pytest.mark.parametrize("passed, total", [(501, 500), (-1, 500), (0, 0), (True, 500), (2.0, 4)])
def test_interval_refuses_counts_that_are_not(passed, total):
    with pytest.raises(ValueError):
        montecarlo.interval(passed, total)


def test_rows_just_past_their_limits_in_both_directions():
    records = [record(1, sfdr_db=66.001), record(2, sfdr_db=65.999), record(3, residual_uv=149.999),
               record(4, residual_uv=150.001), record(5, ron_max_ohm=500.001), record(6, vgs_min_ratio=0.8499)]
    rows = montecarlo.summarise(records, LIMITS)["rows"]
    assert rows["sfdr"]["passed"] == 5
    assert rows["residual"]["passed"] == 5
    assert rows["ron"]["passed"] == 5
    assert rows["vgs"]["passed"] == 5
    assert rows[montecarlo.TOGETHER]["passed"] == 2


@pytest.mark.parametrize("values", [[78.0, 70.0], [70.0, 78.0]])
def test_worst_of_a_lower_limit_is_the_least_in_either_order(values):
    records = [record(seed, sfdr_db=value) for seed, value in enumerate(values, start=1)]
    row = montecarlo.summarise(records, LIMITS)["rows"]["sfdr"]
    assert row["worst"] == 70.0
    assert row["mean"] == pytest.approx(74.0)
    assert row["sigma"] == pytest.approx(math.sqrt(32))


@pytest.mark.parametrize("values", [[40.0, 90.0], [90.0, 40.0]])
def test_worst_of_an_upper_limit_is_the_greatest_in_either_order(values):
    records = [record(seed, residual_uv=value) for seed, value in enumerate(values, start=1)]
    assert montecarlo.summarise(records, LIMITS)["rows"]["residual"]["worst"] == 90.0


def test_a_failed_sample_misses_every_row_and_is_listed():
    summary = montecarlo.summarise([record(1), record(2, status="failed"), record(3)], LIMITS)
    for row in summary["rows"].values():
        assert (row["passed"], row["total"]) == (2, 3)
    assert summary["failed"] == [2]
    assert "counted as misses of every row: 2" in montecarlo.table(summary, "tt")


def test_a_repeated_draw_means_the_seed_did_not_reach_the_models():
    with pytest.raises(SampleError, match="same threshold shift"):
        montecarlo.summarise([record(1, draw=0.004), record(2, draw=0.004)], LIMITS)


def test_a_seed_counted_twice_fails():
    with pytest.raises(SampleError, match="twice"):
        montecarlo.summarise([record(1, draw=0.1), record(1, draw=0.2)], LIMITS)


def test_sample_files_round_trip(tmp_path):
    montecarlo.write_sample(tmp_path, 7, record(7))
    assert montecarlo.read_sample(tmp_path, 7)["figures"]["sfdr_db"] == GOOD["sfdr_db"]
    assert not list(tmp_path.glob("samples/*.part"))


def test_a_missing_sample_file_fails(tmp_path):
    montecarlo.write_sample(tmp_path, 1, record(1))
    with pytest.raises(SampleError, match="no sample file"):
        montecarlo.read_samples(tmp_path, 2)


@pytest.mark.parametrize("text, message", [
    ("{\"seed\": 3, \"status\": \"ok\"", "garbled"),
    ("[1, 2]", "not the record"),
    (json.dumps(record(4)), "not the record"),
    (json.dumps({**record(3), "status": "done"}), "neither ok nor failed"),
    (json.dumps({**record(3), "figures": {**GOOD, "sfdr_db": float("nan")}}), "no finite sfdr_db"),
    (json.dumps({**record(3), "figures": {**GOOD, "ron_max_ohm": "41"}}), "no finite ron_max_ohm"),
    (json.dumps({key: value for key, value in record(3).items() if key != "figures"}), "no figures"),
    (json.dumps({"seed": 3, "status": "failed"}), "without its reason"),
    (json.dumps({key: value for key, value in record(3).items() if key != "drawn"}), "no drawn threshold shift"),
    (json.dumps({**record(3), "drawn": {"device": "x0", "delvto_v": None}}), "no drawn threshold shift"),
])
def test_a_garbled_sample_file_fails(tmp_path, text, message):
    path = montecarlo.sample_path(tmp_path, 3)
    path.parent.mkdir(parents=True)
    path.write_text(text)
    with pytest.raises(SampleError, match=message):
        montecarlo.read_sample(tmp_path, 3)


def test_gather_fails_on_a_missing_sample(tmp_path, capsys):
    for seed in (1, 2):
        montecarlo.write_sample(tmp_path / "tt", seed, record(seed))
    assert montecarlo.main(["gather", str(tmp_path), "--samples", "2"]) == 0
    assert "all four" in capsys.readouterr().out
    assert montecarlo.main(["gather", str(tmp_path), "--samples", "3"]) == 1
    assert "no sample file" in capsys.readouterr().err


def test_run_resumes_and_counts_failures(tmp_path, monkeypatch, capsys):
    ran = []

    def simulate(seed, corner, netlists, work, settings, limits, form=None):
        ran.append(seed)
        return record(seed, status="failed" if seed == 4 else "ok")

    monkeypatch.setattr(montecarlo, "simulate", simulate)
    for seed in (1, 2):
        montecarlo.write_sample(tmp_path, seed, record(seed))
    montecarlo.run(tmp_path, {"name": "tt"}, {}, 5, 2)
    assert sorted(ran) == [3, 4, 5]
    out = capsys.readouterr().out
    assert "tt: 2 done, 0 failed, 3 remaining" in out
    assert "seed 4 failed" in out
    assert out.strip().splitlines()[-1] == "tt: 4 done, 1 failed, 0 remaining"
    summary = montecarlo.summarise(montecarlo.read_samples(tmp_path, 5), LIMITS)
    assert summary["rows"][montecarlo.TOGETHER]["passed"] == 4
    ran.clear()
    montecarlo.run(tmp_path, {"name": "tt"}, {}, 5, 2)
    assert ran == []


def test_drawn_reads_one_printed_threshold_shift():
    log = "No. of Data Rows : 7500\n@n.xdut.x0.nsg13_lv_nmos[delvto] = 2.124129e-02\n"
    assert montecarlo.drawn(log) == ("x0", pytest.approx(0.02124129))
    with pytest.raises(SampleError, match="0 drawn"):
        montecarlo.drawn("No. of Data Rows : 7500\n")
    with pytest.raises(SampleError, match="2 drawn"):
        montecarlo.drawn(log + log)
    with pytest.raises(SampleError, match="not a number"):
        montecarlo.drawn("@n.xdut.x0.nsg13_lv_nmos[delvto] = 2.1e-0x\n")


def test_first_nmos_skips_other_devices(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell a b\nX5 a b a b sg13_lv_pmos w=1u l=0.13u\n"
                       "X6 a b a b sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    assert montecarlo.first_nmos(netlist) == "x6"
    netlist.write_text(".subckt cell a b\nX5 a b a b sg13_lv_pmos w=1u l=0.13u\n.ends\n")
    with pytest.raises(SampleError, match="no sg13_lv_nmos"):
        montecarlo.first_nmos(netlist)


def test_a_seeded_deck_reads_the_mismatch_libraries():
    deck = bench.render(standalone=True, seed=17, settings={"step": 2e-10}, draws=["@n.xdut.x0.nsg13_lv_nmos[delvto]"],
                        corner={"process": "ss", "cap": "typ"})
    assert ".lib cornerMOSlv.lib mos_ss_mismatch" in deck
    assert ".lib cornerCAP.lib cap_typ_mismatch" in deck
    assert ".option seed=17" in deck
    assert "set numdgt=15\nprint @n.xdut.x0.nsg13_lv_nmos[delvto]" in deck
    assert " 0 2e-10\n" in deck
    plain = bench.render(standalone=True)
    assert "mismatch" not in plain and "seed" not in plain


@pytest.mark.parametrize("options", [{"seed": 3}, {"seed": 0, "standalone": True}, {"seed": True, "standalone": True},
                                     {"settings": {"step": 0.0}}, {"settings": {"step": 1e-6}},
                                     {"settings": {"trtol": 0}}, {"settings": {"trtol": 11}},
                                     {"settings": {"method": "euler"}}, {"settings": {"save": "some"}},
                                     {"settings": {"stepsize": 1e-9}}])
def test_bad_seeds_and_settings_are_refused(options):
    with pytest.raises(ValueError):
        bench.render(**options)


def test_unknown_corner_and_seed_lists():
    with pytest.raises(SampleError, match="no corner nocorner"):
        montecarlo.corner_named("nocorner")
    assert montecarlo.seed_list("2-4") == [2, 3, 4]
    assert montecarlo.seed_list("1,7") == [1, 7]
    for text in ("0-3", "a", ""):
        with pytest.raises(Exception):
            montecarlo.seed_list(text)


def test_printed_figures_and_their_agreement(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("sfdr_db = 78.3164\nresidual_uv = 49.5284\nvgs_min_ratio = 0.895399\n"
                    "ron_max_ohm = 41.8266\nclock_current_ua = 3.0920\npass = 1\n")
    theirs = montecarlo.read_printed(path)
    ours = {"sfdr_db": 78.31641, "residual_uv": 49.52838, "vgs_min_ratio": 0.8953992, "ron_max_ohm": 41.82657}
    assert montecarlo.disagreements(ours, theirs) == []
    for figure, step in (("sfdr_db", 0.002), ("residual_uv", -0.002), ("vgs_min_ratio", 2e-5), ("ron_max_ohm", 0.002)):
        found = montecarlo.disagreements({**ours, figure: ours[figure] + step}, theirs)
        assert len(found) == 1 and found[0].startswith(figure)
    assert montecarlo.disagreements({**ours, "sfdr_db": float("nan")}, theirs)


@pytest.mark.parametrize("text, message", [
    ("sfdr_db = 78.3\nresidual_uv = 49.5\nvgs_min_ratio = 0.89\n", "prints no ron_max_ohm"),
    ("sfdr_db: 78.3\n", "unparsed line"),
    ("sfdr_db = 78.3x\n", "not a number"),
])
def test_garbled_printed_figures_fail(tmp_path, text, message):
    path = tmp_path / "post.log"
    path.write_text(text)
    with pytest.raises(SampleError, match=message):
        montecarlo.read_printed(path)
    with pytest.raises(SampleError, match="no printed figures"):
        montecarlo.read_printed(tmp_path / "absent.log")


def test_samples_of_two_layouts_are_not_mixed(tmp_path):
    records = [record(1), {**record(2), "netlists": "0123456789abcdef"}]
    with pytest.raises(SampleError, match="differ in netlists"):
        montecarlo.summarise(records, LIMITS)


def test_a_resumed_run_refuses_files_of_other_netlists(tmp_path, monkeypatch):
    netlist = tmp_path / "bootswitch.spice"
    netlist.write_text(".subckt bootswitch a\n.ends\n")
    netlists = {"bootswitch": netlist}
    montecarlo.write_sample(tmp_path / "tt", 1, {**record(1), "netlists": montecarlo.fingerprint(netlists)})
    monkeypatch.setattr(montecarlo, "simulate", lambda seed, *rest, **options: {**record(seed), "netlists": "x"})
    montecarlo.run(tmp_path / "tt", {"name": "tt"}, netlists, 1, 1)
    netlist.write_text(".subckt bootswitch a b\n.ends\n")
    with pytest.raises(SampleError, match="was run with netlists"):
        montecarlo.run(tmp_path / "tt", {"name": "tt"}, netlists, 1, 1)


def test_a_resumed_run_refuses_files_of_other_settings(tmp_path, monkeypatch):
    montecarlo.write_sample(tmp_path / "tt", 1, {**record(1), "settings": bench.settings_of({"step": 1e-9})})
    monkeypatch.setattr(montecarlo, "simulate", lambda seed, *rest, **options: record(seed))
    with pytest.raises(SampleError, match="was run with settings"):
        montecarlo.run(tmp_path / "tt", {"name": "tt"}, {}, 2, 1)


def test_a_resumed_run_refuses_files_of_another_form(tmp_path, monkeypatch):
    longer = montecarlo.form_of({"record": 32, "cycles": 15, "levels": [0.2, 0.4, 0.6, 0.8, 1.0]})
    montecarlo.write_sample(tmp_path / "tt", 1, {**record(1), "form": {**longer, "record": 64, "cycles": 29}})
    monkeypatch.setattr(montecarlo, "simulate", lambda seed, *rest, **options: record(seed))
    with pytest.raises(SampleError, match="was run with form"):
        montecarlo.run(tmp_path / "tt", {"name": "tt"}, {}, 2, 1)
    with pytest.raises(SampleError, match="differ in form"):
        montecarlo.summarise([record(1), {**record(2), "form": longer | {"record": 64}}], LIMITS)


def test_a_form_sets_only_the_record_and_the_staircase():
    assert montecarlo.form_of({"record": 19, "cycles": 9})["levels"] == list(bench.SAMPLER["levels"])
    with pytest.raises(SampleError, match="sets gap"):
        montecarlo.form_of({"gap": 10e-9})


def study_with(tmp_path, monkeypatch, moved, candidates, reference=None, points=(("tt", 1), ("tt", 2))):
    def simulate(seed, corner, netlists, work, settings, limits, form=None):
        key = (seed, settings.get("step"))
        return {**record(seed), "corner": corner["name"], "seconds": 10.0 * len(settings),
                "settings": bench.settings_of(settings),
                "figures": {**GOOD, **moved.get(key, {})}}

    monkeypatch.setattr(montecarlo, "simulate", simulate)
    text = montecarlo.study(tmp_path, candidates, list(points), {}, 2, reference)
    return {line.split()[0]: line for line in text.splitlines()[-len(candidates):]}


CANDIDATES = {"fine": {}, "coarse": {"step": 1e-10}, "coarser": {"step": 2e-10}}


def test_study_takes_the_largest_move_of_either_sign(tmp_path, monkeypatch):
    moved = {(1, 1e-10): {"sfdr_db": 78.3 - 0.25}, (2, 1e-10): {"residual_uv": 49.4 + 0.5},
             (1, 2e-10): {"residual_uv": 49.4 - 2.5}, (2, 2e-10): {"sfdr_db": 78.3 + 0.1}}
    rows = study_with(tmp_path, monkeypatch, moved, CANDIDATES)
    assert rows["fine"].split()[1:6] == ["0.0", "+0.0000", "+0.0000", "+0.0000000", "+0.0000"]
    assert rows["fine"].split()[6] == "within"
    assert rows["coarse"].split()[1:4] == ["10.0", "-0.2500", "+0.5000"] and " outside " in rows["coarse"]
    assert rows["coarser"].split()[2:4] == ["+0.1000", "-2.5000"] and " outside " in rows["coarser"]


def test_study_moves_just_inside_and_just_past_each_tolerance(tmp_path, monkeypatch):
    moved = {(1, 1e-10): {"sfdr_db": 78.3 + 0.199, "residual_uv": 49.4 - 1.999},
             (1, 2e-10): {"sfdr_db": 78.3 - 0.201}, (2, 2e-10): {"residual_uv": 49.4 + 1.0}}
    rows = study_with(tmp_path, monkeypatch, moved, CANDIDATES)
    assert " within " in rows["coarse"]
    assert " outside " in rows["coarser"]
    moved = {(2, 1e-10): {"residual_uv": 49.4 + 2.001}}
    rows = study_with(tmp_path / "again", monkeypatch, moved, CANDIDATES)
    assert " outside " in rows["coarse"] and " within " in rows["coarser"]


def test_study_takes_moves_from_the_reference_figures(tmp_path, monkeypatch):
    reference = {("tt", 1): {**GOOD, "sfdr_db": 78.0}, ("tt", 2): GOOD}
    rows = study_with(tmp_path, monkeypatch, {}, {"coarse": {"step": 1e-10}}, reference)
    assert rows["coarse"].split()[2] == "+0.3000" and " outside " in rows["coarse"]
    with pytest.raises(SampleError, match="no reference figures for tt_sample_2"):
        study_with(tmp_path, monkeypatch, {}, {"coarse": {}}, {("tt", 1): GOOD})
    with pytest.raises(SampleError, match="must run the fine settings"):
        study_with(tmp_path, monkeypatch, {}, {"coarse": {}})


def test_study_reads_signoff_runs_as_reference(tmp_path):
    for name in ("tt_sample_1", "ff_hot"):
        (tmp_path / name).mkdir()
        (tmp_path / name / "post.log").write_text(
            "sfdr_db = 78.3164\nresidual_uv = 49.5284\nvgs_min_ratio = 0.895399\nron_max_ohm = 41.8266\n")
    found = montecarlo.reference_figures(tmp_path, [("tt", 1), ("ff_hot", None)])
    assert found[("ff_hot", None)]["residual_uv"] == 49.5284
    with pytest.raises(SampleError, match="no printed figures"):
        montecarlo.reference_figures(tmp_path, [("tt", 2)])


def test_study_points_and_unknown_corners(tmp_path, monkeypatch):
    assert montecarlo.study_points(["tt", "ff_hot"], [1, 2], ["ss_hot"]) == [
        ("tt", 1), ("tt", 2), ("ff_hot", 1), ("ff_hot", 2), ("ss_hot", None)]
    with pytest.raises(SampleError, match="no corner nocorner"):
        study_with(tmp_path, monkeypatch, {}, CANDIDATES, points=[("nocorner", 1)])


def test_a_resumed_study_reruns_only_what_is_missing_or_different(tmp_path, monkeypatch):
    study_with(tmp_path, monkeypatch, {(1, 1e-10): {"sfdr_db": 78.0}}, CANDIDATES)
    (tmp_path / "coarser" / "tt_sample_2" / "record.json").unlink()
    (tmp_path / "coarse" / "tt_sample_2" / "record.json").write_text("{garbled")
    ran = []

    def simulate(seed, corner, netlists, work, settings, limits, form=None):
        ran.append((seed, settings.get("step")))
        return {**record(seed), "settings": bench.settings_of(settings)}

    monkeypatch.setattr(montecarlo, "simulate", simulate)
    text = montecarlo.study(tmp_path, {**CANDIDATES, "coarse": {"step": 1e-10, "trtol": 1}}, [("tt", 1), ("tt", 2)],
                            {}, 2)
    assert sorted(ran, key=str) == sorted([(1, 1e-10), (2, 1e-10), (2, 2e-10)], key=str)
    assert "-0.3000" not in text


def test_study_fails_on_a_failed_run(tmp_path, monkeypatch):
    monkeypatch.setattr(montecarlo, "simulate", lambda seed, *rest, **options: record(seed, status="failed"))
    with pytest.raises(SampleError, match="ngspice failed"):
        montecarlo.study(tmp_path, CANDIDATES, [("tt", 1)], {}, 1)


def test_the_sign_off_bench_runs_the_adopted_candidate():
    assert bench.settings_of() == bench.settings_of(montecarlo.CANDIDATES[montecarlo.ADOPTED])
    assert bench.settings_of({}) == sim.SIMULATION


def test_a_saved_deck_keeps_only_what_the_raw_file_needs():
    deck = bench.render(standalone=True, settings={"save": "written", "trtol": 1, "step": 1e-9})
    assert "save v(vin) v(top) v(out) v(vdd) v(clk) v(xdut.gate) vsupply#branch vclk#branch vclkp#branch\n" in deck
    assert ".options trtol=1\n" in deck and " 0 1e-09\n" in deck
    plain = bench.render(standalone=True, settings={})
    assert "trtol" not in plain and "\nsave " not in plain
