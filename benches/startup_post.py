"""startup: settling time of the bias current for each AVDD ramp"""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import MeasureError, read_columns, settle_time

# ramp file, ramp length in s, figure; the short ramps are timed from the ramp's start,
# the long ones from its end
RAMPS = [("ramp_1u.txt", 1e-6, "t_us"), ("ramp_10u.txt", 10e-6, "t_us"),
         ("ramp_100u.txt", 100e-6, "t_slow_us"), ("ramp_1m.txt", 1e-3, "t_slow_us")]


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    for name, ramp, figure in RAMPS:
        try:
            rows = read_columns((folder / name).read_text(), 2)
            settled = settle_time([row[0] for row in rows], [row[1] for row in rows])
        except (OSError, MeasureError) as problem:
            sys.exit(f"startup_post: {name}: {problem}")
        start = 0.0 if figure == "t_us" else ramp
        print(f"startup: {name} settles at {settled * 1e6:.2f} us", file=sys.stderr)
        print(f"{figure} = {(settled - start) * 1e6:.3f}")


if __name__ == "__main__":
    main()
