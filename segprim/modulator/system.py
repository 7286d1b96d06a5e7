import argparse
import math
import sys
from dataclasses import replace

from segprim import kit
from segprim.modulator import model
from segprim.sampler.sizing import SIZES

VDD = 1.08
# the sampler's input: 0.8 Vpp about 0.6 V
INPUT_MID = 0.6
AMPLITUDE = 0.4
TEMPERATURE = 125
# the OTA's output stays within this of its mid level with its gain near its peak
OUTPUT_RANGE = 0.3
# Metal5 bottom plate of Cs to substrate, on BOT (architecture, the sampler)
BOTTOM_PLATE = 80e-15
# input capacitance of the OTA taken for the feedback factor: 272 to 278 fF at INN of the schematic at tt from
# 0.1 to 1 MHz (modulator document, section Amplifier)
OTA_INPUT = 280e-15
# tone at a fifth of the band edge, bin 51 of 65536 at OSR 128
TONE = 0.2
# a single-bit loop's SQNR moves by a dB or two with the tone, so costs are taken on the mean over four tones
TONES = (0.1, 0.2, 0.5, 0.8)

# levels at 1.08 V; VCM follows Vx so that TOP's transfer cancels the charge that BOT sampled against VSS
LEVELS = {
    "vx": 0.3,
    "vrefp": 1.03,
    "vrefn": 0.07,
    "vmid": 0.55,
}

# clock plan in ns from the rise of CLK; every phase edge is 1 ns
CLOCKS = [
    ("CLK", 0.0, 50.0, "track of the sampler; the second integrator samples the first"),
    ("strobe", 2.0, 4.0, "the comparator decides on the second integrator, settled at the end of transfer"),
    ("CLKP", 0.0, 49.0, "the bottom-plate switch; its fall is the sampling instant, 1 ns before CLK"),
    ("transfer_early", 52.0, 97.0, "the bottom-plate side of every transfer switch opens first"),
    ("transfer", 52.0, 98.0, "both integrators take their charge; the DAC connects Cdac by the held bit"),
]
PERIOD = 100.0
EDGE = 1.0


def mim_units(count):
    """Total capacitance of count units of the sampler's Cs unit, F."""
    unit = SIZES["cs"]
    return kit.mim_total({"w": unit["w"], "l": unit["l"], "units": count})


def capacitors():
    cs = kit.mim_total(SIZES["cs"])
    return {
        "cs": cs,
        "ch": kit.mim_total(SIZES["ch"]),
        # ten half units: the span of 0.96 V keeps full scale where 14 half units put it with 0.7 V
        "cdac1": mim_units(5),
        "cf1": mim_units(25),
        "cs2": mim_units(2),
        "cdac2": None,
        "cf2": mim_units(4),
        "bottom": BOTTOM_PLATE,
    }


def vcm(levels, cs, bottom=BOTTOM_PLATE):
    """The level that TOP joins in the transfer: 0.6 V above Vx, and enough more that the Metal5 plate's charge
    Cp Vx leaves no offset."""
    return INPUT_MID + levels["vx"] * (1 + bottom / cs)


def reference(levels, bit):
    if bit not in (1, -1):
        raise model.ModelError(f"bit {bit!r} is neither 1 nor -1")
    return levels["vrefp"] if bit == 1 else levels["vrefn"]


def first_charge(vin, bit, levels, caps):
    """Charge that the transfer moves into the first integrator's summing node, C. In track, TOP is at VIN, BOT
    at VSS, the Metal5 plate of Cs (caps['bottom']) at VSS and Cdac's far plate at vmid; in the transfer, TOP
    joins VCM, BOT and the Metal5 plate sit at Vx, and Cdac's far plate goes to the reference that bit picks.
    Ch lies from TOP to VSS, so its charge Ch (VCM - VIN) comes from VCM and not from the summing node."""
    vx = levels["vx"]
    common = vcm(levels, caps["cs"], caps["bottom"])
    sampled = caps["cs"] * (vin - 0.0) - caps["cs"] * (common - vx)
    plate = caps["bottom"] * (vx - 0.0)
    dac = caps["cdac1"] * (levels["vmid"] - reference(levels, bit))
    return sampled + plate + dac


