import math

import numpy as np
import pytest

from segprim.modulator import model, system
from segprim.modulator.model import Loop, ModelError

BIN = model.coherent_bin(system.TONE)


def plain_loop(amplitude, signal, points, osr):
    """A second Boser-Wooley loop written apart from the model, with its own windowed periodogram."""
    u = amplitude * np.sin(2 * np.pi * signal * np.arange(points) / points)
    first = second = 0.0
    out = np.zeros(points)
    for index in range(points):
        out[index] = 1.0 if second >= 0 else -1.0
        first, second = first + 0.5 * u[index] - 0.5 * out[index], second + 0.5 * first - 0.5 * out[index]
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(points) / points)
    spectrum = np.abs(np.fft.fft(out * window)[:points // 2]) ** 2
    edge = points // (2 * osr)
    tone = spectrum[signal - 1:signal + 2].sum()
    rest = spectrum[2:edge + 1].sum() - tone
    return 10 * np.log10(tone / rest)


@pytest.mark.parametrize("amplitude", [0.5, 0.7])
def test_model_agrees_with_a_plainer_loop(amplitude):
    found = model.run(Loop(), amplitude, BIN)
    assert found.stable
    assert found.sndr_db == pytest.approx(plain_loop(amplitude, BIN, model.POINTS, model.OSR), abs=0.5)


@pytest.mark.parametrize("osr, low, high", [(64, 69.5, 69.7), (128, 84.4, 85.9)])
def test_model_is_near_the_review_figures(osr, low, high):
    # Boser-Wooley, 65536 points, Hann window, 0.5 to 0.7 of full scale
    signal = model.coherent_bin(system.TONE, osr=osr)
    for amplitude in (0.5, 0.6, 0.7):
        found = model.run(Loop(), amplitude, signal, osr=osr).sndr_db
        assert low - 1.0 <= found <= high + 1.0


def test_a_tone_on_a_bin_and_one_off_it():
    points = model.POINTS
    on = 0.5 * np.sin(2 * np.pi * BIN * np.arange(points) / points) + 1e-7 * np.cos(2 * np.pi * 77 * np.arange(points) / points)
    assert model.sndr_db(on, BIN) == pytest.approx(20 * math.log10(0.5 / 1e-7), abs=0.5)
    off = 0.5 * np.sin(2 * np.pi * (BIN + 0.5) * np.arange(points) / points)
    assert model.sndr_db(off, BIN) < 40
    assert model.tone_bin(BIN * model.RATE / points) == BIN
    with pytest.raises(ModelError, match="not on a bin"):
        model.tone_bin((BIN + 0.5) * model.RATE / points)


def test_band_edge_just_inside_and_just_outside():
    points, edge = model.POINTS, model.band_bins()
    time = np.arange(points) / points
    tone = 0.5 * np.sin(2 * np.pi * BIN * time)
    inside = tone + 1e-3 * np.sin(2 * np.pi * edge * time)
    outside = tone + 1e-3 * np.sin(2 * np.pi * (edge + 2) * time)
    # the spur's upper Hann bin lies outside the band, so 0.3125 of its 0.375 counts
    assert model.sndr_db(inside, BIN) == pytest.approx(20 * math.log10(0.5 / 1e-3) + 10 * math.log10(0.375 / 0.3125),
                                                       abs=0.05)
    assert model.sndr_db(outside, BIN) > 150


@pytest.mark.parametrize("record", [np.zeros(100), np.full(model.POINTS, np.nan),
                                    np.r_[np.zeros(model.POINTS - 1), np.inf]])
def test_a_missing_or_non_finite_record_fails(record):
    with pytest.raises(ModelError):
        model.sndr_db(record, BIN)


@pytest.mark.parametrize("amplitude", [float("nan"), 0.0, 1.2])
def test_an_input_that_is_not_fails(amplitude):
    with pytest.raises(ModelError):
        model.run(Loop(), amplitude, BIN)


def test_a_non_finite_parameter_fails():
    with pytest.raises(ModelError, match="a1"):
        model.run(Loop(a1=float("nan")), 0.5, BIN)
    with pytest.raises(ModelError, match="gain"):
        model.run(Loop(gain=0.5), 0.5, BIN)


@pytest.mark.parametrize("form", ["boser-wooley", "feedforward"])
def test_positive_feedback_is_reported_as_a_runaway_not_a_low_sndr(form):
    changes = model.FEEDFORWARD if form == "feedforward" else {}
    found = model.run(Loop(**{**changes, "sign": -1.0}), 0.5, BIN)
    assert not found.stable and found.sndr_db is None
    assert "passed" in found.note


def test_settling_is_linear_up_to_the_slew_limit_and_slews_past_it():
    loop = Loop(settling=5.0, slew=2.0)
    tau = 1 / 5.0
    assert model.settle(0.399, loop) == pytest.approx(0.399 * (1 - math.exp(-5.0)))
    # just past the slew limit the change is continuous, far past it the output slews the whole transfer
    assert model.settle(0.401, loop) == pytest.approx(0.401 * (1 - math.exp(-5.0)), rel=1e-3)
    assert model.settle(-10.0, loop) == pytest.approx(-2.0)
    assert model.settle(1.0, loop) == pytest.approx(1.0 - 2.0 * tau * math.exp(-(1 - (1.0 / 2.0 - tau)) / tau))
    assert model.settle(0.3, Loop()) == 0.3


def test_finite_gain_leaks_the_integrator():
    pole, factor = model.leak(Loop(gain=100.0, beta=(0.5, 0.5)), 0)
    assert pole == pytest.approx(1 - 0.5 / 51)
    assert factor == pytest.approx(50 / 51)


def test_hysteresis_and_offset_move_the_decision():
    points, osr = 4096, 16
    signal = model.coherent_bin(0.3, points, osr)
    plain = model.run(Loop(), 0.5, signal, points, osr).sndr_db
    assert model.run(Loop(hysteresis=0.3), 0.5, signal, points, osr).sndr_db < plain - 3


def test_charge_equation_at_two_input_levels():
    caps = system.capacitors()
    levels = system.LEVELS
    cs, cdac, plate = caps["cs"], caps["cdac1"], caps["bottom"]
    # by hand: Cs (VIN - 0.6) plus Cp Vx, less the Cp Vx that VCM takes back, less Cdac (Vref - Vmid)
    assert system.first_charge(0.9, 1, levels, caps) == pytest.approx(cs * 0.3 - cdac * 0.48, rel=1e-9)
    assert system.first_charge(0.3, -1, levels, caps) == pytest.approx(-cs * 0.3 + cdac * 0.48, rel=1e-9)
    scale = system.full_scale(levels, caps)
    assert system.first_charge(0.6 + scale, 1, levels, caps) == pytest.approx(0.0, abs=1e-18)
    assert system.vcm(levels, cs) == pytest.approx(0.6 + 0.3 + 0.3 * plate / cs)
    assert system.hold_charge(0.2, levels, caps) == pytest.approx(caps["ch"] * (system.vcm(levels, cs) - 0.2))
    with pytest.raises(ModelError):
        system.first_charge(0.5, 0, levels, caps)


def test_full_scale_and_dac_capacitor():
    found = system.design()
    levels = found["levels"]
    # the references 50 mV or more inside the supply, their span 0.96 V setting full scale with Cdac1
    assert levels["vrefn"] >= 0.05 and levels["vrefp"] <= system.VDD - 0.05
    assert found["caps"]["cdac1"] == pytest.approx(1.25 * found["caps"]["cs"], rel=0.01)
    assert 0.5 <= found["amplitude_fs"] <= 0.7
    assert found["full_scale"] == pytest.approx(found["caps"]["cdac1"] * 0.96 / (2 * found["caps"]["cs"]))


def test_ktc_noise_against_a_hand_figure():
    # 2 kT / 1 pF at 125 C over OSR 128: 2 * 1.380649e-23 * 398.15 / 1e-12 / 128, square root
    band, sample, parts = model.ktc_noise({"c": (1e-12, 1.0)}, 125, 0.5)
    assert band == pytest.approx(math.sqrt(2 * 1.380649e-23 * 398.15 / 1e-12 / 128), rel=1e-9)
    assert band == pytest.approx(9.27e-6, rel=1e-3)
    assert sample == pytest.approx(band * math.sqrt(128) / 0.5)
    with pytest.raises(ModelError):
        model.ktc_noise({"c": (0.0, 1.0)}, 125, 0.5)


def test_noise_adds_in_power():
    assert model.with_noise(80.0, 1.0, 1e-4) == pytest.approx(10 * math.log10(1 / (1e-8 + 1e-8)))


def test_budgets_in_block_units_against_hand_figures():
    found = system.design()
    lines = system.physical(found)
    # 5 time constants in 45 ns at the first integrator's feedback factor
    unity = 5 / (2 * math.pi * found["beta"][0] * 45e-9)
    assert f"unity-gain frequency at least {unity / 1e6:.1f} MHz" in lines[1]
    assert 20e6 < unity < 40e6
    # four normalised units of the first integrator's output in one transfer
    assert f"{4 * found['k1'] / 45e-9 / 1e6:.1f} V/us" in lines[2]
    assert system.transfer_time() == 45.0


def test_a_runaway_has_no_mean_sndr():
    assert system.mean_sndr(Loop(sign=-1.0), 0.5) is None


def test_leak_gain_by_hand_and_its_limits():
    # (1 - 0.675) / (A 0.675 + 1) = 0.0012 gives A = (0.325 / 0.0012 - 1) / 0.675 = 399.7
    assert system.leak_gain(0.12, 0.675) == pytest.approx(399.7, abs=0.1)
    for leak in (0.0, -0.1, 32.5):
        with pytest.raises(model.ModelError):
            system.leak_gain(leak, 0.675)


def test_prediction_with_the_measured_figures_takes_the_lower_gain():
    found = system.design()
    result = system.measured_prediction(found)
    assert result["gain"] == pytest.approx(system.leak_gain(system.MEASURED["leak_pct"], found["beta"][0]))
    assert result["settling"] == pytest.approx(-math.log(system.MEASURED["settling_pct"] / 100))
    # the amplifier's noise at VIN through the extracted noise gain, and what the row would leave it by hand
    assert result["amplifier_uv"] == pytest.approx(
        system.MEASURED["noise_gain"] * math.hypot(system.MEASURED["ota_inband_uv"], system.MEASURED["ota_sampled_uv"]),
        rel=1e-9)
    assert result["amplifier_allowed_uv"] > 0
    assert result["without_amplifier_db"] > result["sndr_db"]


@pytest.mark.xfail(strict=True, reason="listed miss: with the amplifier's noise referred to VIN through the noise "
                   "gain, the prediction with the measured blocks stays under the 74 dB row (signoff/pending, "
                   "modulator:spec:sndr; modulator document, section Noise)")
def test_prediction_with_the_measured_figures_meets_the_row():
    assert system.measured_prediction(system.design())["sndr_db"] > system.SNDR_ROW


def hand_loop(amplitude, signal, points, memory=(0.0, 0.0), transition=(0.0, 0.0), feedthrough=(0.0, 0.0),
              tail=(0.0, 0.0)):
    """Bits of a Boser-Wooley loop with the integrator benches' named terms, written apart from the model."""
    u = amplitude * np.sin(2 * np.pi * signal * np.arange(points) / points)
    first = second = 0.0
    bit, last_first, last_second = 1.0, 0.0, 0.0
    bits = np.zeros(points)
    for index in range(points):
        previous = bit
        bit = 1.0 if second > 0 else -1.0
        bits[index] = bit
        dac = [bit + memory[stage] * previous + transition[stage] * bit * previous for stage in (0, 1)]
        step_first = 0.5 * (u[index] - dac[0])
        step_second = 0.5 * (first - dac[1])
        following = u[index + 1] if index + 1 < points else u[index]
        new_first = first + step_first + feedthrough[0] * 0.5 * (following - u[index]) + tail[0] * last_first
        second = second + step_second + feedthrough[1] * 0.5 * (new_first - first) + tail[1] * last_second
        first, last_first, last_second = new_first, step_first, step_second
    return bits


@pytest.mark.parametrize("terms", [{"memory": (0.02, -0.05)}, {"transition": (-1e-3, 4e-3)},
                                   {"feedthrough": (0.05, -0.2)}, {"tail": (0.03, -0.01)}])
def test_named_terms_agree_with_a_loop_written_apart(terms):
    points = 4096
    found = model.run(Loop(**terms), 0.5, 11, points=points, osr=16).bits
    assert np.array_equal(found, hand_loop(0.5, 11, points, **terms))
    assert not np.array_equal(found, hand_loop(0.5, 11, points))


def test_a_term_of_one_value_is_refused():
    with pytest.raises(ModelError, match="two finite numbers"):
        Loop(memory=(0.1,)).check()
    with pytest.raises(ModelError, match="two finite numbers"):
        Loop(transition=(0.0, math.nan)).check()


def test_term_budgets_in_bench_units_by_hand():
    found = system.design()
    rows = system.term_rows(found)
    caps = found["caps"]
    # a feedthrough of 0.1 of the signal gain is 0.1 x Cs / Cf1 = 1.6% of the input's move at the output
    assert rows[("integrator1", "feedthrough_pct")] == pytest.approx(10 * caps["cs"] / caps["cf1"], rel=1e-9)
    assert rows[("integrator1", "feedthrough_pct")] == pytest.approx(1.6, abs=0.01)
    assert rows[("integrator2", "feedthrough_pct")] == pytest.approx(5.0, abs=0.01)
    assert rows[("integrator1", "transition_pct")] == pytest.approx(0.01)


def test_the_first_transition_budget_costs_under_half_a_db_and_twice_it_more():
    found = system.design()
    sweeps = {"transition": ((1e-4, 2e-4), ())}
    _, table = system.term_costs(found, sweeps)
    assert max(table[("transition", 1, 1e-4)], table[("transition", 1, -1e-4)]) < 0.5
    assert min(table[("transition", 1, 2e-4)], table[("transition", 1, -2e-4)]) > 0.5


def test_measured_terms_reach_the_model_in_its_units():
    found = system.design()
    caps = found["caps"]
    terms = system.model_terms(found, {"feedthrough_pct": (-0.0075, -0.3174), "memory_pct": (0.026, 0.005),
                                       "tail_pct": (-0.029, 0.025), "transition_pct": (-0.013, -0.0006)})
    # integrator2's feedthrough of -0.32% of the input's move over its signal gain Cs2 / Cf2 = 0.5
    assert terms["feedthrough"][1] == pytest.approx(-0.003174 / (caps["cs2"] / caps["cf2"]))
    assert terms["feedthrough"][1] == pytest.approx(-0.0063, abs=1e-4)
    assert terms["memory"] == pytest.approx((0.00026, 0.00005))
    assert terms["transition"][0] == pytest.approx(-0.00013)
