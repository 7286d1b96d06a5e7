import pytest

from segprim.studies import edges

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
cascode_vds         =  1.002500e+00 at=  1.508894e-07
discharge_vds       =  1.327100e+00 at=  1.012320e-07
release_vds         =  1.195100e+00 at=  1.508319e-07
"""


def test_parse():
    assert edges.parse(LOG) == {"cascode_vds": 1.0025, "discharge_vds": 1.3271, "release_vds": 1.1951}


@pytest.mark.parametrize("text", [
    LOG.replace("release_vds", "other"),
    LOG + "cascode_vds = 1.1\n",
    LOG.replace("1.002500e+00", "nan"),
    LOG.replace("1.002500e+00", "failed"),
    "",
])
def test_parse_refuses(text):
    with pytest.raises(ValueError):
        edges.parse(text)


def figures(value):
    return {name: value for name in edges.FIGURES}


def test_worst_in_both_orders():
    for order in (["a", "b"], ["b", "a"]):
        results = {label: figures({"a": 1.2, "b": 1.4}[label]) for label in order}
        report = edges.worst(results)
        assert report["cascode_vds"] == (1.4, "b")


def test_worst_needs_runs():
    with pytest.raises(ValueError):
        edges.worst({})


def test_limit_just_past():
    assert edges.over_limit(edges.worst({"run": figures(1.49)})) == []
    assert edges.over_limit(edges.worst({"run": figures(1.51)})) == list(edges.FIGURES)


@pytest.mark.ngspice
def test_discharge_device_sees_vdd(tmp_path):
    # between the rise of clkb and of clkd the NAND pull-up holds casc at VDD
    # while xrelease grounds the node below, so xdischarge sees exactly VDD
    corner = edges.CORNERS[0]
    label, result = edges.simulate(tmp_path, corner, 1.32, 1.0)
    assert result["discharge_vds"] == pytest.approx(1.32, abs=0.04)
    assert result["cascode_vds"] < edges.DRAIN_SOURCE_LIMIT