def full_scale(levels, caps):
    """Input amplitude about 0.6 V whose charge equals Cdac times half the reference span, V."""
    return caps["cdac1"] * (levels["vrefp"] - levels["vrefn"]) / (2 * caps["cs"])


def hold_charge(vin, levels, caps):
    """Charge that Ch draws from VCM each cycle, C."""
    return caps["ch"] * (vcm(levels, caps["cs"], caps["bottom"]) - vin)


def design(levels=LEVELS, caps=None):
    caps = dict(caps or capacitors())
    scale = full_scale(levels, caps)
    # volts at the first integrator's output per full scale of its normalised state
    loop = model.Loop()
    k1 = caps["cs"] * scale / (caps["cf1"] * loop.a1)
    # the second integrator's DAC weight b2 = 1 in normalised units
    caps["cdac2"] = 2 * caps["cs2"] * k1 / (levels["vrefp"] - levels["vrefn"])
    k2 = caps["cs2"] * k1 / (caps["cf2"] * loop.a2)
    # feedback factors in the transfer, with the OTA's input capacitance
    beta1 = caps["cf1"] / (caps["cf1"] + caps["cs"] + caps["cdac1"] + caps["bottom"] + OTA_INPUT)
    beta2 = caps["cf2"] / (caps["cf2"] + caps["cs2"] + caps["cdac2"] + OTA_INPUT)
    return {"levels": dict(levels, vcm=vcm(levels, caps["cs"], caps["bottom"])), "caps": caps,
            "full_scale": scale, "amplitude_fs": AMPLITUDE / scale, "k1": k1, "k2": k2, "beta": (beta1, beta2)}


# budgets from the model

def reference_run(loop, amplitude, tone=TONE):
    return model.run(loop, amplitude, model.coherent_bin(tone))


def mean_sndr(loop, amplitude):
    """Mean SNDR over TONES in dB, or None when the loop runs away at any of them."""
    found = [reference_run(loop, amplitude, tone) for tone in TONES]
    if not all(result.stable for result in found):
        return None
    return sum(result.sndr_db for result in found) / len(found)


def cost(loop, amplitude, changes, ideal):
    found = mean_sndr(replace(loop, **changes), amplitude)
    return math.inf if found is None else ideal - found


SWEEPS = {
    "gain": [100.0, 200.0, 300.0, 500.0, 1000.0, 3000.0],
    "settling": [2.0, 3.0, 4.0, 5.0, 7.0],
    "slew": [2.0, 3.0, 4.0, 6.0, 10.0],
    "gain_error": [(0.1, 0.1), (0.05, 0.05), (-0.05, -0.05), (-0.1, -0.1)],
    "offset": [0.05, 0.15, 0.3, 0.5],
    "hysteresis": [0.01, 0.03, 0.1, 0.3],
    "second": [2e-5, 5e-5, 1e-4, 3e-4],
    "third": [2e-5, 5e-5, 1e-4, 3e-4],
}
# the budget of each non-ideality, which the sweep shows to cost under 1 dB
BUDGETS = {"gain": 1000.0, "settling": 5.0, "slew": 4.0, "gain_error": (0.05, 0.05), "offset": 0.15,
           "hysteresis": 0.03, "second": 5e-5, "third": 5e-5}


# the integrator benches' named terms in the model's units, each on one integrator at a time and with both signs;
# their costs are taken on the loop with every budget above at its limit and the noise, as the mean over TONES
# and TERM_SEEDS, since a single noise record moves the mean by about 0.5 dB from one small change to the next
TERM_SWEEPS = {
    "feedthrough": ((0.03, 0.1, 0.3), (0.03, 0.1, 0.3)),
    "memory": ((0.03, 0.1, 0.3), (0.03, 0.1, 0.3)),
    "tail": ((0.01, 0.03, 0.1), (0.01, 0.03, 0.1)),
    "transition": ((5e-5, 1e-4, 2e-4), (3e-3, 5e-3, 1e-2)),
}
TERM_BUDGETS = {"feedthrough": (0.1, 0.1), "memory": (0.1, 0.1), "tail": (0.03, 0.03), "transition": (1e-4, 5e-3)}
TERM_SEEDS = (1, 2, 3)


