import argparse
import hashlib
import json
import math
import os
import queue
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from scipy.stats import beta

from segprim import sim
from segprim.sampler import bench, measure
from segprim.studies.crossings import CORNERS, cells

LIMITS = Path("signoff/segprim.limits.toml")
SAMPLES = 500
CONFIDENCE = 0.95
VDD = 1.08
# figure of each binding row, in the order of the table
FIGURES = {"sfdr": "sfdr_db", "ron": "ron_max_ohm", "vgs": "vgs_min_ratio", "residual": "residual_uv"}
UNITS = {"sfdr": "dB", "ron": "ohm", "vgs": "VDD", "residual": "uV"}
TOGETHER = "all four"
FORM_KEYS = ("record", "cycles", "levels")
DRAW = re.compile(r"^@n\.xdut\.(\S+)\.nsg13_lv_nmos\[delvto\]\s*=\s*(\S+)\s*$", re.MULTILINE)


class SampleError(Exception):
    pass


# statistics

def interval(passed, total, confidence=CONFIDENCE):
    """Two-sided Clopper-Pearson interval of a yield of passed out of total."""
    if isinstance(passed, bool) or isinstance(total, bool) or not isinstance(passed, int) \
            or not isinstance(total, int) or total < 1 or not 0 <= passed <= total:
        raise ValueError(f"{passed!r} of {total!r} is not a count of samples")
    if not 0 < confidence < 1:
        raise ValueError(f"confidence {confidence!r} is not between 0 and 1")
    tail = (1 - confidence) / 2
    low = 0.0 if passed == 0 else float(beta.ppf(tail, passed, total - passed + 1))
    high = 1.0 if passed == total else float(beta.ppf(1 - tail, passed + 1, total - passed))
    return low, high


def meets(bound, limit, value):
    if not math.isfinite(value):
        return False
    return value >= limit if bound == "min" else value <= limit


def worst(bound, values):
    """The value furthest toward the row's limit: least for a lower limit, greatest for an upper one."""
    if not values:
        return float("nan")
    return min(values) if bound == "min" else max(values)


def moments(values):
    if not values:
        return float("nan"), float("nan")
    mean = sum(values) / len(values)
    if len(values) < 2:
        return mean, float("nan")
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


# sample files

def sample_path(folder, seed):
    return Path(folder) / "samples" / f"seed_{seed:04d}.json"


