from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from segprim import sim
from segprim.sampler import analysis, bench, measure, netlist
from segprim.sampler.analysis import Probe

pytestmark = pytest.mark.ngspice

TT = {"name": "tt", "process": "tt", "temp": 27, "vdd": 1.08}
LIMITS = "signoff/segprim.limits.toml"
PRECHARGE = "@n.xdut.xprecharge.nsg13_lv_pmos[ids]"


def sampler(folder, changes):
    """The sampler bench at tt on the schematic with the given size changes, and the analysis of the same sizes."""
    sizes = netlist.overridden(changes)
    netlist.write(folder / "cells", sizes)
    cells = {name: (folder / "cells" / f"{name}.spice").resolve() for name in ("bootswitch", "cs_array")}
    deck = bench.write(folder, standalone=True, cells=cells, probes=[PRECHARGE],
                       corner={"process": "tt", "temp": 27, "cap": "typ", "vdd": 1.08})
    sim.run(deck, folder)
    figures = measure.figures(folder, LIMITS)
    setup = measure.read_setup(folder / measure.SETUP)
    waves = measure.read_waves(folder / measure.WAVES)
    held = measure.held_values(waves, setup)
    spectrum = measure.amplitudes(held)
    cycles, record = setup["cycles"], setup["record"]
    alias = (2 * cycles) % record
    figures["hd2_uv"] = spectrum[min(alias, record - alias)] * 1e6

    # charge through the precharge device per cycle over the record, which refills Cb from VDD
    time, period = waves["time"], setup["period"]
    inside = (time >= setup["levels"] * period) & (time <= (setup["levels"] + record) * period)
    current = np.abs(waves[f"i({PRECHARGE})"][inside])
    figures["precharge_fc"] = float(np.trapezoid(current, time[inside])) / record * 1e15

    design = {"well": analysis.drawn_well(sizes)[0], "cb": analysis.cap_total(sizes["cb"])}
    frequency = cycles / record / bench.SAMPLER["period"]
    simulator = analysis.Simulator(folder / "analysis")
    rows, tracks = analysis.predict(sizes, design, analysis.INPUTS, {"tt": TT}, simulator, 1, frequency)
    charges = analysis.cycle_charge(sizes, analysis.INPUTS, TT, simulator, tracks["tt"])
    rows["tt"]["boosted_fc"] = sum(charge for name, charge in charges.items() if name.startswith("boosted")) * 1e15
    return figures, rows["tt"]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    root = tmp_path_factory.mktemp("second_opinion")
    cases = {"drawn": [], "narrow": ["main.fingers=2"]}
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(sampler, root / name, changes) for name, changes in cases.items()}
        return {name: future.result() for name, future in futures.items()}


def test_gate_drive_against_the_bench(runs):
    # the loss to charge sharing, which a wrong Cpar or a halved Cb would double
    simulated, predicted = runs["drawn"]
    loss, hand = 1 - simulated["vgs_min_ratio"], 1 - predicted["vgs"]
    assert hand == pytest.approx(loss, rel=0.25)


def test_ron_against_the_bench(runs):
    simulated, predicted = runs["drawn"]
    assert predicted["ron"] == pytest.approx(simulated["ron_max_ohm"], rel=0.1)


def test_second_harmonic_against_the_bench(runs):
    # two fingers make the tracking error the largest error, so the bench sees the analysis's term alone
    simulated, predicted = runs["narrow"]
    assert predicted["hd2_uv"] == pytest.approx(simulated["hd2_uv"], rel=0.25)
    assert simulated["hd2_uv"] > 2.5 * runs["drawn"][0]["hd2_uv"]


def test_boosted_charge_against_the_precharge_current(runs):
    # what Cb hands to the boosted node each cycle comes back from VDD through the precharge device
    simulated, predicted = runs["drawn"]
    assert predicted["boosted_fc"] == pytest.approx(simulated["precharge_fc"], rel=0.25)


def test_gate_capacitance_against_ac(tmp_path):
    # the operating-point capacitances against the gate current of a 1 MHz small signal
    item = Probe("finger", "sg13_lv_nmos", 3.57, 0.13, 1, 0.6, 1.55, 0.6, 0.0)
    points, _ = analysis.Simulator(tmp_path)(TT, [item])
    point = points["finger"]
    total = point["cgg"] + point["cgsol"] + point["cgdol"]
    deck = tmp_path / "ac.sp"
    deck.write_text("\n".join([
        "gate capacitance by small signal",
        ".lib cornerMOSlv.lib mos_tt",
        "vn n 0 0.6",
        "vg g 0 dc 1.55 ac 1",
        "x1 n g n 0 sg13_lv_nmos w=3.57u l=0.13u ng=1",
        ".control",
        "ac lin 1 1e6 1e6",
        "let c = -imag(i(vg))/(2*pi*1e6)",
        "echo \"ac $&c\"",
        ".endc",
        ".end", ""]))
    sim.spiceinit(tmp_path)
    sim.run(deck, tmp_path, output=None)
    found = [line.split()[1] for line in (tmp_path / "ngspice.log").read_text().splitlines() if line.startswith("ac ")]
    assert len(found) == 1
    assert total == pytest.approx(float(found[0]), rel=0.03)
    assert total > 2 * point["cgg"]