def seeded_sndr(loop, amplitude, seeds=TERM_SEEDS):
    found = [mean_sndr(replace(loop, seed=seed), amplitude) for seed in seeds]
    return None if None in found else sum(found) / len(found)


def term_costs(found, sweeps=None):
    """Cost in dB of each named term of the integrator benches at each value and sign, on one integrator, against
    the loop with every budget at its limit and the noise; keys (term, integrator, value)."""
    sweeps = sweeps or TERM_SWEEPS
    loop = replace(model.Loop(beta=found["beta"]), **BUDGETS, noise=planned_noise(found)["per_sample_total"])
    reference = seeded_sndr(loop, found["amplitude_fs"])
    table = {}
    for term, values in sweeps.items():
        for stage, row in enumerate(values):
            for magnitude in row:
                for value in (magnitude, -magnitude):
                    setting = [0.0, 0.0]
                    setting[stage] = value
                    result = seeded_sndr(replace(loop, **{term: tuple(setting)}), found["amplitude_fs"])
                    table[(term, stage + 1, value)] = math.inf if result is None else reference - result
    return reference, table


def signal_gains(found):
    """Each integrator's change of output per volt of input, Cs / Cf."""
    caps = found["caps"]
    return caps["cs"] / caps["cf1"], caps["cs2"] / caps["cf2"]


def term_rows(found):
    """Each term's budget in the units that the integrator benches print: feedthrough as a percentage of the
    input's move at the output (the model's term times the signal gain Cs / Cf), memory and transition as
    percentages of the DAC's step for one bit, and the tail as a percentage of the previous step."""
    gains = signal_gains(found)
    rows = {}
    for stage in (0, 1):
        rows[(f"integrator{stage + 1}", "feedthrough_pct")] = TERM_BUDGETS["feedthrough"][stage] * gains[stage] * 100
        for term in ("memory", "tail", "transition"):
            rows[(f"integrator{stage + 1}", f"{term}_pct")] = TERM_BUDGETS[term][stage] * 100
    return rows


def forms(amplitude, beta):
    """Mean SNDR, peak states over their first coefficients and the cost of a low OTA gain and of short settling,
    for the Boser-Wooley and input-feedforward forms."""
    found = {}
    for name, changes in (("boser-wooley", {}), ("feedforward", model.FEEDFORWARD)):
        loop = model.Loop(beta=beta, **changes)
        ideal = mean_sndr(loop, amplitude)
        peak = reference_run(loop, amplitude).swing
        found[name] = {"sndr": ideal, "x1": peak[0] / loop.a1, "x2": peak[1] / (loop.a1 * loop.a2),
                       "gain 100": cost(loop, amplitude, {"gain": 100.0}, ideal),
                       "settling 2": cost(loop, amplitude, {"settling": 2.0}, ideal)}
    return found


def sweeps(loop, amplitude):
    ideal = mean_sndr(loop, amplitude)
    table = {}
    for name, values in SWEEPS.items():
        for value in values:
            changes = {name: value}
            if name == "slew":
                changes["settling"] = BUDGETS["settling"]
            table[(name, value)] = cost(loop, amplitude, changes, ideal)
    return ideal, table


# the plan's in-band noise at VIN, kT/C and the first amplifier together (architecture, the modulator's budget)
PLAN_NOISE = 40e-6
# the specification's SNDR row, dB
SNDR_ROW = 74.0
# the amplifier's noise at its own input by hand (section Amplifier): the first stage's thermal floor that the ota
# bench reads from 3 to 4 MHz, and the loop's crossover at tt, both before this change of the amplifier
HAND_DENSITY = 24.2e-9
HAND_CROSSOVER = 25.3e6