def write_record(path, record):
    """A record as JSON, through a temporary file and a rename, so that no reader sees half of it."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    spare = path.with_suffix(".part")
    spare.write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    os.replace(spare, path)
    return path


def write_sample(folder, seed, record):
    return write_record(sample_path(folder, seed), record)


def read_sample(folder, seed):
    """The record of one seed; a missing, garbled or foreign file is an error, never a pass."""
    path = sample_path(folder, seed)
    if not path.is_file():
        raise SampleError(f"no sample file {path}")
    try:
        record = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SampleError(f"{path} is garbled: {error}") from None
    if not isinstance(record, dict) or record.get("seed") != seed:
        raise SampleError(f"{path} is not the record of seed {seed}")
    status = record.get("status")
    if status == "failed":
        if not isinstance(record.get("reason"), str) or not record["reason"]:
            raise SampleError(f"{path} records a failure without its reason")
        return record
    if status != "ok":
        raise SampleError(f"{path} has status {status!r}, neither ok nor failed")
    found = record.get("figures")
    if not isinstance(found, dict):
        raise SampleError(f"{path} has no figures")
    for figure in FIGURES.values():
        value = found.get(figure)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SampleError(f"{path} has no finite {figure}")
    draw = record.get("drawn")
    value = draw.get("delvto_v") if isinstance(draw, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SampleError(f"{path} has no drawn threshold shift")
    return record


def read_samples(folder, count):
    return [read_sample(folder, seed) for seed in range(1, count + 1)]


# one sample

def fingerprint(netlists):
    """Short hash of the netlists that a sample simulates, so that a resumed run never mixes two layouts."""
    digest = hashlib.sha256()
    for name in sorted(netlists):
        digest.update(name.encode() + b"\0" + Path(netlists[name]).read_bytes() + b"\0")
    return digest.hexdigest()[:16]


def first_nmos(netlist):
    """Instance name of the first sg13_lv_nmos in a netlist, whose drawn threshold shift each run prints."""
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0][:1] in "xX" and fields[5] == "sg13_lv_nmos":
            return fields[0].lower()
    raise SampleError(f"{netlist} has no sg13_lv_nmos")


def drawn(log):
    """The threshold shift that the run drew for the printed device, from its ngspice log."""
    found = DRAW.findall(log)
    if len(found) != 1:
        raise SampleError(f"the run log prints {len(found)} drawn threshold shifts, not one")
    name, value = found[0]
    try:
        return name, float(value)
    except ValueError:
        raise SampleError(f"the drawn threshold shift {value!r} is not a number") from None


def form_of(form=None):
    """Record length, fundamental bin and staircase of the sampler bench, with form in place of some of them."""
    merged = {key: bench.SAMPLER[key] for key in FORM_KEYS}
    unknown = set(form or {}) - set(FORM_KEYS)
    if unknown:
        raise SampleError(f"a form sets {', '.join(sorted(unknown))}, not only {', '.join(FORM_KEYS)}")
    merged.update(form or {})
    merged["levels"] = list(merged["levels"])
    return merged


def simulate(seed, corner, netlists, work, settings=None, limits=LIMITS, form=None):
    """Runs seed in the folder work and returns its record; a failed run gives a record with its reason.
    Seed None runs the corner without mismatch. Settings replace some of the simulator settings, and None
    keeps the sign-off bench's; form does the same for the record and the staircase."""
    begin = time.monotonic()
    record = {"seed": seed, "corner": corner["name"], "settings": bench.settings_of(settings),
              "form": form_of(form)}
    try:
        record["netlists"] = fingerprint(netlists)
        draws = []
        if seed is not None:
            device = first_nmos(netlists["bootswitch"])
            draws = [f"@n.xdut.{device}.nsg13_lv_nmos[delvto]"]
        deck = bench.write(work, standalone=True, cells=netlists, seed=seed, settings=settings, draws=draws,
                           corner={"process": corner["process"], "temp": corner["temp"], "cap": corner["cap"],
                                   "vdd": VDD}, **(form or {}))
        for stale in (measure.WAVES, measure.SETUP):
            (Path(work) / stale).unlink(missing_ok=True)
        sim.run(deck, work)
        figures = measure.figures(work, limits)
        record.update(status="ok", figures=figures)
        if seed is not None:
            name, value = drawn((Path(work) / "ngspice.log").read_text())
            record["drawn"] = {"device": name, "delvto_v": value}
    except (RuntimeError, measure.MeasureError, SampleError, OSError, ValueError) as error:
        record.update(status="failed", reason=str(error))
    record["seconds"] = round(time.monotonic() - begin, 2)
    return record


def corner_named(name):
    for corner in CORNERS:
        if corner["name"] == name:
            return corner
    raise SampleError(f"no corner {name}; the corners are {', '.join(corner['name'] for corner in CORNERS)}")


# the yield table

def summarise(records, limits):
    """Per binding row and for the rows together: passes, interval, and mean, sigma and worst of the figure."""
    if not records:
        raise SampleError("no samples to judge")
    seeds = [record["seed"] for record in records]
    if len(set(seeds)) != len(seeds):
        raise SampleError("a seed is counted twice")
    for key in ("corner", "settings", "form", "netlists"):
        values = {json.dumps(record.get(key)) for record in records}
        if len(values) > 1:
            raise SampleError(f"the samples differ in {key}: {', '.join(sorted(values))}")
    good = [record for record in records if record["status"] == "ok"]
    draws = [record["drawn"]["delvto_v"] for record in good]
    if len(draws) != len(set(draws)):
        raise SampleError("two samples drew the same threshold shift, so a seed did not reach the models")
    total = len(records)
    rows = {}
    together = [record["status"] == "ok" for record in records]
    for name, figure in FIGURES.items():
        bound, limit = limits[name]
        values = [record["figures"][figure] for record in good]
        verdicts = [record["status"] == "ok" and meets(bound, limit, record["figures"][figure]) for record in records]
        together = [both and one for both, one in zip(together, verdicts)]
        mean, sigma = moments(values)
        rows[name] = {"bound": bound, "limit": limit, "passed": sum(verdicts), "total": total,
                      "interval": interval(sum(verdicts), total), "mean": mean, "sigma": sigma,
                      "worst": worst(bound, values)}
    rows[TOGETHER] = {"passed": sum(together), "total": total, "interval": interval(sum(together), total)}
    devices = {record["drawn"].get("device") for record in good}
    return {"rows": rows, "failed": sorted(record["seed"] for record in records if record["status"] != "ok"),
            "seconds": [record["seconds"] for record in records if isinstance(record.get("seconds"), (int, float))],
            "drawn": (", ".join(sorted(map(str, devices))), *moments(draws))}


