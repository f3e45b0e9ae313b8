"""startup: settling time of the bias current for each AVDD ramp"""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import MeasureError, read_columns, settle_time

# ramp file, ramp length in s, figure; the short ramps of the startup bench are timed from the
# ramp's start, the slow ones of startup_slow from its end
RAMPS = {"short": [("ramp_1u.txt", 1e-6, "t_us"), ("ramp_10u.txt", 10e-6, "t_us")],
         "slow": [("ramp_100u.txt", 100e-6, "t_slow_us"), ("ramp_1m.txt", 1e-3, "t_slow_us")]}


def figures(folder, kind):
    """(figure, microseconds) for each ramp of this kind that the deck wrote in folder."""
    if kind not in RAMPS:
        raise MeasureError(f"ramps '{kind}' are neither short nor slow")
    found = []
    for name, ramp, figure in RAMPS[kind]:
        try:
            rows = read_columns((folder / name).read_text(), 2)
        except OSError as problem:
            raise MeasureError(f"{name}: {problem}") from None
        settled = settle_time([row[0] for row in rows], [row[1] for row in rows])
        start = 0.0 if figure == "t_us" else ramp
        print(f"startup: {name} settles at {settled * 1e6:.2f} us", file=sys.stderr)
        found.append((figure, (settled - start) * 1e6))
    return found


def main():
    try:
        kind = sys.argv[1] if len(sys.argv) == 2 else ""
        for figure, value in figures(pathlib.Path(os.environ["SIGNOFF_DIR"]), kind):
            print(f"{figure} = {value:.3f}")
    except (KeyError, MeasureError) as problem:
        sys.exit(f"startup_post: {problem}")


if __name__ == "__main__":
    main()