def noise_gain(caps):
    """Gain from the first amplifier's input to VIN. BOT resets to VSS and Cdac1's near plate to VX in track, so
    each transfer leaves (Cs + Cdac1 + Cp) times the amplifier's input noise on Cf1, where the signal leaves Cs
    times VIN."""
    for name in ("cs", "cdac1", "bottom"):
        if not caps.get(name, 0) > 0:
            raise model.ModelError(f"capacitor {name} of {caps.get(name)!r} F is not positive")
    return (caps["cs"] + caps["cdac1"] + caps["bottom"]) / caps["cs"]


def amplifier_at_input(inband, sampled, caps, gain=None):
    """The first amplifier's noise referred to VIN (V rms): its in-band noise and the part of its sampled
    broadband noise that folds into the band, both at its own input, in power and through the noise gain of caps,
    or through gain where one is given (from the extracted capacitors)."""
    if not (inband >= 0 and sampled >= 0):
        raise model.ModelError(f"amplifier noise {inband!r} and {sampled!r} V must be zero or more")
    if gain is None:
        gain = noise_gain(caps)
    elif not gain >= 1:
        raise model.ModelError(f"a noise gain of {gain!r} is below 1")
    return gain * math.hypot(inband, sampled)


def sampled_by_hand(density, crossover, osr=model.OSR):
    """In-band part of white noise of density (V/sqrt(Hz)) on the summing node, held at the end of each transfer
    (V rms): a single pole at the loop's crossover passes pi/2 times the crossover, the held samples spread it
    over 0 to fs/2, and 1/OSR of that lies in the band."""
    if not (density > 0 and crossover > 0):
        raise model.ModelError("the density and the crossover must be positive")
    return density * math.sqrt(math.pi / 2 * crossover / osr)


def ota_budget(found, plan=PLAN_NOISE):
    """The first amplifier's share of the plan at VIN, what is left after kT/C, and the same at its own input
    (through the noise gain), split evenly in power between its in-band and its sampled noise (V rms)."""
    ktc = noise_budget(found, 0.0, 0.0)["ktc"]
    if not plan > ktc:
        raise model.ModelError(f"kT/C noise of {ktc * 1e6:.2f} uV leaves nothing of the plan's {plan * 1e6:.1f} uV")
    at_vin = math.sqrt(plan ** 2 - ktc ** 2)
    at_input = at_vin / noise_gain(found["caps"])
    return {"at_vin": at_vin, "at_input": at_input, "each": at_input / math.sqrt(2)}


def noise_budget(found, ota_inband, ota_sampled, gain=None):
    """kT/C of Cs and Cdac1 referred to VIN at 125 C, and the first amplifier's noise through the noise gain (of
    the design's capacitors, or gain); the total in V rms in the band and in full scales per sample for the
    model."""
    caps = found["caps"]
    ktc, per_sample, parts = model.ktc_noise(
        {"Cs": (caps["cs"], 1.0), "Cdac1": (caps["cdac1"], (caps["cdac1"] / caps["cs"]) ** 2)},
        TEMPERATURE, found["full_scale"])
    amplifier = amplifier_at_input(ota_inband, ota_sampled, caps, gain)
    total = math.sqrt(ktc ** 2 + amplifier ** 2)
    return {"ktc": ktc, "parts": parts, "inband": ota_inband, "sampled": ota_sampled,
            "gain": noise_gain(caps) if gain is None else gain, "amplifier": amplifier, "total": total,
            "per_sample": per_sample, "per_sample_total": total * math.sqrt(model.OSR) / found["full_scale"]}


def planned_noise(found):
    """The noise budget with the amplifier at its share of the plan."""
    share = ota_budget(found)["each"]
    return noise_budget(found, share, share)


def predicted(found, noise):
    """Mean SNDR over TONES with every budgeted non-ideality at its limit and the noise budget, by the model."""
    loop = replace(model.Loop(beta=found["beta"]), **BUDGETS, noise=noise["per_sample_total"])
    return mean_sndr(loop, found["amplitude_fs"])


