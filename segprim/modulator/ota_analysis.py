"""Hand figures of the ota from the operating points of its own devices (modulator document, section Amplifier).

The schematic is solved once at dc with its output at the mid level, as in the ota bench; the small-signal
parameters of each device (gm, gds) then give the figures by the textbook expressions:

    A0     = gm1 Rout1 gm11 (ro11 || ro12)
    Rout1  = [gm6 ro6 (ro4 || ro2)] || [gm8 ro8 ro10]
    f_u    = gm1 / (2 pi Cc)               (cascode compensation: the first stage's current into Cc)
    f_loop = beta f_u, beta = Cf1 / (Cf1 + Cs + Cdac1 + Cp + Cin)
    S_in   = 2 x 4 k T gamma (gm1 + gm4 + gm10) / gm1^2        (thermal floor of the first stage)

where 1, 2 are the input pair's output-side device, 4 the sink, 6 and 8 the NMOS and PMOS cascodes, 10 the load
and 11, 12 the output devices, all on the output side of the first stage.
"""
import argparse
import math
import sys
from pathlib import Path

from segprim import sim
from segprim.modulator import ota, otabench

PARAMETERS = ("gm", "gds", "ids", "vth", "vds", "vgs")
# output-side devices of each role
ROLES = {"input": "xinput_b", "sink": "xsink_b", "cascode_n": "xcascode_n_2", "cascode_p": "xcascode_p_2",
         "load": "xload_b", "out_p": "xout_p", "out_n": "xout_n"}


class AnalysisError(ValueError):
    pass


def models():
    return {name: model for name, model, *_ in ota.devices()}


def parse(text, names):
    points = {name: {} for name in names}
    for line in text.splitlines():
        words = line.split()
        if words[:1] != ["op"]:
            continue
        if len(words) != 4 or words[1] not in points:
            raise AnalysisError(f"unreadable operating point line {line!r}")
        try:
            value = float(words[3])
        except ValueError:
            raise AnalysisError(f"unreadable value in {line!r}") from None
        if not math.isfinite(value):
            raise AnalysisError(f"{line!r} is not finite")
        points[words[1]][words[2]] = value
    for name in names:
        missing = [parameter for parameter in PARAMETERS if parameter not in points[name]]
        if missing:
            raise AnalysisError(f"no {missing[0]} for {name} in the operating point log")
    return points


def operating_points(folder, cell, corner):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    found = models()
    names = sorted(set(ROLES.values()))
    deck = folder / "ota_op.sp"
    deck.write_text(sim.load("ota_op.sp.j2").render(
        cell=str(Path(cell).resolve()), corner=corner, bench=otabench.settings(),
        devices=[(name, found[name]) for name in names], parameters=PARAMETERS))
    sim.spiceinit(folder)
    sim.run(deck, folder, output=None)
    return parse((folder / "ngspice.log").read_text(), names)


def parallel(*values):
    return 1 / sum(1 / value for value in values)


def figures(points, cc=None, bench=None):
    """Hand figures of the ota cell with the first integrator's load, or of cc and bench's load if given."""
    bench = bench or otabench.settings()
    cc = ota.capacitance() if cc is None else cc
    role = {key: points[name] for key, name in ROLES.items()}
    ro = {key: 1 / value["gds"] for key, value in role.items()}
    gm = {key: value["gm"] for key, value in role.items()}
    nmos_side = gm["cascode_n"] * ro["cascode_n"] * parallel(ro["sink"], ro["input"])
    pmos_side = gm["cascode_p"] * ro["cascode_p"] * ro["load"]
    first = gm["input"] * parallel(nmos_side, pmos_side)
    second = gm["out_p"] * parallel(ro["out_p"], ro["out_n"])
    beta = bench["cf"] / (bench["cf"] + bench["cin"])
    unity = gm["input"] / (2 * math.pi * cc)
    return {"gain_db": 20 * math.log10(first * second), "first_db": 20 * math.log10(first),
            "second_db": 20 * math.log10(second), "ugf_mhz": unity / 1e6, "loop_mhz": beta * unity / 1e6,
            "beta": beta, "gm1_ms": gm["input"] * 1e3, "cc_ff": cc * 1e15}


BOLTZMANN = 1.380649e-23
# channel thermal noise factor of a saturated MOS in strong inversion, taken for every device here
GAMMA = 2 / 3


def thermal_floor(points, temp):
    """Input-referred thermal noise density of the first stage, V/sqrt(Hz): both devices of the input pair, the
    sinks and the PMOS loads, each 4 k T gamma gm referred through gm1 squared; the cascodes, whose noise
    returns to their own source, and the output stage, which the first stage's gain divides, are left out."""
    gm1 = points[ROLES["input"]]["gm"]
    total = sum(points[ROLES[role]]["gm"] for role in ("input", "sink", "load")) / gm1 ** 2
    return math.sqrt(2 * 4 * BOLTZMANN * (temp + 273.15) * GAMMA * total)


def report(points, found):
    lines = ["device          gm (mS)   gds (uS)   ids (uA)   vgs (V)   vds (V)"]
    for key, name in ROLES.items():
        point = points[name]
        lines.append(f"{key:14s} {point['gm'] * 1e3:8.4f} {point['gds'] * 1e6:10.4f} {abs(point['ids']) * 1e6:10.3f}"
                     f" {point['vgs']:9.4f} {point['vds']:9.4f}")
    lines.append(f"first stage {found['first_db']:.2f} dB, second stage {found['second_db']:.2f} dB, "
                 f"gain {found['gain_db']:.2f} dB")
    lines.append(f"gm1 {found['gm1_ms']:.4f} mS, Cc {found['cc_ff']:.1f} fF: unity-gain frequency "
                 f"{found['ugf_mhz']:.2f} MHz; feedback factor {found['beta']:.3f}: loop crossover "
                 f"{found['loop_mhz']:.2f} MHz")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m segprim.modulator.ota_analysis")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--cell", type=Path, default=Path("build/views/ota.spice"))
    parser.add_argument("--process", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--vdd", type=float, default=1.08)
    arguments = parser.parse_args(argv)
    corner = {"process": arguments.process, "cap": "typ", "temp": arguments.temp, "vdd": arguments.vdd}
    try:
        points = operating_points(arguments.folder, arguments.cell, corner)
    except (AnalysisError, RuntimeError) as error:
        print(f"ota_analysis: {error}", file=sys.stderr)
        return 2
    print(report(points, figures(points)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
