import math
from dataclasses import dataclass, field

import numpy as np

RATE = 10e6
OSR = 128
POINTS = 65536
BOLTZMANN = 1.380649e-23
# bins either side of a coherent tone that a Hann window spreads it into
SIGNAL_SPREAD = 1
# a state this many full scales from zero means the loop has lost control
RUNAWAY = 50.0


class ModelError(ValueError):
    pass


def band_bins(points=POINTS, osr=OSR):
    """Last bin inside the band 0 to fs / (2 OSR); bin k is k fs / points."""
    if points % (2 * osr):
        raise ModelError(f"{points} points do not put the band edge fs/{2 * osr} on a bin")
    return points // (2 * osr)


def coherent_bin(fraction, points=POINTS, osr=OSR):
    """An odd bin, coprime with the record, near fraction of the band edge."""
    edge = band_bins(points, osr)
    if not 0 < fraction < 1:
        raise ModelError(f"tone at {fraction!r} of the band edge is not inside the band")
    start = max(3, int(round(fraction * edge)) | 1)
    for candidate in range(start, edge - SIGNAL_SPREAD):
        if candidate % 2 and math.gcd(candidate, points) == 1:
            return candidate
    raise ModelError(f"no coherent bin near {fraction} of the band edge")


def tone_bin(frequency, points=POINTS, rate=RATE):
    """The bin of a tone, which must be a whole number for the record to be coherent."""
    value = frequency * points / rate
    if not math.isfinite(value) or abs(value - round(value)) > 1e-9 * max(1.0, value):
        raise ModelError(f"{frequency!r} Hz is not on a bin of a {points}-point record at {rate:g} Hz")
    return int(round(value))


def sndr_db(output, signal, points=POINTS, osr=OSR):
    """Signal over noise and distortion in the band, from a Hann-windowed FFT of output, with the tone on
    bin signal and DC left out."""
    output = np.asarray(output, dtype=float)
    if output.size != points:
        raise ModelError(f"the record holds {output.size} samples, not {points}")
    if not np.all(np.isfinite(output)):
        raise ModelError("the record holds NaN or infinite samples")
    edge = band_bins(points, osr)
    if not SIGNAL_SPREAD + 1 <= signal <= edge - SIGNAL_SPREAD:
        raise ModelError(f"signal bin {signal} is not inside the band of bins 1 to {edge}")
    # the periodic Hann window, which puts a coherent tone on exactly three bins
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(points) / points)
    power = np.abs(np.fft.rfft(output * window)) ** 2
    inside = power[:edge + 1].copy()
    inside[:SIGNAL_SPREAD + 1] = 0.0
    tone = inside[signal - SIGNAL_SPREAD:signal + SIGNAL_SPREAD + 1].sum()
    inside[signal - SIGNAL_SPREAD:signal + SIGNAL_SPREAD + 1] = 0.0
    rest = inside.sum()
    if tone <= 0:
        raise ModelError("no tone on the signal bin")
    if rest <= 0:
        return math.inf
    return float(10 * math.log10(tone / rest))


# the loop

@dataclass(frozen=True)
class Loop:
    """A second-order single-bit loop with delaying integrators; x1 += a1 (u - b1 v), and x2 += a2 (x1 - b2 v)
    with the comparator on x2 for Boser-Wooley, or x2 += a2 x1 with the comparator on x2 + c1 x1 + u for input
    feedforward. Every level is in full scales of the DAC (v = +1 or -1). sign = -1 swaps the feedback to make
    a positive-feedback loop."""
    form: str = "boser-wooley"
    a1: float = 0.5
    a2: float = 0.5
    b1: float = 1.0
    b2: float = 1.0
    c1: float = 2.0
    sign: float = 1.0
    # integrators: dc gain of the OTA, feedback factor, transfer time over time constant, slew step in full
    # scales per transfer, gain error; None or zero means ideal
    gain: float | None = None
    beta: tuple = (0.5, 0.5)
    settling: float | None = None
    slew: float | None = None
    gain_error: tuple = (0.0, 0.0)
    # comparator, in full scales at its input
    offset: float = 0.0
    hysteresis: float = 0.0
    # input-referred noise each sample (full scales rms) and a static nonlinearity of the input charge
    noise: float = 0.0
    second: float = 0.0
    third: float = 0.0
    # each integrator's named linear terms of its bench: the input's move between two reads over the ideal
    # signal gain, and the previous bit's part of the DAC's charge; and the bit-transition term (bit times
    # previous bit), also a part of the DAC's charge
    feedthrough: tuple = (0.0, 0.0)
    memory: tuple = (0.0, 0.0)
    transition: tuple = (0.0, 0.0)
    # the part of the previous transfer's step that the amplifier finishes in this one
    tail: tuple = (0.0, 0.0)
    seed: int = 1

    def check(self):
        if self.form not in ("boser-wooley", "feedforward"):
            raise ModelError(f"form {self.form!r} is neither boser-wooley nor feedforward")
        for name in ("a1", "a2", "b1", "b2", "c1", "offset", "hysteresis", "noise", "second", "third"):
            value = getattr(self, name)
            if not math.isfinite(value):
                raise ModelError(f"{name} = {value!r} is not finite")
        for name in ("feedthrough", "memory", "transition", "tail", "gain_error", "beta"):
            value = getattr(self, name)
            if len(value) != 2 or not all(math.isfinite(part) for part in value):
                raise ModelError(f"{name} = {value!r} is not two finite numbers, one an integrator")
        for name, low in (("gain", 1.0), ("settling", 0.0), ("slew", 0.0)):
            value = getattr(self, name)
            if value is not None and not (math.isfinite(value) and value > low):
                raise ModelError(f"{name} = {value!r} must be a number above {low:g}")
        if self.hysteresis < 0 or self.noise < 0:
            raise ModelError("hysteresis and noise must not be negative")
        return self