def table(summary, corner):
    lines = [f"yield at {corner}, 1.08 V, {summary['rows'][TOGETHER]['total']} mismatch samples, "
             f"two-sided {CONFIDENCE:.0%} Clopper-Pearson intervals",
             f"{'row':<10}{'limit':>16}{'passed':>12}{'yield':>9}{'interval':>20}"
             f"{'mean':>12}{'sigma':>11}{'worst':>12}"]
    for name, row in summary["rows"].items():
        low, high = row["interval"]
        share = row["passed"] / row["total"]
        if name == TOGETHER:
            limit, figures = "", ""
        else:
            limit = f"{'>=' if row['bound'] == 'min' else '<='} {row['limit']:g} {UNITS[name]}"
            figures = f"{row['mean']:>12.5g}{row['sigma']:>11.3g}{row['worst']:>12.5g}"
        lines.append(f"{name:<10}{limit:>16}{row['passed']:>7} of {row['total']:<3}{share:>9.4f}"
                     f"{f'{low:.4f} to {high:.4f}':>20}{figures}")
    failed = summary["failed"]
    lines.append(f"samples that failed to simulate, counted as misses of every row: "
                 f"{', '.join(map(str, failed)) if failed else 'none'}")
    device, mean, sigma = summary["drawn"]
    lines.append(f"threshold shift drawn for device {device} of bootswitch: mean {mean * 1e3:.3f} mV, "
                 f"sigma {sigma * 1e3:.3f} mV")
    if summary["seconds"]:
        seconds = summary["seconds"]
        lines.append(f"time of one sample: mean {sum(seconds) / len(seconds):.1f} s, "
                     f"least {min(seconds):.1f} s, greatest {max(seconds):.1f} s on one thread")
    return "\n".join(lines)


# agreement with signoff's own samples

# half a unit of the last digit that the post script prints, and a little more
AGREEMENT = {"sfdr_db": 1e-3, "residual_uv": 1e-3, "vgs_min_ratio": 1e-5, "ron_max_ohm": 1e-3}
PRINTED = re.compile(r"\s*(\w+)\s*=\s*(\S+)\s*")


def read_printed(path):
    """Figures that the post script printed as 'name = number' lines; any other line is an error."""
    path = Path(path)
    if not path.is_file():
        raise SampleError(f"no printed figures {path}")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = PRINTED.fullmatch(line)
        if not match:
            raise SampleError(f"{path}:{number}: unparsed line {line!r}")
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise SampleError(f"{path}:{number}: {match[2]!r} is not a number") from None
    missing = [figure for figure in AGREEMENT if figure not in found]
    if missing:
        raise SampleError(f"{path} prints no {', '.join(missing)}")
    return found


def disagreements(ours, theirs):
    """Figures of one seed that differ between this runner and signoff's sample by more than AGREEMENT."""
    return [f"{figure}: {ours[figure]:.6g} here, {theirs[figure]:.6g} in signoff's sample"
            for figure, tolerance in AGREEMENT.items()
            if not abs(ours[figure] - theirs[figure]) <= tolerance]


# commands

def progress(corner, done, failed, remaining):
    print(f"{corner}: {done} done, {failed} failed, {remaining} remaining", flush=True)


