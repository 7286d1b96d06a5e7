"""Figures of one ota bench run from the files that its deck wrote: gain_db, ugf_mhz, loop_mhz, pm_deg, range_low_v,
range_high_v and swing_v. The deck itself prints offset_mv, current_ua and noise_uv.

The open-loop gain is A = -v(out)/v(inn) and the loop gain T = -v(sum)/v(inn), where SUM is the summing node of
the first integrator's capacitors. The loop crossover is the highest frequency at which |T| falls through 1, and
the phase margin is 180 degrees plus the phase of T there, the phase followed up from 0 at the lowest frequency.
The output range is the run of output levels, about the mid level, where the gain at 10 Hz is within 6 dB of its
peak over the levels of the sweep, its ends interpolated linearly.
"""
import argparse
import cmath
import math
import sys
from pathlib import Path

from segprim import sim
from segprim.sim import MeasureError
from segprim.modulator.otabench import settings

FILES = ("ota_ac.txt", "ota_level.txt", "ota_gain.txt")


def rows(path, columns):
    """Numeric rows of a wrdata file, each with the given number of columns."""
    if not path.exists():
        raise MeasureError(f"{path.name} is missing")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != columns:
            raise MeasureError(f"{path.name} line {number} has {len(words)} columns, not {columns}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path.name} line {number} is not numeric: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path.name} line {number} holds a value that is not finite")
        found.append(values)
    if not found:
        raise MeasureError(f"{path.name} is empty")
    return found


def unwrap(phases):
    out, offset = [], 0.0
    for index, phase in enumerate(phases):
        if index:
            step = phase + offset - out[-1]
            while step > math.pi:
                offset -= 2 * math.pi
                step -= 2 * math.pi
            while step < -math.pi:
                offset += 2 * math.pi
                step += 2 * math.pi
        out.append(phase + offset)
    return out


def crossing(frequencies, magnitudes, last=False):
    """Frequency at which the magnitude falls through 1, by log interpolation: the first fall, or the last."""
    found = None
    for index in range(1, len(frequencies)):
        high, low = magnitudes[index - 1], magnitudes[index]
        if high >= 1.0 > low:
            fraction = math.log(high) / (math.log(high) - math.log(low))
            place = math.exp(math.log(frequencies[index - 1]) + fraction * (math.log(frequencies[index]) -
                                                                              math.log(frequencies[index - 1])))
            found = (place, index - 1, fraction)
            if not last:
                return found
    return found


def ac_figures(table):
    frequencies, gains, loops = [], [], []
    for row in table:
        frequency, out, inn, summed = row[0], complex(row[1], row[2]), complex(row[4], row[5]), complex(row[7], row[8])
        if abs(inn) == 0:
            raise MeasureError(f"v(inn) is zero at {frequency:g} Hz")
        if row[3] != frequency or row[6] != frequency:
            raise MeasureError(f"ota_ac.txt has unequal frequency columns at {frequency:g} Hz")
        frequencies.append(frequency)
        gains.append(-out / inn)
        loops.append(-summed / inn)
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise MeasureError("ota_ac.txt frequencies do not rise")
    gain_db = 20 * math.log10(abs(gains[0]))
    unity = crossing(frequencies, [abs(value) for value in gains])
    if unity is None:
        raise MeasureError("the open-loop gain never falls through 1 within the sweep")
    loop = crossing(frequencies, [abs(value) for value in loops], last=True)
    if loop is None:
        raise MeasureError("the loop gain never falls through 1 within the sweep")
    phases = unwrap([cmath.phase(value) for value in loops])
    if abs(phases[0]) > math.pi / 2:
        raise MeasureError(f"the loop gain starts at {math.degrees(phases[0]):.1f} degrees, so the loop is not negative")
    place, index, fraction = loop
    phase = phases[index] + fraction * (phases[index + 1] - phases[index])
    return {"gain_db": gain_db, "ugf_mhz": unity[0] / 1e6, "loop_mhz": place / 1e6,
            "pm_deg": 180.0 + math.degrees(phase)}


def range_figures(levels, gains, mid):
    """Output range from the level sweep: the gain at 10 Hz at each operating point of OUT; the ends are
    interpolated where the gain crosses half its peak."""
    if len(levels) != len(gains):
        raise MeasureError(f"{len(levels)} output levels but {len(gains)} gains in the range sweep")
    if len(levels) < 5:
        raise MeasureError(f"the range sweep has {len(levels)} points, too few to bound a range")
    points = []
    for level, gain in zip(levels, gains):
        out, inn = complex(gain[1], gain[2]), complex(gain[4], gain[5])
        if abs(inn) == 0:
            raise MeasureError(f"v(inn) is zero at the level {level[1]:g} V")
        points.append((level[1], abs(out / inn)))
    points.sort()
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise MeasureError("the output levels of the range sweep do not rise")
    peak = max(gain for _, gain in points)
    half = peak / 2
    start = min(range(len(points)), key=lambda index: abs(points[index][0] - mid))
    if points[start][1] < half:
        raise MeasureError(f"the gain at the mid level {points[start][0]:.3f} V is more than 6 dB below its peak")
    low = high = start
    while low > 0 and points[low - 1][1] >= half:
        low -= 1
    while high < len(points) - 1 and points[high + 1][1] >= half:
        high += 1
    if low == 0 or high == len(points) - 1:
        raise MeasureError("the output range reaches the end of the sweep, so the sweep does not bound it")

    def edge(inside, outside):
        (x0, g0), (x1, g1) = points[inside], points[outside]
        return x0 + (g0 - half) / (g0 - g1) * (x1 - x0)

    bottom, top = edge(low, low - 1), edge(high, high + 1)
    return {"range_low_v": bottom, "range_high_v": top, "swing_v": min(mid - bottom, top - mid),
            "peak_gain_db": 20 * math.log10(peak)}


def figures(folder, mid=None):
    folder = Path(folder)
    mid = settings()["mid"] if mid is None else mid
    found = ac_figures(rows(folder / "ota_ac.txt", 9))
    found.update(range_figures(rows(folder / "ota_level.txt", 4), rows(folder / "ota_gain.txt", 6), mid))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m segprim.modulator.otapost")
    parser.add_argument("folder", nargs="?", type=Path, help="run folder, else $SIGNOFF_DIR")
    arguments = parser.parse_args(argv)
    folder = sim.run_folder(arguments.folder, "otapost")
    if folder is None:
        return 2
    return sim.report_figures("otapost", lambda: figures(folder))


if __name__ == "__main__":
    sys.exit(main())
