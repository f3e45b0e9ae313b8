"""tau: worst error of the best code over the range's targets"""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import TARGETS_US, MeasureError, parse_taus, tau_error_pct


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    selected = int(float(os.environ.get("SIGNOFF_RANGE", "0")))
    try:
        taus = parse_taus((folder / "run.log").read_text())
        low, high = TARGETS_US[selected]
        error = tau_error_pct(taus, low, high)
    except (OSError, KeyError, MeasureError) as problem:
        sys.exit(f"tau_post: {problem}")
    print(f"tau: codes span {min(taus):.2f} to {max(taus):.2f} us", file=sys.stderr)
    print(f"err_pct = {error:.3f}")


if __name__ == "__main__":
    main()