def run(folder, corner, netlists, count, jobs, settings=None, limits=LIMITS):
    """Runs every seed from 1 to count that has no file yet, on jobs workers with a run folder each."""
    folder = Path(folder)
    todo = [seed for seed in range(1, count + 1) if not sample_path(folder, seed).exists()]
    stamp = {"corner": corner["name"], "settings": bench.settings_of(settings), "form": form_of(),
             "netlists": fingerprint(netlists) if netlists else None}
    for seed in sorted(set(range(1, count + 1)) - set(todo)):
        found = read_sample(folder, seed)
        for key, value in stamp.items():
            if value is not None and found.get(key) != value:
                raise SampleError(f"{sample_path(folder, seed)} was run with {key} {found.get(key)!r}, not {value!r}; "
                                  f"empty {folder} to start again")
    done = count - len(todo)
    failed = 0
    progress(corner["name"], done, failed, len(todo))
    workers = queue.Queue()
    for index in range(jobs):
        workers.put(folder / f"worker{index}")

    def one(seed):
        work = workers.get()
        try:
            record = simulate(seed, corner, netlists, work, settings, limits)
            write_sample(folder, seed, record)
            return record
        finally:
            workers.put(work)

    begin = time.monotonic()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for future in as_completed([pool.submit(one, seed) for seed in todo]):
            record = future.result()
            if record["status"] == "ok":
                done += 1
            else:
                failed += 1
                print(f"seed {record['seed']} failed: {record['reason']}", flush=True)
            progress(corner["name"], done, failed, count - done - failed)
    return time.monotonic() - begin, len(todo)


def gather(folder, corner, count, limits):
    summary = summarise(read_samples(folder, count), measure.read_limits(limits))
    text = table(summary, corner)
    (Path(folder) / "yield.txt").write_text(text + "\n")
    return text


# candidate simulator settings of the sampler bench, each in place of some of the fine settings that the
# sign-off run used before the study
CANDIDATES = {
    "fine": {},
    "saved": {"save": "written"},
    "trtol1_1ns": {"save": "written", "trtol": 1, "step": 1e-9},
    "trtol1_500ps": {"save": "written", "trtol": 1, "step": 0.5e-9},
    "trtol1_2ns": {"save": "written", "trtol": 1, "step": 2e-9},
    "trtol1_1ns_trap": {"save": "written", "trtol": 1, "step": 1e-9, "method": "trap"},
    "trtol1_2ns_trap": {"save": "written", "trtol": 1, "step": 2e-9, "method": "trap"},
    "trtol1_500ps_trap": {"save": "written", "trtol": 1, "step": 0.5e-9, "method": "trap"},
    "trtol1_1ns_reltol1e-4": {"save": "written", "trtol": 1, "step": 1e-9, "reltol": 1e-4},
    "trtol1_1ns_trap_reltol2e-5": {"save": "written", "trtol": 1, "step": 1e-9, "method": "trap",
                                   "reltol": 2e-5},
    "trtol1_1ns_trap_reltol5e-6": {"save": "written", "trtol": 1, "step": 1e-9, "method": "trap",
                                   "reltol": 5e-6},
    "trtol1_1ns_reltol5e-6": {"save": "written", "trtol": 1, "step": 1e-9, "reltol": 5e-6},
    "trtol1.5_1ns_trap_reltol5e-6": {"save": "written", "trtol": 1.5, "step": 1e-9, "method": "trap",
                                     "reltol": 5e-6},
    "trtol2_1ns_trap_reltol5e-6": {"save": "written", "trtol": 2, "step": 1e-9, "method": "trap",
                                   "reltol": 5e-6},
    "trtol1_2ns_trap_reltol5e-6": {"save": "written", "trtol": 1, "step": 2e-9, "method": "trap",
                                   "reltol": 5e-6},
    "trtol1_1ns_trap_reltol5e-6_abstol1e-13": {"save": "written", "trtol": 1, "step": 1e-9, "method": "trap",
                                               "reltol": 5e-6, "abstol": 1e-13},
    "trtol1_300ps_trap": {"save": "written", "trtol": 1, "step": 0.3e-9, "method": "trap"},
    "trtol1_300ps": {"save": "written", "trtol": 1, "step": 0.3e-9},
    "trtol3_300ps_trap": {"save": "written", "trtol": 3, "step": 0.3e-9, "method": "trap"},
    "trtol2_1ns": {"save": "written", "trtol": 2, "step": 1e-9},
}
# the candidate that the sign-off bench took, as SAMPLER_SETTINGS of the bench
ADOPTED = "trtol1.5_1ns_trap_reltol5e-6"
# largest moves that a candidate may make on any run
TOLERANCE = {"sfdr_db": 0.2, "residual_uv": 2.0}
MOVED = ("sfdr_db", "residual_uv", "vgs_min_ratio", "ron_max_ohm")


