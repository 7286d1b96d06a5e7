import argparse
import sys
from pathlib import Path

from segprim import sim
from segprim.sampler.measure import MeasureError, figures

LIMITS = Path("signoff/segprim.limits.toml")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m segprim.sampler.post")
    parser.add_argument("folder", nargs="?", type=Path, help="run folder, else $SIGNOFF_DIR")
    parser.add_argument("--limits", type=Path, default=LIMITS)
    arguments = parser.parse_args(argv)

    folder = sim.run_folder(arguments.folder, "post")
    if folder is None:
        return 2

    try:
        result = figures(folder, arguments.limits)
    except MeasureError as error:
        print(f"post: {error}", file=sys.stderr)
        return 2

    print(f"sfdr_db = {result['sfdr_db']:.4f}")
    print(f"residual_uv = {result['residual_uv']:.4f}")
    print(f"vgs_min_ratio = {result['vgs_min_ratio']:.6f}")
    print(f"ron_max_ohm = {result['ron_max_ohm']:.4f}")
    print(f"clock_current_ua = {result['clock_current_ua']:.4f}")
    print(f"pass = {result['pass']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