@dataclass
class Result:
    stable: bool
    sndr_db: float | None
    bits: np.ndarray = field(repr=False)
    swing: tuple
    note: str = ""


def leak(loop, stage):
    """Pole and gain factor of a switched-capacitor integrator with finite OTA gain."""
    if loop.gain is None:
        return 1.0, 1.0
    beta = loop.beta[stage]
    return 1.0 - (1.0 - beta) / (loop.gain * beta + 1.0), loop.gain * beta / (loop.gain * beta + 1.0)


def settle(step, loop):
    """The change that an integrator output makes in one transfer whose ideal change is step: linear settling
    over loop.settling time constants a transfer, and a slew limit of loop.slew full scales a transfer."""
    if loop.settling is None and loop.slew is None:
        return step
    tau = 0.0 if loop.settling is None else 1.0 / loop.settling
    size = abs(step)
    if loop.slew is None or size <= loop.slew * tau:
        return step * (1.0 - math.exp(-loop.settling)) if tau else step
    slewing = size / loop.slew - tau
    if slewing >= 1.0:
        return math.copysign(loop.slew, step)
    if not tau:
        return step
    return step - math.copysign(loop.slew * tau * math.exp(-(1.0 - slewing) / tau), step)


def run(loop, amplitude, signal, points=POINTS, osr=OSR):
    """The loop driven by a sine of amplitude full scales on bin signal for points samples."""
    loop.check()
    if not (math.isfinite(amplitude) and 0 < amplitude < 1):
        raise ModelError(f"amplitude {amplitude!r} full scales is not between 0 and 1")
    band_bins(points, osr)
    rng = np.random.default_rng(loop.seed)
    phase = 2 * math.pi * signal * np.arange(points) / points
    drive = amplitude * np.sin(phase)
    drive = drive + loop.second * drive ** 2 + loop.third * drive ** 3
    if loop.noise:
        drive = drive + rng.normal(0.0, loop.noise, points)
    pole1, factor1 = leak(loop, 0)
    pole2, factor2 = leak(loop, 1)
    gain1, gain2 = (1 + loop.gain_error[0]) * factor1, (1 + loop.gain_error[1]) * factor2
    x1 = x2 = 0.0
    bit = 1.0
    bits = np.empty(points)
    peaks = [0.0, 0.0]
    following = np.append(drive[1:], drive[-1])
    last1 = last2 = 0.0
    for index in range(points):
        u = drive[index]
        seen = x2 + loop.c1 * x1 + u if loop.form == "feedforward" else x2
        threshold = loop.offset - bit * loop.hysteresis / 2
        previous = bit
        bit = 1.0 if seen > threshold else -1.0
        bits[index] = bit
        # the DAC's charge of each integrator with its memory of the previous bit and the transition term
        feedback1 = loop.sign * (bit + loop.memory[0] * previous + loop.transition[0] * bit * previous)
        feedback2 = loop.sign * (bit + loop.memory[1] * previous + loop.transition[1] * bit * previous)
        step1 = loop.a1 * (u - loop.b1 * feedback1)
        if loop.form == "feedforward":
            step2 = loop.a2 * x1
        else:
            step2 = loop.a2 * (x1 - loop.b2 * feedback2)
        before = x1
        x1 = (pole1 * x1 + gain1 * settle(step1, loop) + loop.feedthrough[0] * loop.a1 * (following[index] - u)
              + loop.tail[0] * last1)
        x2 = (pole2 * x2 + gain2 * settle(step2, loop) + loop.feedthrough[1] * loop.a2 * (x1 - before)
              + loop.tail[1] * last2)
        last1, last2 = step1, step2
        peaks = [max(peaks[0], abs(x1)), max(peaks[1], abs(x2))]
        if peaks[0] > RUNAWAY or peaks[1] > RUNAWAY:
            return Result(False, None, bits[:index + 1], tuple(peaks),
                          f"an integrator passed {RUNAWAY:g} full scales after {index + 1} samples")
    return Result(True, sndr_db(bits, signal, points, osr), bits, tuple(peaks))


def sweep(loop, amplitudes, fraction=0.3, points=POINTS, osr=OSR):
    signal = coherent_bin(fraction, points, osr)
    return {amplitude: run(loop, amplitude, signal, points, osr) for amplitude in amplitudes}


def ktc_noise(capacitances, temperature, full_scale, osr=OSR, phases=2):
    """Input-referred noise in the band (V rms) and per sample (full scales rms) of sampled capacitors.
    capacitances maps each capacitor to its value in F and the share of the input charge it is referred by
    (C / Cs for a DAC capacitor); each is sampled phases times a cycle."""
    kt = BOLTZMANN * (temperature + 273.15)
    total = 0.0
    parts = {}
    for name, (capacitance, weight) in capacitances.items():
        if not capacitance > 0:
            raise ModelError(f"capacitor {name} of {capacitance!r} F is not positive")
        parts[name] = phases * kt / capacitance * weight
        total += parts[name]
    return math.sqrt(total / osr), math.sqrt(total) / full_scale, {name: math.sqrt(value / osr)
                                                                   for name, value in parts.items()}


def with_noise(sndr, signal_rms, noise_rms):
    """SNDR in dB after adding noise_rms (V) in power to a record whose SNDR was sndr at signal_rms."""
    if sndr is None or not math.isfinite(sndr):
        base = 0.0
    else:
        base = (signal_rms / 10 ** (sndr / 20)) ** 2
    return 10 * math.log10(signal_rms ** 2 / (base + noise_rms ** 2))


FEEDFORWARD = {"form": "feedforward", "a1": 1.0, "a2": 1.0, "c1": 2.0}