def point_name(corner, seed):
    return corner if seed is None else f"{corner}_sample_{seed}"


def reference_figures(folder, points):
    """Figures that signoff's own runs printed for each (corner, seed), from their post.log files."""
    return {(corner, seed): read_printed(Path(folder) / point_name(corner, seed) / "post.log")
            for corner, seed in points}


def largest_moves(moves):
    """The move of greatest size of each figure, with its sign, over a list of move maps."""
    largest = {}
    for found in moves:
        for figure, value in found.items():
            if figure not in largest or abs(value) > abs(largest[figure]):
                largest[figure] = value
    return largest


def within(largest):
    return all(abs(largest[figure]) < limit for figure, limit in TOLERANCE.items())


def earlier(path, settings, stamp, form=None):
    """The record of a study run that an interrupted study left, if it ran the same settings, form and
    netlists."""
    if not Path(path).is_file():
        return None
    try:
        record = json.loads(Path(path).read_text())
    except (json.JSONDecodeError, UnicodeDecodeError):
        return None
    if record.get("status") != "ok" or record.get("settings") != bench.settings_of(settings) \
            or record.get("netlists") != stamp or record.get("form") != form_of(form):
        return None
    return record


def kept(seed, corner, netlists, work, settings, limits, form=None):
    """simulate, with the record left in the run folder for a resumed study."""
    record = simulate(seed, corner, netlists, work, settings, limits, form=form)
    write_record(Path(work) / "record.json", record)
    return record


def run_resumed(folder, runs, netlists, jobs, limits):
    """Every (label, corner, seed) of runs, a map to its (settings, form), in the folder label/point under
    folder, taking the records that an interrupted study left there; a run that failed is an error."""
    corners = {corner["name"]: corner for corner in CORNERS}
    unknown = sorted({corner for _, corner, _ in runs} - set(corners))
    if unknown:
        raise SampleError(f"no corner {', '.join(unknown)}")
    stamp = fingerprint(netlists) if netlists else None
    results, calls = {}, {}
    for (label, corner, seed), (settings, form) in runs.items():
        work = Path(folder) / label / point_name(corner, seed)
        found = earlier(work / "record.json", settings, stamp, form)
        if found:
            results[(label, corner, seed)] = found
        else:
            calls[(label, corner, seed)] = (kept, seed, corners[corner], netlists, work, settings, limits, form)
    ran, failures = sim.parallel(calls, jobs)
    results.update(ran)
    failed = [f"{key}: {record['reason']}" for key, record in results.items() if record["status"] != "ok"]
    if failures or failed:
        raise SampleError("; ".join(failures + failed))
    return results


