import numpy as np
import pytest

from segprim.sampler.measure import MeasureError
from segprim.studies import turnoff

SETUP = {"period": 100e-9, "edge": 1e-9, "early": 1e-9, "levels": 1, "record": 2}
STEP = 0.05e-9


def ramp(time, start, edge, high):
    """High until start, then a linear fall to 0 V over edge."""
    return high * np.clip(1 - (time - start) / edge, 0, 1)


def waves(bottom_starts, main_starts, bot=-0.02, vin=0.6):
    time = np.arange(round(3.5 * SETUP["period"] / STEP) + 1) * STEP
    clkp = np.full(time.size, 1.08)
    gate = np.full(time.size, vin + 0.95)
    for start in bottom_starts:
        clkp = np.minimum(clkp, ramp(time, start, 1e-9, 1.08) + (time > start + 20e-9) * 1.08)
    for start in main_starts:
        gate = np.minimum(gate, vin + ramp(time, start, 1e-9, 0.95) + (time > start + 20e-9) * 0.95)
    return {"time": time, "v(clkp)": clkp, "v(bot)": np.full(time.size, bot), "v(xdut.gate)": gate,
            "v(vin)": np.full(time.size, vin), "v(top)": np.full(time.size, vin)}


FALLS = [200e-9, 300e-9]


def test_falling_interpolates():
    time = np.linspace(0, 1, 11)
    assert turnoff.falling(time, 1 - time, 0, 1) == pytest.approx(0.7, abs=1e-12)
    assert turnoff.falling(time, 1 - time, 0, 1, level=0.25) == pytest.approx(0.75, abs=1e-12)


@pytest.mark.parametrize("signal, begin, end, message", [
    (np.full(11, 1.0), 0, 1, "stays above"),
    (np.full(11, 0.1), 0, 1, "already below"),
    (np.linspace(1, 0, 11), 0.31, 0.38, "no points"),
    (np.linspace(1, 0, 11), 2, 3, "no points"),
])
def test_falling_refuses(signal, begin, end, message):
    with pytest.raises(MeasureError, match=message):
        turnoff.falling(np.linspace(0, 1, 11), signal, begin, end)


def test_instants_by_hand():
    # CLKP falls from 1.08 V over 1 ns from 1 ns before CLK, and its drive over BOT at -20 mV crosses
    # 0.3 V after (1.1 - 0.3) / 1.08 ns; the main gate drive crosses 0.3 V after 0.65 / 0.95 ns
    rows = turnoff.instants(waves([fall - 1e-9 for fall in FALLS], [fall + 2e-9 for fall in FALLS]), SETUP)
    bottom = -1e-9 + (1.10 - 0.3) / 1.08 * 1e-9
    main = 2e-9 + 0.65 / 0.95 * 1e-9
    assert rows[:, 0] == pytest.approx([bottom] * 2, abs=1e-13)
    assert rows[:, 1] == pytest.approx([main] * 2, abs=1e-13)
    assert rows[:, 2] == pytest.approx([-0.02] * 2)
    summary = turnoff.summary(rows)
    assert summary["bottom_first"] == 2
    assert summary["skew"][0] == pytest.approx(main - bottom, abs=1e-13)


@pytest.mark.parametrize("late", [0, 1])
def test_main_first_is_counted(late):
    bottom = [fall - 1e-9 for fall in FALLS]
    bottom[late] = FALLS[late] + 5e-9
    rows = turnoff.instants(waves(bottom, [fall + 2e-9 for fall in FALLS]), SETUP)
    summary = turnoff.summary(rows)
    assert summary["bottom_first"] == 1
    assert summary["skew"][0] < 0 < summary["skew"][1]
    assert summary["bottom"][1] == pytest.approx(5e-9 + (1.10 - 0.3) / 1.08 * 1e-9, abs=1e-13)


@pytest.mark.parametrize("order", [(1e-9, 3e-9), (3e-9, 1e-9)])
def test_spans_in_both_orders(order):
    rows = turnoff.instants(waves([fall - 1e-9 for fall in FALLS], [fall + delay for fall, delay in zip(FALLS, order)]), SETUP)
    summary = turnoff.summary(rows)
    assert summary["main"][0] == pytest.approx(1e-9 + 0.65 / 0.95 * 1e-9, abs=1e-13)
    assert summary["main"][1] == pytest.approx(3e-9 + 0.65 / 0.95 * 1e-9, abs=1e-13)


def test_missing_vector_fails():
    found = waves([fall - 1e-9 for fall in FALLS], [fall + 2e-9 for fall in FALLS])
    del found["v(clkp)"]
    with pytest.raises(MeasureError, match="v\\(clkp\\)"):
        turnoff.instants(found, SETUP)


def test_main_that_never_opens_fails():
    with pytest.raises(MeasureError, match="stays above"):
        turnoff.instants(waves([fall - 1e-9 for fall in FALLS], []), SETUP)
