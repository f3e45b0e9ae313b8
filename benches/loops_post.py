"""loops: phase margin of each loop that the stab_loops deck opened"""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import MeasureError, loop_margin, read_columns

# probe of benches/open.inc and the figure it is printed under: ns_vref's loop, gm1's followers
# A and B, gm2's C and D, and the buffer (no row: its row is the stab bench's, and this one
# checks the method against it)
LOOPS = [("r", "vref"), ("a", "gm1"), ("b", "gm1"), ("c", "gm2"), ("d", "gm2"), ("u", "buf")]


def figures(folder):
    """(name, value) for the margin and crossing of every loop that the deck wrote in folder."""
    found = []
    for probe, name in LOOPS:
        file = f"loop_{probe}.txt"
        try:
            rows = read_columns((folder / file).read_text(), 3)
            margin, crossing = loop_margin([row[0] for row in rows], [complex(row[1], row[2]) for row in rows])
        except (OSError, MeasureError) as problem:
            raise MeasureError(f"{file}: {problem}") from None
        found += [(f"pm_{name}_deg", margin), (f"ugf_{name}_mhz", crossing / 1e6)]
    return found


def main():
    try:
        for name, value in figures(pathlib.Path(os.environ["SIGNOFF_DIR"])):
            print(f"{name} = {value:.4g}")
    except (KeyError, MeasureError) as problem:
        sys.exit(f"loops_post: {problem}")


if __name__ == "__main__":
    main()