def study(folder, candidates, points, netlists, jobs, reference=None, limits=LIMITS):
    """Every candidate of simulator settings at every (corner, seed) point; a seed of None is the corner
    without mismatch. Moves are taken from the reference figures, else from the candidate named fine."""
    if reference is None and "fine" not in candidates:
        raise SampleError("without reference figures the study must run the fine settings")
    runs = {(name, corner, seed): (settings, None) for name, settings in candidates.items() for corner, seed in points}
    results = run_resumed(folder, runs, netlists, jobs, limits)
    if reference is None:
        reference = {(corner, seed): results[("fine", corner, seed)]["figures"] for corner, seed in points}
    missing = [point for point in points if point not in reference]
    if missing:
        raise SampleError(f"no reference figures for {', '.join(point_name(*point) for point in missing)}")

    width = max(len(name) for name in candidates) + 2
    lines = [f"simulator settings of the sampler bench at 1.08 V on {len(points)} runs; moves from the reference",
             f"{'candidate':<{width}}{'run':<18}{'seconds':>9}{'sfdr dB':>10}{'residual uV':>13}{'vgs':>10}"
             f"{'ron ohm':>10}{'d sfdr':>9}{'d resid':>9}{'d vgs':>11}{'d ron':>9}"]
    summary = {}
    for name in candidates:
        moves, seconds = [], []
        for corner, seed in points:
            record = results[(name, corner, seed)]
            found = record["figures"]
            move = {figure: found[figure] - reference[(corner, seed)][figure] for figure in MOVED}
            moves.append(move)
            seconds.append(record["seconds"])
            lines.append(f"{name:<{width}}{point_name(corner, seed):<18}{record['seconds']:>9.1f}"
                         f"{found['sfdr_db']:>10.4f}{found['residual_uv']:>13.4f}{found['vgs_min_ratio']:>10.6f}"
                         f"{found['ron_max_ohm']:>10.4f}{move['sfdr_db']:>+9.4f}{move['residual_uv']:>+9.4f}"
                         f"{move['vgs_min_ratio']:>+11.7f}{move['ron_max_ohm']:>+9.4f}")
        summary[name] = (largest_moves(moves), sum(seconds) / len(seconds))
    lines.append("largest moves of each candidate, mean seconds a run, and whether every run moved "
                 f"sfdr under {TOLERANCE['sfdr_db']:g} dB and residual under {TOLERANCE['residual_uv']:g} uV")
    lines.append(f"{'candidate':<{width}}{'seconds':>9}{'d sfdr':>9}{'d resid':>9}{'d vgs':>11}{'d ron':>9}  settings")
    for name, (largest, mean) in summary.items():
        verdict = "within" if within(largest) else "outside"
        lines.append(f"{name:<{width}}{mean:>9.1f}{largest['sfdr_db']:>+9.4f}{largest['residual_uv']:>+9.4f}"
                     f"{largest['vgs_min_ratio']:>+11.7f}{largest['ron_max_ohm']:>+9.4f}  {verdict} "
                     f"{json.dumps(candidates[name], sort_keys=True)}")
    return "\n".join(lines)


def study_points(corners, seeds, nominal):
    """Runs of the study: each seed at each of the corners, then every corner of sign-off without mismatch."""
    return [(corner, seed) for corner in corners for seed in seeds] + [(name, None) for name in nominal]


