import math
import os
import tomllib
from pathlib import Path

import numpy as np
from spicelib import RawRead

from segprim import sim

WAVES = "waves.raw"
SETUP = "setup.txt"
SETUP_KEYS = (
    "period",
    "edge",
    "early",
    "levels",
    "record",
    "cycles",
    "current",
    "settle",
    "ron_read",
    "held_read",
    "edge_window",
)
COUNTS = ("levels", "record", "cycles")

# figure of each binding row and its bound
ROWS = {
    "sfdr": ("sampler.sfdr_db", "min"),
    "ron": ("sampler.ron_max_ohm", "max"),
    "vgs": ("sampler.vgs_min_ratio", "min"),
    "residual": ("sampler.residual_uv", "max"),
}


MeasureError = sim.MeasureError


def finite(name, values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError(f"{name} is empty")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    return values


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: cannot parse {text!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: {text} is not finite")
    return value


# run files

def read_setup(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing {path}")
    setup = {}
    for line_number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise MeasureError(f"{path}:{line_number}: cannot parse '{line}'")
        setup[fields[0]] = number(fields[1], f"{path}:{line_number}: {fields[0]}")
    missing = [key for key in SETUP_KEYS if key not in setup]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    for key in COUNTS:
        if setup[key] != int(setup[key]) or setup[key] < 1:
            raise MeasureError(f"{path}: {key} must be a positive count, not {setup[key]}")
        setup[key] = int(setup[key])
    return setup


def read_waves(path):
    """Vectors of an ngspice raw file, each checked finite, on an increasing time axis."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing {path}")
    try:
        raw = RawRead(str(path), verbose=False)
        names = raw.get_trace_names()
        waves = {name: np.array(raw.get_trace(name).get_wave()) for name in names}
        points = raw.get_raw_property("No. Points")
    # spicelib raises assorted exceptions on a damaged file
    except Exception as error:
        raise MeasureError(f"{path}: cannot read as a raw file: {error}") from None
    if not names or names[0] != "time" or len(set(names)) != len(names):
        raise MeasureError(f"{path}: the first vector must be time and each vector named once")
    for name, values in waves.items():
        if np.iscomplexobj(values):
            raise MeasureError(f"{path}: {name} is complex, not a transient")
    if not str(points).strip().isdigit() or int(points) != waves["time"].size:
        raise MeasureError(f"{path}: holds {waves['time'].size} points, its header says {points}")
    if waves["time"].size < 2:
        raise MeasureError(f"{path} holds fewer than two time points")
    waves = {name: finite(f"{path.name} {name}", values) for name, values in waves.items()}
    if np.any(np.diff(waves["time"]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return waves


def vector(waves, name):
    if name not in waves:
        raise MeasureError(f"vector {name} is missing from {WAVES}")
    return waves[name]


def sample(waves, name, times):
    time = waves["time"]
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if times.min() < time[0] or times.max() > time[-1]:
        raise MeasureError(f"{name} is read at {times.max():.4g} s, outside the record ending at {time[-1]:.4g} s")
    return np.interp(times, time, vector(waves, name))


def supply(waves):
    if "v(vdd)" in waves:
        value = float(np.median(waves["v(vdd)"]))
    elif os.environ.get("SIGNOFF_VDD"):
        try:
            value = float(os.environ["SIGNOFF_VDD"])
        except ValueError:
            raise MeasureError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']}") from None
    else:
        raise MeasureError("no v(vdd) in the record and SIGNOFF_VDD is not set")
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"supply {value} V is not a positive number")
    return value


# phases

def track_windows(setup):
    period = setup["period"]
    begin = period / 2 + setup["settle"]
    end = period - setup["early"]
    return [(index * period + begin, index * period + end) for index in range(setup["levels"] + setup["record"])]


def check_phases(waves, setup, vdd):
    clock = waves["time"], vector(waves, "v(clk)")
    for begin, end in track_windows(setup):
        inside = (clock[0] >= begin) & (clock[0] <= end)
        if not np.any(inside) or clock[1][inside].min() < vdd / 2:
            raise MeasureError(f"CLK is not high over the track window at {begin:.4g} s, timing differs from {SETUP}")
    period = setup["period"]
    for index in range(setup["levels"] + setup["record"] + 1):
        if sample(waves, "v(clk)", index * period + setup["held_read"])[0] > vdd / 2:
            raise MeasureError(f"CLK is not low at the held read of period {index}")


def check_length(waves, setup):
    period = setup["period"]
    stop = (setup["levels"] + setup["record"]) * period + period / 2
    end = waves["time"][-1]
    if abs(end - stop) > period / 4:
        raise MeasureError(f"record ends at {end:.4g} s, {setup['levels']} levels and {setup['record']} samples end at {stop:.4g} s")


def held_values(waves, setup):
    period = setup["period"]
    first = setup["levels"] + 1
    times = (first + np.arange(setup["record"])) * period + setup["held_read"]
    return sample(waves, "v(out)", times)


# figures

def amplitudes(held):
    held = finite("held values", held)
    count = held.size
    spectrum = np.abs(np.fft.rfft(held)) * 2 / count
    spectrum[0] /= 2
    # the Nyquist bin holds a whole amplitude, not half
    if count % 2 == 0:
        spectrum[-1] /= 2
    return spectrum


def sfdr_db(held, cycles):
    held = finite("held values", held)
    if not 0 < cycles < held.size / 2:
        raise MeasureError(f"fundamental bin {cycles} is outside a record of {held.size}")
    spectrum = amplitudes(held)
    fundamental = spectrum[cycles]
    spurs = np.delete(spectrum, [0, cycles])
    if fundamental <= 0:
        raise MeasureError("fundamental is zero")
    largest = spurs.max()
    if largest <= 0:
        raise MeasureError("no spur above zero, the record is not a simulation result")
    return float(20 * math.log10(fundamental / largest))


def fit(held, cycles):
    held = finite("held values", held)
    phase = 2 * math.pi * cycles * np.arange(held.size) / held.size
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones(held.size)])
    coefficients, *_ = np.linalg.lstsq(basis, held, rcond=None)
    return basis @ coefficients


# phases of one input cycle at which the rebuilt error is read, besides those of the samples
PHASES = 3600


def harmonic_orders(record, cycles):
    """The harmonic of the input that each bin of a coherent record holds: bin b holds the harmonic k with
    k * cycles = b modulo the record, k taken from -record/2 to record/2, and a negative k as the conjugate."""
    if math.gcd(record, cycles) != 1 or not 0 < cycles < record / 2:
        raise MeasureError(f"{cycles} cycles in {record} samples is not a coherent record")
    orders = (np.arange(record) * pow(cycles, -1, record)) % record
    return np.where(orders > record / 2, orders - record, orders)


def error_wave(held, cycles, phases):
    """The held values less the fit, rebuilt from the harmonics of the record as a function of the input
    phase in radians; sample n lies at the phase 2 pi cycles n / record. Harmonics above half the record
    alias onto lower ones and are taken as those."""
    held = finite("held values", held)
    orders = harmonic_orders(held.size, cycles)
    spectrum = np.fft.fft(held - fit(held, cycles))
    phases = np.asarray(phases, dtype=float)
    return np.real(np.exp(1j * np.outer(phases, orders)) @ spectrum) / held.size


def residual_peak(held, cycles):
    """Signed size and input phase in degrees of the largest rebuilt error over a whole input cycle, so that
    the figure does not hang on where the samples fall."""
    held = finite("held values", held)
    samples = np.mod(2 * math.pi * cycles * np.arange(held.size) / held.size, 2 * math.pi)
    phases = np.concatenate([np.linspace(0, 2 * math.pi, PHASES, endpoint=False), samples])
    wave = error_wave(held, cycles, phases)
    index = int(np.argmax(np.abs(wave)))
    return float(wave[index]), float(math.degrees(phases[index]))


def residual(held, cycles):
    return abs(residual_peak(held, cycles)[0])


def sampled_residual(held, cycles):
    """The largest error at the samples alone, as the record of 32 samples read the residual before."""
    held = finite("held values", held)
    return float(np.max(np.abs(held - fit(held, cycles))))


def vgs_min(waves, setup):
    time = waves["time"]
    gate = vector(waves, "v(xdut.gate)")
    drive = gate - np.maximum(vector(waves, "v(vin)"), vector(waves, "v(top)"))
    least = math.inf
    for begin, end in track_windows(setup):
        inside = (time >= begin) & (time <= end)
        if not np.any(inside):
            raise MeasureError(f"no time point in the track window at {begin:.4g} s")
        least = min(least, float(drive[inside].min()))
    return least


def ron_values(waves, setup):
    period = setup["period"]
    times = np.arange(setup["levels"]) * period + setup["ron_read"]
    drop = sample(waves, "v(vin)", times) - sample(waves, "v(top)", times)
    if setup["current"] <= 0:
        raise MeasureError(f"load current {setup['current']} A is not positive")
    return drop / setup["current"]


def ron_max(waves, setup):
    return float(np.max(ron_values(waves, setup)))


def clock_current(waves, setup):
    period = setup["period"]
    first = setup["levels"]
    count = setup["record"]

    begin, end = first * period, (first + count) * period
    supplied = np.diff(sample(waves, "charge_supply", [begin, end]))[0] / (end - begin)

    rises = (first + np.arange(count)) * period + period / 2
    edges = 0.0
    for name in ("charge_clk", "charge_clkp"):
        edges += np.sum(sample(waves, name, rises + setup["edge_window"]) - sample(waves, name, rises))
    return float(supplied + edges / count / period)


# limits

def read_limits(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing limits file {path}")
    try:
        document = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None
    rows = [row for row in document.get("spec", []) if isinstance(row, dict)]
    limits = {}
    for name, (figure, bound) in ROWS.items():
        found = [row for row in rows if row.get("name") == name]
        if not found:
            raise MeasureError(f"{path} has no row named {name}")
        if len(found) > 1:
            raise MeasureError(f"{path} has {len(found)} rows named {name}")
        row = found[0]
        if row.get("stretch", False):
            raise MeasureError(f"row {name} in {path} is a stretch row, refusing it")
        if row.get("figure") != figure:
            raise MeasureError(f"row {name} in {path} judges {row.get('figure')}, not {figure}")
        value = row.get(bound)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise MeasureError(f"row {name} in {path} has no numeric {bound}")
        limits[name] = (bound, float(value))
    return limits


def passes(figures, limits):
    keys = {"sfdr": "sfdr_db", "ron": "ron_max_ohm", "vgs": "vgs_min_ratio", "residual": "residual_uv"}
    for name, (bound, value) in limits.items():
        figure = figures[keys[name]]
        if not math.isfinite(figure):
            raise MeasureError(f"{keys[name]} is not finite")
        if bound == "min" and figure < value:
            return False
        if bound == "max" and figure > value:
            return False
    return True


# whole run

def figures(folder, limits_path=None):
    folder = Path(folder)
    setup = read_setup(folder / SETUP)
    waves = read_waves(folder / WAVES)
    check_length(waves, setup)
    vdd = supply(waves)
    check_phases(waves, setup, vdd)

    held = held_values(waves, setup)
    result = {
        "sfdr_db": sfdr_db(held, setup["cycles"]),
        "residual_uv": residual(held, setup["cycles"]) * 1e6,
        "sampled_residual_uv": sampled_residual(held, setup["cycles"]) * 1e6,
        "vgs_min_ratio": vgs_min(waves, setup) / vdd,
        "ron_max_ohm": ron_max(waves, setup),
        "clock_current_ua": clock_current(waves, setup) * 1e6,
    }
    for name, value in result.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    if limits_path is not None:
        result["pass"] = int(passes(result, read_limits(limits_path)))
    return result