# the worst figure of each built block after extraction, from the sign-off run that the modulator document names
# (sections Amplifier and Integrators); the blocks not built keep their budgets in measured_prediction
MEASURED = {
    "ota_gain_db": 71.32,
    "settling_pct": 0.0708,
    "gain_error": (-0.00248, 0.00262),
    "leak_pct": 0.0157,
    # the noise1 bench at its worst corner for the noise at VIN (ss 125 C): the amplifier's in-band and folded
    # noise at its input, and the noise gain from the extracted capacitors
    "ota_inband_uv": 20.77,
    "ota_sampled_uv": 24.09,
    "noise_gain": 2.391,
    # the integrator benches' named terms in their own units (%), the largest of each over the six corners
    "terms": {"feedthrough_pct": (-0.0074, -0.3182), "memory_pct": (-0.0063, -0.0052),
              "tail_pct": (0.0149, 0.0462), "transition_pct": (-0.0016, 0.0039)},
}


def model_terms(found, terms):
    """The integrator benches' named terms in the model's units: the feedthrough over the signal gain Cs / Cf,
    the others as fractions."""
    gains = signal_gains(found)
    return {"feedthrough": tuple(value / 100 / gain for value, gain in zip(terms["feedthrough_pct"], gains)),
            "memory": tuple(value / 100 for value in terms["memory_pct"]),
            "tail": tuple(value / 100 for value in terms["tail_pct"]),
            "transition": tuple(value / 100 for value in terms["transition_pct"])}


def leak_gain(leak_pct, beta):
    """The OTA gain whose leak (1 - beta) / (A beta + 1) equals leak_pct, so that the model's one gain term
    carries a measured leak."""
    leak = leak_pct / 100
    if not 0 < leak < 1 - beta:
        raise model.ModelError(f"leak {leak_pct}% is outside what a gain can give at a feedback factor of {beta}")
    return ((1 - beta) / leak - 1) / beta


def measured_prediction(found, measured=None):
    """Mean SNDR over TONES with the measured block figures in place of their budgets: the lower of the OTA's
    gain and the gain that the first integrator's measured leak stands for, the worse settling as time
    constants, both gain errors, the integrator benches' named terms and the OTA's noise; slew, comparator and
    input nonlinearity keep their budgets."""
    measured = measured or MEASURED
    gain = min(10 ** (measured["ota_gain_db"] / 20), leak_gain(measured["leak_pct"], found["beta"][0]))
    settling = -math.log(measured["settling_pct"] / 100)
    noise = noise_budget(found, measured["ota_inband_uv"] * 1e-6, measured["ota_sampled_uv"] * 1e-6,
                         measured["noise_gain"])
    loop = replace(model.Loop(beta=found["beta"]), **{**BUDGETS, "gain": gain, "settling": settling,
                                                      "gain_error": measured["gain_error"]},
                   **model_terms(found, measured["terms"]))
    found_noise = seeded_sndr(replace(loop, noise=noise["per_sample_total"]), found["amplitude_fs"])
    # the same loop with kT/C alone, and the amplifier's noise at VIN that would leave it at the row by hand
    quiet = noise_budget(found, 0.0, 0.0)
    without = seeded_sndr(replace(loop, noise=quiet["per_sample_total"]), found["amplitude_fs"])
    signal = AMPLITUDE / math.sqrt(2)
    allowed = (signal / 10 ** (SNDR_ROW / 20)) ** 2 - (signal / 10 ** (without / 20)) ** 2
    return {"gain": gain, "settling": settling, "noise_uv": noise["total"] * 1e6,
            "amplifier_uv": noise["amplifier"] * 1e6, "sndr_db": found_noise, "without_amplifier_db": without,
            "amplifier_allowed_uv": math.sqrt(allowed) * 1e6 if allowed > 0 else 0.0}


