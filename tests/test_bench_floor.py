import re

import pytest

from segprim import sim
from segprim.sampler import bench, measure

SFDR_FLOOR = 86.0
RESIDUAL_FLOOR = 15e-6


def test_sampler_deck():
    deck = bench.render()
    assert deck.splitlines()[0].strip()
    assert "xdut VDD VSS VIN TOP BOT CLK CLKP bootswitch" in deck
    assert "xcs TOP BOT VSS cs_array" in deck
    assert "vsupply VDD 0 {vdd}" in deck
    assert ".param gap=2e-08" in deck
    assert ".lib" not in deck and ".include" not in deck and ".param vdd" not in deck
    control = deck[deck.index(".control") : deck.index(".endc")]
    assert "{" not in control
    assert "tran 5e-10 2.65e-06 0 1e-09" in control
    assert "v(xdut.gate)" in control
    assert not re.search(r"^\s*(print|meas)", control, re.MULTILINE)


def test_standalone_deck():
    deck = bench.render(standalone=True, record=128, cycles=63)
    assert ".lib cornerMOSlv.lib mos_tt" in deck and ".lib cornerCAP.lib cap_typ" in deck
    assert "views/bootswitch.spice" in deck and "views/cs_array.spice" in deck
    assert ".param vdd=1.08" in deck and ".temp 27" in deck
    assert "echo record 128 >> setup.txt" in deck


def test_settings_in_one_place():
    deck = bench.render()
    settings = bench.settings_of()
    options = next(line for line in deck.splitlines() if line.startswith(".options"))
    for name in ("method", "reltol", "abstol", "vntol"):
        assert f"{name}={settings[name]}" in options
    assert f".options trtol={settings['trtol']}\n" in deck
    fine = bench.render(settings={})
    assert f"reltol={sim.SIMULATION['reltol']} " in fine and "trtol" not in fine


@pytest.mark.parametrize("changes", [{"cycles": 16}, {"cycles": 5, "record": 30}, {"gap": 40e-9}, {"early": 45e-9}, {"levels_count": 3}])
def test_bad_parameters(changes):
    with pytest.raises(ValueError):
        bench.render(**changes)


@pytest.mark.ngspice
def test_floor(tmp_path):
    deck = bench.write(tmp_path, name="floor", ideal=True)
    sim.run(deck)
    setup = measure.read_setup(tmp_path / "setup.txt")
    waves = measure.read_waves(tmp_path / measure.WAVES)
    measure.check_length(waves, setup)
    measure.check_phases(waves, setup, measure.supply(waves))
    held = measure.held_values(waves, setup)
    assert held.size == bench.SAMPLER["record"] == 23
    sfdr = measure.sfdr_db(held, setup["cycles"])
    residual = measure.residual(held, setup["cycles"])
    print(f"floor sfdr {sfdr:.1f} dB, residual {residual * 1e6:.2f} uV")
    assert sfdr >= SFDR_FLOOR
    assert residual <= RESIDUAL_FLOOR
