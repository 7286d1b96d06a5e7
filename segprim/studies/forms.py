import argparse
import math
import sys
from pathlib import Path

from segprim import sim
from segprim.sampler import measure
from segprim.studies import montecarlo
from segprim.studies.characterise import FORMS as CHARACTERISED
from segprim.studies.crossings import CORNERS, cells
from segprim.studies.montecarlo import SampleError

LIMITS = Path("signoff/segprim.limits.toml")
FIVE = [0.2, 0.4, 0.6, 0.8, 1.0]
THREE = [0.2, 0.6, 1.0]

# short forms of the sampler bench, each a whole record and staircase; the residual of every one is the peak
# of the error rebuilt over a continuous input phase
CANDIDATES = {
    "committed": {"record": 32, "cycles": 15, "levels": FIVE},
    "n23": {"record": 23, "cycles": 11, "levels": FIVE},
    "n23_three": {"record": 23, "cycles": 11, "levels": THREE},
    "n19": {"record": 19, "cycles": 9, "levels": FIVE},
    "n19_three": {"record": 19, "cycles": 9, "levels": THREE},
    "n16": {"record": 16, "cycles": 7, "levels": FIVE},
    "n15": {"record": 15, "cycles": 7, "levels": FIVE},
}
LONG = "long"
FORMS = {**CANDIDATES, LONG: CHARACTERISED["long"]}

# how far a candidate may read on the safe side of the committed form and of the long form: SFDR at most
# SFDR_ABOVE higher, residual at most RESIDUAL_BELOW lower as a share, Vgs at most VGS_ABOVE higher and Ron at
# most RON_BELOW lower
SFDR_ABOVE = 0.3
RESIDUAL_BELOW = 0.02
VGS_ABOVE = 3e-4
RON_BELOW = 0.03


def excesses(found, reference):
    """How far each figure reads on the optimistic side of the reference beyond its bound; positive values
    are misses, in dB, as a share of the residual, in VDD and in ohm."""
    return {
        "sfdr_db": found["sfdr_db"] - reference["sfdr_db"] - SFDR_ABOVE,
        "residual_uv": (1 - RESIDUAL_BELOW) - found["residual_uv"] / reference["residual_uv"],
        "vgs_min_ratio": found["vgs_min_ratio"] - reference["vgs_min_ratio"] - VGS_ABOVE,
        "ron_max_ohm": reference["ron_max_ohm"] - found["ron_max_ohm"] - RON_BELOW,
    }


def misses(found, reference):
    for figure in ("sfdr_db", "residual_uv", "vgs_min_ratio", "ron_max_ohm"):
        value = reference.get(figure)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or (figure == "residual_uv" and value <= 0):
            raise SampleError(f"reference figure {figure} is {value!r}, not a figure to hold a form against")
    return [figure for figure, excess in excesses(found, reference).items() if excess > 0]


def study(folder, names, points, netlists, jobs, reference, limits=LIMITS, long_points=()):
    """Every named form at every (corner, seed) point, and the long form at each corner among the points and
    at the long points. Moves are taken from the reference figures of the committed form on the same runs."""
    order = [corner["name"] for corner in CORNERS]
    missing = [montecarlo.point_name(*point) for point in points if point not in reference]
    if missing:
        raise SampleError(f"no reference figures for {', '.join(missing)}")
    nominal = [corner for corner in order if (corner, None) in points]
    strays = [montecarlo.point_name(*point) for point in long_points if point not in points]
    if strays:
        raise SampleError(f"the long form is asked for at {', '.join(strays)}, which the study does not run")
    held_long = [(corner, None) for corner in nominal] + [point for point in long_points if point[1] is not None]
    runs = {(name, corner, seed): (None, FORMS[name]) for name in names for corner, seed in points}
    runs.update({(LONG, corner, seed): (None, FORMS[LONG]) for corner, seed in held_long})
    results = montecarlo.run_resumed(folder, runs, netlists, jobs, limits)
    return report(names, points, held_long, results, reference)


