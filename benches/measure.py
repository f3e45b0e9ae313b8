"""Figures computed from Nanosense bench output

Each function takes what a deck printed or wrote and returns one figure, and raises MeasureError
on missing, short or garbled input instead of guessing.
"""
import math
import re

CODES = 64
TARGETS_US = {0: (20.0, 80.0), 1: (80.0, 320.0)}


class MeasureError(Exception):
    pass


def parse_taus(text):
    """The time constant of each code, in us, from the tau deck's 'tau_code K: VALUE us' lines."""
    taus = {}
    for line in text.splitlines():
        if not line.startswith("tau_code"):
            continue
        match = re.fullmatch(r"tau_code (\d+): (\S+) us", line.strip())
        if not match:
            raise MeasureError(f"unparsed line: {line.strip()!r}")
        code = int(match[1])
        try:
            value = float(match[2])
        except ValueError:
            raise MeasureError(f"code {code} has no number: {match[2]!r}") from None
        if code in taus:
            raise MeasureError(f"code {code} printed twice")
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"code {code} has tau {value}")
        taus[code] = value
    missing = sorted(set(range(CODES)) - set(taus))
    if missing:
        raise MeasureError(f"no tau for codes {missing[:8]}{'...' if len(missing) > 8 else ''}")
    return [taus[code] for code in range(CODES)]


def tau_error_pct(taus, low, high, points=61):
    """Worst, over targets spread log-evenly from low to high, of the error of the code nearest each."""
    if low <= 0 or high <= low:
        raise MeasureError(f"target span {low} to {high} is empty")
    worst = 0.0
    for index in range(points):
        target = low * (high / low) ** (index / (points - 1))
        best = min(abs(tau - target) / target for tau in taus)
        worst = max(worst, best)
    return 100.0 * worst


def read_columns(text, columns, least=3):
    """Rows of numbers from an ngspice wrdata file with exactly `columns` numbers a line."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != columns:
            raise MeasureError(f"line {number} has {len(words)} numbers, not {columns}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"line {number} is not numeric: {line.strip()!r}") from None
    if len(rows) < least:
        raise MeasureError(f"only {len(rows)} rows")
    return rows


def settle_time(times, values, tolerance=0.1):
    """The last time at which the value lies outside tolerance times its final value, or the first time."""
    if len(times) != len(values) or len(times) < 3:
        raise MeasureError("time and value lists differ or are too short")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("time runs backwards")
    final = values[-1]
    if final == 0 or not math.isfinite(final):
        raise MeasureError(f"final value {final} can't set a band")
    band = abs(final) * tolerance
    last_out = None
    for index, value in enumerate(values):
        if abs(value - final) > band:
            last_out = index
    if last_out is None:
        return times[0]
    return times[last_out + 1]
