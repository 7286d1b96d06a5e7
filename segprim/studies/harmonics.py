import argparse
import sys
from pathlib import Path

from segprim.sampler import measure


def harmonic(held, cycles, order):
    """Amplitude of a harmonic of the held record, at the bin it aliases to."""
    spectrum = measure.amplitudes(held)
    count = len(held)
    if not 0 < cycles < count / 2:
        raise measure.MeasureError(f"fundamental bin {cycles} is outside a record of {count}")
    alias = (order * cycles) % count
    alias = min(alias, count - alias)
    if alias in (0, cycles):
        raise measure.MeasureError(f"harmonic {order} of bin {cycles} falls on bin {alias} in a record of {count}")
    return float(spectrum[alias])


def read(folder):
    folder = Path(folder)
    setup = measure.read_setup(folder / measure.SETUP)
    held = measure.held_values(measure.read_waves(folder / measure.WAVES), setup)
    return {order: harmonic(held, setup["cycles"], order) for order in (2, 3)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m segprim.studies.harmonics",
                                     description="second and third harmonic of sampler runs")
    parser.add_argument("folders", nargs="+", type=Path)
    arguments = parser.parse_args(argv)
    status = 0
    for folder in arguments.folders:
        try:
            found = read(folder)
        except (FileNotFoundError, measure.MeasureError) as error:
            print(f"{folder}: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{folder.name:<16} HD2 {found[2] * 1e6:8.2f} uV  HD3 {found[3] * 1e6:8.2f} uV")
    return status


if __name__ == "__main__":
    sys.exit(main())