def report(terms=False):
    found = design()
    caps, levels = found["caps"], found["levels"]
    lines = ["system design of the modulator at 1.08 V", "", "levels (V)"]
    lines += [f"  {name:<8}{value:8.4f}" for name, value in levels.items()]
    lines += ["", "capacitors (fF)"] + [f"  {name:<8}{value * 1e15:9.1f}" for name, value in caps.items()]
    lines += ["", f"full scale {found['full_scale']:.4f} V, input {AMPLITUDE} V = {found['amplitude_fs']:.4f} of it",
              f"first integrator {found['k1']:.4f} V and second {found['k2']:.4f} V a normalised unit",
              f"feedback factors {found['beta'][0]:.3f} and {found['beta'][1]:.3f}"]
    loop = model.Loop(beta=found["beta"])
    ideal, table = sweeps(loop, found["amplitude_fs"])
    base = reference_run(loop, found["amplitude_fs"])
    peak1 = base.swing[0] * found["k1"]
    peak2 = base.swing[1] * found["k2"]
    lines += ["", "forms at the input level: mean SNDR (dB), peak x1/a1 and x2/(a1 a2), cost of gain 100 and of "
              "2 time constants (dB)"]
    for name, row in forms(found["amplitude_fs"], found["beta"]).items():
        lines.append(f"  {name:<13}{row['sndr']:8.2f}{row['x1']:7.2f}{row['x2']:7.2f}{row['gain 100']:7.2f}"
                     f"{row['settling 2']:7.2f}")
    lines += ["", f"ideal SQNR {ideal:.2f} dB, mean over tones {TONES}, tone bin {model.coherent_bin(TONE)} at "
              f"{model.coherent_bin(TONE) * model.RATE / model.POINTS / 1e3:.2f} kHz",
              f"integrator peaks {peak1:.3f} V and {peak2:.3f} V against the output range of {OUTPUT_RANGE} V",
              "", "cost of each non-ideality (dB)"]
    lines += [f"  {name:<11}{str(value):<14}{loss:8.2f}" for (name, value), loss in table.items()]
    noise = planned_noise(found)
    share = ota_budget(found)
    hand = sampled_by_hand(HAND_DENSITY, HAND_CROSSOVER)
    parts = ", ".join(f"{name} {value * 1e6:.2f}" for name, value in noise["parts"].items())
    lines += ["", f"noise gain from the first amplifier's input to VIN (Cs + Cdac1 + Cp) / Cs = {noise['gain']:.4f}",
              f"kT/C in band {noise['ktc'] * 1e6:.2f} uV ({parts})",
              f"the amplifier's share of the plan's {PLAN_NOISE * 1e6:g} uV: {share['at_vin'] * 1e6:.2f} uV at VIN, "
              f"{share['at_input'] * 1e6:.2f} uV at its input, {share['each'] * 1e6:.2f} uV each in band and sampled",
              f"sampled white noise by hand: {HAND_DENSITY * 1e9:g} nV/sqrt(Hz) to a crossover of "
              f"{HAND_CROSSOVER / 1e6:g} MHz gives {hand * 1e6:.2f} uV at the amplifier, {noise['gain'] * hand * 1e6:.2f} "
              f"uV at VIN",
              f"total {noise['total'] * 1e6:.2f} uV rms"]
    result = predicted(found, noise)
    if result is None:
        raise model.ModelError("the loop runs away with every budget at its limit")
    lines.append(f"predicted SNDR with every budget at its limit {result:.2f} dB (mean over tones {TONES})")
    quantisation = AMPLITUDE / math.sqrt(2) / 10 ** (ideal / 20)
    lines.append(f"by hand: {quantisation * 1e6:.2f} uV of quantisation noise and {noise['total'] * 1e6:.2f} uV of "
                 f"noise give {model.with_noise(ideal, AMPLITUDE / math.sqrt(2), noise['total']):.2f} dB")
    measured = measured_prediction(found)
    lines += ["", f"with the measured blocks (MEASURED): the amplifier's {MEASURED['ota_inband_uv']:g} uV in band and "
              f"{MEASURED['ota_sampled_uv']:g} uV folded give {measured['amplifier_uv']:.2f} uV at VIN through the "
              f"extracted noise gain {MEASURED['noise_gain']:g}, {measured['noise_uv']:.2f} uV with kT/C",
              f"predicted SNDR {measured['sndr_db']:.2f} dB, {measured['without_amplifier_db']:.2f} dB without the "
              f"amplifier's noise (mean over tones {TONES} and seeds {TERM_SEEDS}); the {SNDR_ROW:g} dB row leaves "
              f"the amplifier {measured['amplifier_allowed_uv']:.2f} uV at VIN by hand"]
    lines += ["", "budgets"] + [f"  {line}" for line in physical(found)]
    if terms:
        reference, table = term_costs(found)
        lines += ["", f"cost of each named term of the integrator benches (dB) against {reference:.2f} dB, the mean "
                  f"over tones {TONES} and seeds {TERM_SEEDS} with every budget at its limit"]
        lines += [f"  {term:<12}{stage:>2}  {value:<10g}{loss:8.2f}" for (term, stage, value), loss in table.items()]
        lines += ["", "budgets of the named terms, in the benches' units (%)"]
        lines += [f"  {cell}.{figure:<16} within +-{value:g}" for (cell, figure), value in term_rows(found).items()]
    lines += ["", f"clock plan, ns from the rise of CLK, period {PERIOD:g} ns, edges {EDGE:g} ns"]
    lines += [f"  {name:<15}{rise:>6.1f}{fall:>7.1f}  {about}" for name, rise, fall, about in CLOCKS]
    return "\n".join(lines)


