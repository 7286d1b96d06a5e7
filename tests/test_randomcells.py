import json

import pytest

from segprim.checks import randomcells


def test_same_seed_same_draws():
    first, second = randomcells.draw(7, 3), randomcells.draw(7, 3)
    assert [params for _, params in first.values()] == [params for _, params in second.values()]
    assert len(first) == 12


def test_other_seed_other_draws():
    assert [p for _, p in randomcells.draw(7, 3).values()] != [p for _, p in randomcells.draw(8, 3).values()]


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_every_draw_is_legal(seed):
    for name, (module, params) in randomcells.draw(seed, 5).items():
        kind = name.split("_")[1]
        randomcells.KINDS[kind][2](params)


def test_no_legal_draw_fails():
    with pytest.raises(ValueError, match="no legal"):
        randomcells.draw(1, 1, attempts=0)


def test_configuration_lists_the_cells():
    text = randomcells.configuration(["random_ring_1", "random_pair_2"], "build/random/cases")
    assert 'layout = "build/random/cases/{cell}.mag"' in text
    assert text.count("[[cell]]") == 2 and 'name = "random_pair_2"' in text


def test_results_read(tmp_path):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"checks": {
        "drc": {"items": [{"name": "random_ring_1", "status": "pass", "text": ""}]},
        "lvs": {"items": [{"name": "random_ring_1", "status": "fail", "text": "mismatch"}]}}}))
    assert randomcells.results(report) == {"random_ring_1": {"drc": "pass", "lvs": "fail"}}


def test_results_without_a_check_fail(tmp_path):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"checks": {"drc": {"items": []}}}))
    with pytest.raises(ValueError, match="lvs"):
        randomcells.results(report)
    report.write_text("{garbled")
    with pytest.raises(ValueError):
        randomcells.results(report)
