#!/usr/bin/env python3
"""Plot vsense against K*R_ESR*i_L from a ripple run

Usage: plot_ripple.py RUNS_FOLDER OUTPUT.png
RUNS_FOLDER holds the ripple bench's run folders; the first one for tank 1 is plotted.
"""
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

K = 4


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    runs = sorted(pathlib.Path(sys.argv[1]).glob("*tank_1*"))
    if not runs:
        sys.exit(f"plot_ripple: no tank 1 run under {sys.argv[1]}")
    folder = runs[0]
    log = (folder / "run.log").read_text()
    zero = re.search(r"(?m)^zero_vsense = (\S+)", log)
    if not zero:
        sys.exit(f"plot_ripple: {folder}/run.log has no zero_vsense")
    rows = [[float(word) for word in line.split()] for line in
            (folder / "ripple_wave.txt").read_text().splitlines() if line.strip()]
    if not rows or any(len(row) != 6 for row in rows):
        sys.exit("plot_ripple: ripple_wave.txt is not six columns")
    time = [row[0] * 1e6 for row in rows]
    sense = [(row[1] - float(zero[1])) * 1e3 for row in rows]
    ideal = [K * (row[3] - row[5]) * 1e3 for row in rows]
    figure, axes = plt.subplots(figsize=(7, 3.2), dpi=100)
    axes.plot(time, ideal, label="K·R_ESR·i_L", linewidth=1.0)
    axes.plot(time, sense, label="vsense − vsense(0 A)", linewidth=1.0)
    axes.set_xlabel("time (µs)")
    axes.set_ylabel("mV")
    axes.set_title(f"Tank 1 (2 µH, 100 mΩ), 1 A, {folder.name}, schematic")
    axes.legend(loc="lower right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    output = pathlib.Path(sys.argv[2])
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print(f"plot_ripple: wrote {output}")


if __name__ == "__main__":
    main()