def transfer_time():
    """Settled part of the transfer phase, ns."""
    rise, fall = next((rise, fall) for name, rise, fall, _ in CLOCKS if name == "transfer")
    return fall - rise - EDGE


def physical(found):
    """The budgets of the model in the units of each block."""
    caps = found["caps"]
    period = transfer_time() * 1e-9
    tau = period / BUDGETS["settling"]
    unity = 1 / (2 * math.pi * found["beta"][0] * tau)
    slew = BUDGETS["slew"] * found["k1"] / period
    resistance = period / (caps["cdac1"] * math.log(1e3))
    third = BUDGETS["third"] * found["amplitude_fs"] ** 3 / 4 * found["full_scale"]
    return [f"OTA dc gain at least {BUDGETS['gain']:g} ({20 * math.log10(BUDGETS['gain']):.0f} dB)",
            f"OTA settling {BUDGETS['settling']:g} time constants in {transfer_time():g} ns, unity-gain frequency at "
            f"least {unity / 1e6:.1f} MHz at a feedback factor of {found['beta'][0]:.3f}",
            f"OTA slew rate at least {slew / 1e6:.1f} V/us ({BUDGETS['slew']:g} normalised units a transfer)",
            f"OTA output range {OUTPUT_RANGE:g} V either side of its mid level",
            f"integrator gain error within {BUDGETS['gain_error'][0] * 100:g}%",
            f"comparator offset within {BUDGETS['offset'] * found['k2'] * 1e3:.1f} mV, hysteresis under "
            f"{BUDGETS['hysteresis'] * found['k2'] * 1e3:.1f} mV",
            f"input charge second-order term under {BUDGETS['second']:g} (HD2 "
            f"{BUDGETS['second'] * found['amplitude_fs'] ** 2 / 2 * found['full_scale'] * 1e6:.1f} uV) and third "
            f"under {BUDGETS['third']:g} (HD3 {third * 1e6:.1f} uV)",
            f"reference source and switch resistance at most {resistance / 1e3:.1f} kohm for 0.1% DAC settling",
            f"comparator decision, strobe to bit, within {52.0 - 4.0 - 2 * EDGE:g} ns"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m segprim.modulator.system")
    parser.add_argument("--terms", action="store_true", help="cost of the integrator benches' named terms (minutes)")
    arguments = parser.parse_args(argv)
    try:
        print(report(terms=arguments.terms))
    except model.ModelError as error:
        print(f"system: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