def seed_list(text):
    try:
        if "-" in text:
            first, last = (int(part) for part in text.split("-"))
            seeds = list(range(first, last + 1))
        else:
            seeds = [int(part) for part in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a seed list such as 1-4 or 1,7") from None
    if not seeds or min(seeds) < 1:
        raise argparse.ArgumentTypeError(f"{text!r} holds no positive seeds")
    return seeds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m segprim.studies.montecarlo")
    commands = parser.add_subparsers(dest="command", required=True)
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("folder", type=Path, help="folder of the runs; each corner has a folder under it")
    common.add_argument("--corner", default="tt")
    common.add_argument("--limits", type=Path, default=LIMITS)
    sample = commands.add_parser("sample", parents=[common], help="one seed, as a cluster task runs it")
    sample.add_argument("--seed", type=int, required=True)
    sample.add_argument("--cells", type=Path, default=Path("build/extracted"))
    sample.add_argument("--work", type=Path, help="run folder, by default worker_SEED under the corner's folder")
    many = commands.add_parser("run", parents=[common], help="every seed without a file, then the table")
    many.add_argument("--samples", type=int, default=SAMPLES)
    many.add_argument("--cells", type=Path, default=Path("build/extracted"))
    many.add_argument("--jobs", type=int, default=sim.cores())
    many.add_argument("--settings", help="candidate settings of the study by name, else the sign-off bench's")
    check = commands.add_parser("agree", parents=[common],
                                help="one seed at the sign-off bench's settings against signoff's sample of that seed")
    check.add_argument("--seed", type=int, default=1)
    check.add_argument("--cells", type=Path, default=Path("build/extracted"))
    check.add_argument("--signoff", type=Path, default=Path("build/signoff/segprim/spec/sampler"),
                       help="folder of signoff's sampler runs, holding CORNER_sample_SEED/post.log")
    collect = commands.add_parser("gather", parents=[common], help="the table from the sample files")
    collect.add_argument("--samples", type=int, default=SAMPLES)
    trial = commands.add_parser("study", parents=[common], help="candidate simulator settings on fixed runs")
    trial.add_argument("--candidates", default=",".join(CANDIDATES))
    trial.add_argument("--corners", default="tt,ff_hot", help="corners of the mismatch seeds")
    trial.add_argument("--seeds", type=seed_list, default=[1, 2, 3])
    trial.add_argument("--nominal", default=",".join(corner["name"] for corner in CORNERS),
                       help="corners run without mismatch, or none")
    trial.add_argument("--reference", type=Path,
                       help="folder of signoff's sampler runs, whose figures stand in for those of the fine settings")
    trial.add_argument("--cells", type=Path, default=Path("build/extracted"))
    trial.add_argument("--jobs", type=int, default=sim.cores())
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "study":
            names = arguments.candidates.split(",")
            unknown = [name for name in names if name not in CANDIDATES]
            if unknown:
                raise SampleError(f"no candidate {', '.join(unknown)}; the candidates are {', '.join(CANDIDATES)}")
            nominal = [] if arguments.nominal == "none" else arguments.nominal.split(",")
            points = study_points(arguments.corners.split(","), arguments.seeds, nominal)
            reference = reference_figures(arguments.reference, points) if arguments.reference else None
            text = study(arguments.folder, {name: CANDIDATES[name] for name in names}, points,
                         cells(arguments.cells), arguments.jobs, reference, arguments.limits)
            arguments.folder.mkdir(parents=True, exist_ok=True)
            (arguments.folder / "study.txt").write_text(text + "\n")
            print(text)
            return 0
        corner = corner_named(arguments.corner)
        folder = arguments.folder / corner["name"]
        if arguments.command == "sample":
            if arguments.seed < 1:
                raise SampleError(f"seed {arguments.seed} is not positive")
            work = arguments.work or folder / f"worker_{arguments.seed}"
            record = simulate(arguments.seed, corner, cells(arguments.cells), work, None, arguments.limits)
            print(write_sample(folder, arguments.seed, record))
            return 0 if record["status"] == "ok" else 1
        if arguments.command == "agree":
            theirs = read_printed(arguments.signoff / f"{corner['name']}_sample_{arguments.seed}" / "post.log")
            record = simulate(arguments.seed, corner, cells(arguments.cells), folder / "agree", None,
                              arguments.limits)
            if record["status"] != "ok":
                raise SampleError(f"seed {arguments.seed} failed: {record['reason']}")
            found = disagreements(record["figures"], theirs)
            if found:
                raise SampleError(f"seed {arguments.seed} at {corner['name']} differs from signoff's sample: "
                                  + "; ".join(found))
            print(f"seed {arguments.seed} at {corner['name']} agrees with signoff's sample: "
                  + ", ".join(f"{figure} {record['figures'][figure]:.6g}" for figure in AGREEMENT))
            return 0
        if arguments.samples < 1:
            raise SampleError(f"{arguments.samples} samples is not a run")
        if arguments.command == "run":
            if arguments.jobs < 1:
                raise SampleError(f"{arguments.jobs} jobs is not a pool")
            if arguments.settings and arguments.settings not in CANDIDATES:
                raise SampleError(f"no candidate settings {arguments.settings}")
            settings = CANDIDATES[arguments.settings] if arguments.settings else None
            seconds, ran = run(folder, corner, cells(arguments.cells), arguments.samples, arguments.jobs,
                               settings, arguments.limits)
            line = (f"{time.strftime('%Y-%m-%d %H:%M')} {ran} samples at {corner['name']}, "
                    f"settings {arguments.settings or 'of the sign-off bench'}, "
                    f"run in {seconds:.0f} s on {arguments.jobs} workers ({os.cpu_count()} cores on this machine)")
            print(line)
            with open(folder / "runs.txt", "a") as runs:
                runs.write(line + "\n")
        print(gather(folder, corner["name"], arguments.samples, arguments.limits))
    except (SampleError, measure.MeasureError, FileNotFoundError, ValueError) as error:
        print(f"montecarlo: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