def report(names, points, held_long, results, reference):
    width = max(len(name) for name in names) + 2
    lines = [f"short forms of the sampler bench at 1.08 V on {len(points)} runs, against the committed form's "
             f"figures on the same runs and the long form on {len(held_long)} of them",
             f"{'form':<{width}}{'run':<18}{'seconds':>9}{'sfdr dB':>10}{'resid uV':>10}{'sampled':>10}"
             f"{'vgs':>10}{'ron ohm':>10}{'d sfdr':>9}{'d resid':>9}{'vs long':>9}  misses"]
    summary = {}
    for name in names:
        seconds, moves, below, below_long, verdicts = [], [], [], [], []
        for corner, seed in points:
            record = results[(name, corner, seed)]
            found = record["figures"]
            committed = reference[(corner, seed)]
            held = [f"{figure} against the committed form" for figure in misses(found, committed)]
            move = {figure: found[figure] - committed[figure]
                    for figure in ("sfdr_db", "residual_uv", "vgs_min_ratio", "ron_max_ohm")}
            share = found["residual_uv"] / committed["residual_uv"] - 1
            long_share = float("nan")
            if (corner, seed) in held_long:
                long = results[(LONG, corner, seed)]["figures"]
                held += [f"{figure} against the long form" for figure in misses(found, long)]
                long_share = found["residual_uv"] / long["residual_uv"] - 1
                below_long.append(long_share)
            moves.append(move)
            below.append(share)
            seconds.append(record["seconds"])
            run = montecarlo.point_name(corner, seed)
            verdicts += [f"{run} {text}" for text in held]
            lines.append(f"{name:<{width}}{run:<18}{record['seconds']:>9.1f}{found['sfdr_db']:>10.4f}"
                         f"{found['residual_uv']:>10.4f}{found.get('sampled_residual_uv', float('nan')):>10.4f}"
                         f"{found['vgs_min_ratio']:>10.6f}{found['ron_max_ohm']:>10.4f}{move['sfdr_db']:>+9.4f}"
                         f"{100 * share:>+8.2f}%{100 * long_share:>+8.2f}%  {', '.join(held) or '-'}")
        summary[name] = (sum(seconds) / len(seconds), montecarlo.largest_moves(moves), min(below),
                         min(below_long) if below_long else float("nan"), verdicts)
    for corner, seed in held_long:
        record = results[(LONG, corner, seed)]
        found = record["figures"]
        lines.append(f"{LONG:<{width}}{montecarlo.point_name(corner, seed):<18}{record['seconds']:>9.1f}"
                     f"{found['sfdr_db']:>10.4f}"
                     f"{found['residual_uv']:>10.4f}{found.get('sampled_residual_uv', float('nan')):>10.4f}"
                     f"{found['vgs_min_ratio']:>10.6f}{found['ron_max_ohm']:>10.4f}")
    lines.append(f"each form: mean seconds a run, largest moves of either sign from the committed form, the lowest "
                 f"residual against the committed form and against the long form, and whether every run reads "
                 f"the SFDR at most {SFDR_ABOVE:g} dB higher and the residual at most {100 * RESIDUAL_BELOW:g}% lower")
    lines.append(f"{'form':<{width}}{'seconds':>9}{'d sfdr':>9}{'d resid':>9}{'d vgs':>11}{'d ron':>9}"
                 f"{'lowest':>9}{'vs long':>9}  verdict")
    for name, (mean, largest, lowest, lowest_long, verdicts) in summary.items():
        form = FORMS[name]
        verdict = "within" if not verdicts else f"outside ({'; '.join(verdicts[:3])}" \
            + (f" and {len(verdicts) - 3} more)" if len(verdicts) > 3 else ")")
        lines.append(f"{name:<{width}}{mean:>9.1f}{largest['sfdr_db']:>+9.4f}{largest['residual_uv']:>+9.4f}"
                     f"{largest['vgs_min_ratio']:>+11.7f}{largest['ron_max_ohm']:>+9.4f}{100 * lowest:>+8.2f}%"
                     f"{100 * lowest_long:>+8.2f}%  {verdict}; {form['record']} samples at "
                     f"{form['cycles']}/{form['record']} fs, {len(form['levels'])} levels")
    return "\n".join(lines)


def long_point(text):
    corner, _, seed = text.partition(":")
    if not seed.isdigit() or int(seed) < 1:
        raise SampleError(f"{text!r} is not a mismatch run such as ff_hot:40")
    return corner, int(seed)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m segprim.studies.forms")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--reference", type=Path, default=Path("build/signoff/segprim/spec/sampler"),
                        help="folder of the sign-off run's sampler runs of the committed form")
    parser.add_argument("--forms", default=",".join(name for name in CANDIDATES if name != "committed"))
    parser.add_argument("--corners", default="tt,ff_hot,fs_hot,tt_hot", help="corners of the mismatch seeds")
    parser.add_argument("--seeds", type=montecarlo.seed_list, default=list(range(1, 41)))
    parser.add_argument("--nominal", default=",".join(corner["name"] for corner in CORNERS),
                        help="corners run without mismatch, each also in the long form")
    parser.add_argument("--long-at", default="", help="mismatch runs, such as tt:5,ff_hot:40, that the long form "
                        "also runs, beside the nominal corners")
    parser.add_argument("--cells", type=Path, default=Path("build/extracted"))
    parser.add_argument("--jobs", type=int, default=sim.cores())
    parser.add_argument("--limits", type=Path, default=LIMITS)
    arguments = parser.parse_args(argv)

    try:
        names = arguments.forms.split(",")
        unknown = [name for name in names if name not in CANDIDATES]
        if unknown:
            raise SampleError(f"no form {', '.join(unknown)}; the forms are {', '.join(CANDIDATES)}")
        corners = [] if arguments.corners == "none" else arguments.corners.split(",")
        nominal = [] if arguments.nominal == "none" else arguments.nominal.split(",")
        points = montecarlo.study_points(corners, arguments.seeds, nominal)
        long_points = [long_point(text) for text in arguments.long_at.split(",") if text]
        reference = montecarlo.reference_figures(arguments.reference, points)
        text = study(arguments.folder, names, points, cells(arguments.cells), arguments.jobs, reference,
                     arguments.limits, long_points)
    except (SampleError, measure.MeasureError, FileNotFoundError) as error:
        print(f"forms: {error}", file=sys.stderr)
        return 1
    arguments.folder.mkdir(parents=True, exist_ok=True)
    (arguments.folder / "forms.txt").write_text(text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
