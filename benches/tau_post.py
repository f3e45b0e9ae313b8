"""tau: worst error of the best code, and the sensed transfer's flatness and lag"""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import (INDUCTORS, TARGETS_US, MeasureError, flatness_pct, lag_ns,
                     largest_magnitude, nearest_code, parse_taus, parse_transfers,
                     sensed_transfer, tank_at, tau_error_pct)


def figures(folder, selected, temp):
    """[(figure, value)] from run.log and tau_h.txt in folder, for range selected at temp in C."""
    try:
        taus = parse_taus((folder / "run.log").read_text())
        transfers = parse_transfers((folder / "tau_h.txt").read_text())
    except OSError as problem:
        raise MeasureError(str(problem)) from None
    if selected not in TARGETS_US:
        raise MeasureError(f"range {selected} has no targets")
    low, high = TARGETS_US[selected]
    print(f"tau: codes span {min(taus):.2f} to {max(taus):.2f} us", file=sys.stderr)
    flats, lags = [], []
    for l_nom, r_nom in INDUCTORS[selected]:
        l, r = tank_at(l_nom, r_nom, temp)
        code = nearest_code(taus, 1e6 * l / r)
        freqs, h = transfers[code]
        s = sensed_transfer(freqs, h, l, r)
        flats.append(flatness_pct(freqs, s))
        lags.append(lag_ns(freqs, s))
        print(f"tau: L {l_nom * 1e6:g} uH, R {r_nom * 1e3:g} mOhm at {temp:g} C, code {code}, "
              f"flat {flats[-1]:.2f} %, lag {lags[-1]:.1f} ns", file=sys.stderr)
    return [("err_pct", tau_error_pct(taus, low, high)),
            ("flat_pct", max(flats)),
            ("lag_ns", largest_magnitude(lags))]


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        selected = int(float(os.environ.get("SIGNOFF_RANGE", "0")))
        found = figures(folder, selected, float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as problem:
        sys.exit(f"tau_post: environment variable {problem} is not set")
    except (ValueError, MeasureError) as problem:
        sys.exit(f"tau_post: {problem}")
    for figure, value in found:
        print(f"{figure} = {value:.3f}")


if __name__ == "__main__":
    main()
