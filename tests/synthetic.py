import math
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "segprim.limits.toml"

SETUP = {
    "period": 100e-9,
    "edge": 1e-9,
    "early": 2e-9,
    "levels": 5,
    "record": 32,
    "cycles": 15,
    "current": 20e-6,
    "settle": 10e-9,
    "ron_read": 95e-9,
    "held_read": 46e-9,
    "edge_window": 3e-9,
}


def sine_record(amplitude=0.4, spurs=(), offset=0.0, phase=0.3, record=32, cycles=15):
    index = np.arange(record)
    angle = 2 * math.pi * cycles * index / record
    held = offset + amplitude * np.sin(angle + phase)
    for harmonic, size in spurs:
        held = held + size * np.cos(harmonic * angle)
    return held


def ramps(time, first, period, edge):
    elapsed = np.clip(time - first, 0, None)
    count = np.floor(elapsed / period)
    return np.where(time >= first, count + np.clip((elapsed - count * period) / edge, 0, 1), 0.0)


def write_run(
    folder,
    held=None,
    ron=(100.0,) * 5,
    drive=None,
    vdd=1.08,
    supply_current=1e-6,
    clock_charge=50e-15,
    phase_charge=20e-15,
    setup=None,
    columns=None,
):
    setup = {**SETUP, **(setup or {})}
    period = setup["period"]
    levels = setup["levels"]
    record = setup["record"]
    periods = levels + record
    held = sine_record(record=record, cycles=setup["cycles"]) if held is None else np.asarray(held)
    drive = [0.95 * vdd] * periods if drive is None else drive

    time = np.arange(round(((periods + 0.5) * period) / 0.5e-9) + 1) * 0.5e-9
    index = np.minimum((time // period).astype(int), periods)
    offset = time - index * period
    track = offset >= period / 2

    steps = [0.2 + 0.2 * level for level in range(levels)]
    vin = np.where(index < levels, np.array(steps + [0.6] * (periods + 1 - levels))[index], 0.6)
    drop = np.zeros_like(time)
    for level in range(levels):
        drop[(index == level) & track] = ron[level] * setup["current"]
    top = vin - drop
    gate = np.where(track, vin + np.array(list(drive) + [0.0])[index], 0.0)
    out = np.zeros_like(time)
    for sample in range(record):
        out[index == levels + 1 + sample] = held[sample]

    # charge drawn on each rising edge and handed back on the falling edge
    rising = ramps(time, period / 2, period, setup["edge"])
    falling = ramps(time, period, period, setup["edge"])

    data = {
        "time": time,
        "v(vin)": vin,
        "v(top)": top,
        "v(out)": out,
        "v(vdd)": np.full_like(time, vdd),
        "v(clk)": np.where(track, vdd, 0.0),
        "v(xdut.gate)": gate,
        "charge_supply": supply_current * time,
        "charge_clk": clock_charge * (rising - falling),
        "charge_clkp": phase_charge * (rising - falling),
    }
    if columns is not None:
        data = {name: data[name] for name in ["time", *columns]}

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_raw(folder / "waves.raw", data)
    (folder / "setup.txt").write_text("".join(f"{key} {value}\n" for key, value in setup.items()))
    return folder


def write_raw(path, data, points=None):
    """Vectors in ngspice's binary raw format, time first; points overrides the header's count."""
    names = list(data)
    count = len(data[names[0]])
    kinds = {"time": "time"}
    header = [
        "Title: synthetic sampler record",
        "Date: none",
        "Command: ngspice raw format, written by tests/synthetic.py",
        "Plotname: Transient Analysis (linearized)",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {count if points is None else points}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = kinds.get(name, "voltage" if name.startswith("v(") else "charge")
        header.append(f"\t{index}\t{name}\t{kind}")
    header.append("Binary:")
    body = np.column_stack([np.asarray(data[name], dtype="<f8") for name in names]).tobytes()
    Path(path).write_bytes(("\n".join(header) + "\n").encode() + body)
