import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2

ROOT = Path(__file__).resolve().parents[1]
TEMPLATES = ROOT / "templates"


class MeasureError(ValueError):
    """A run whose files can't be read or judged."""


# simulator settings of the edge and device voltage benches, which read peaks at every time step, and the base
# of every other bench's
SIMULATION = {
    "threads": 1,
    "step": 0.05e-9,
    "method": "gear",
    "reltol": 1e-5,
    # 1e-15 stalls the timestep on the source currents once TOP is held at the reference
    "abstol": 1e-14,
    "vntol": 1e-7,
    # None keeps ngspice's own truncation error factor
    "trtol": None,
    # "all" keeps every node in memory, "written" only what the raw file needs
    "save": "all",
}


def spice(value):
    return f"{value:.9g}"


def load(name):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        trim_blocks=True,
        lstrip_blocks=True,
        keep_trailing_newline=True,
    )
    environment.filters["spice"] = spice
    return environment.get_template(name)


def settings(changes, period):
    """SIMULATION with changes in place of some of its settings, each checked; period bounds the largest step."""
    changes = dict(changes)
    unknown = set(changes) - set(SIMULATION)
    if unknown:
        raise ValueError(f"unknown simulator settings: {', '.join(sorted(unknown))}")
    merged = {**SIMULATION, **changes}
    if not 0 < merged["step"] < period:
        raise ValueError(f"largest time step {merged['step']!r} is not between 0 and one clock period")
    if merged["trtol"] is not None and not 0 < merged["trtol"] <= 10:
        raise ValueError(f"trtol {merged['trtol']!r} is not between 0 and 10")
    if merged["method"] not in ("gear", "trap"):
        raise ValueError(f"integration method {merged['method']!r} is neither gear nor trap")
    if merged["save"] not in ("all", "written"):
        raise ValueError(f"save {merged['save']!r} is neither all nor written")
    return merged


def cores():
    """Cores that this process may run on, which taskset narrows."""
    return len(os.sched_getaffinity(0))


def parallel(calls, jobs):
    """Run every (function, *arguments) of calls on jobs threads; returns the results by label and the
    failures as 'label: error' lines."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {label: pool.submit(function, *arguments) for label, (function, *arguments) in calls.items()}
        results, failures = {}, []
        for label, future in futures.items():
            try:
                results[label] = future.result()
            except (RuntimeError, MeasureError) as error:
                failures.append(f"{label}: {error}")
    return results, failures


def spiceinit(folder):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set, so .spiceinit cannot be copied")
    shutil.copy(Path(root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", Path(folder) / ".spiceinit")


def write_deck(folder, name, text, standalone=False):
    """Write name.sp into folder; a standalone deck gets the kit's .spiceinit beside it. Returns its path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    if standalone:
        spiceinit(folder)
    return deck


def run_folder(folder, program):
    """The run folder that a post script was given, else $SIGNOFF_DIR; None, after saying so, without either."""
    if folder is not None:
        return Path(folder)
    if not os.environ.get("SIGNOFF_DIR"):
        print(f"{program}: give a run folder or set SIGNOFF_DIR", file=sys.stderr)
        return None
    return Path(os.environ["SIGNOFF_DIR"])


def report_figures(program, compute):
    """Print each figure of compute() as 'name = value' for signoff, or the MeasureError that it raises; returns
    the exit code of a post script."""
    try:
        found = compute()
    except MeasureError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 2
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


def run(deck, folder=None, output="waves.raw"):
    deck = Path(deck).resolve()
    folder = Path(folder or deck.parent)
    folder.mkdir(parents=True, exist_ok=True)
    if deck.parent != folder.resolve():
        shutil.copy(deck, folder / deck.name)
        if (deck.parent / ".spiceinit").exists():
            shutil.copy(deck.parent / ".spiceinit", folder / ".spiceinit")
    environment = {**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": str(SIMULATION["threads"])}
    begin = time.monotonic()
    result = subprocess.run(
        ["ngspice", "-b", deck.name],
        cwd=folder,
        env=environment,
        capture_output=True,
        text=True,
    )
    elapsed = time.monotonic() - begin
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    failed = result.returncode != 0 or "error" in result.stderr.lower()
    if failed or (output and not (folder / output).exists()):
        raise RuntimeError(f"ngspice failed on {deck.name}, see {folder / 'ngspice.log'}")
    return elapsed
