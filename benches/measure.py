"""Figures computed from Nanosense bench output

Each function takes what a deck printed or wrote and returns one figure, and raises MeasureError
on missing, short or garbled input instead of guessing.
"""
import cmath
import math
import re

CODES = 64
TARGETS_US = {0: (20.0, 80.0), 1: (80.0, 320.0)}

# sensed transfer: K, the band it is judged over, and the tank's copper about 27 C
K_SENSE = 4.0
F_LOW = 100.0
F_HIGH = 1e6
T_NOM = 27.0
TC_ESR = 3.9e-3
TC_L = 5e-4
# inductors at the ends and middle of each range, (L, R_ESR): 20, 40, 80 us and 80, 160, 320 us
INDUCTORS = {0: ((2e-6, 0.1), (4e-6, 0.1), (8e-6, 0.1)),
             1: ((2e-6, 0.025), (4e-6, 0.025), (8e-6, 0.025))}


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
    _check_waveform(times, values)
    final = values[-1]
    if final == 0 or not math.isfinite(final):
        raise MeasureError(f"final value {final} can't set a band")
    return _settled(times, values, final, abs(final) * tolerance)


def settle_within(times, values, band):
    """The time after which the value stays within band (in its own unit) of its final value.

    A final value is only final if the run has stopped moving: the last tenth of the run must
    stay within half the band, or the run ended too early to say."""
    _check_waveform(times, values)
    final = values[-1]
    if not math.isfinite(final) or not band > 0:
        raise MeasureError(f"final value {final} or band {band} can't time a settling")
    tail = [value for time, value in zip(times, values) if time >= times[-1] - 0.1 * (times[-1] - times[0])]
    if max(tail) - min(tail) > band / 2:
        raise MeasureError(f"still moving by {max(tail) - min(tail):.3g} in the run's last tenth, "
                           f"against a band of {band:.3g}")
    return _settled(times, values, final, band)


def _check_waveform(times, values):
    if len(times) != len(values) or len(times) < 3:
        raise MeasureError("time and value lists differ or are too short")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("time runs backwards")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("a value is not finite")


def _settled(times, values, final, band):
    """The time of the first sample after the last one outside final +- band."""
    last_out = None
    for index, value in enumerate(values):
        if abs(value - final) > band:
            last_out = index
    if last_out is None:
        return times[0]
    return times[last_out + 1]


def parse_transfers(text, codes=CODES):
    """Each code's transfer from the tau deck's wrdata file: frequency, code, real, imaginary.

    Returns {code: (frequencies, values)}. Every code must be there once, with the same frequencies
    as code 0, rising."""
    found = {}
    for freq, code, real, imag in read_columns(text, 4):
        if code != round(code) or not 0 <= code < codes:
            raise MeasureError(f"code column holds {code}")
        freqs, values = found.setdefault(int(code), ([], []))
        if freqs and freq <= freqs[-1]:
            raise MeasureError(f"code {int(code)}: frequency {freq:g} after {freqs[-1]:g} (written twice?)")
        freqs.append(freq)
        values.append(complex(real, imag))
    missing = sorted(set(range(codes)) - set(found))
    if missing:
        raise MeasureError(f"no transfer for codes {missing[:8]}{'...' if len(missing) > 8 else ''}")
    grid = found[0][0]
    for code, (freqs, values) in found.items():
        if len(freqs) != len(grid):
            raise MeasureError(f"code {code} has {len(freqs)} points, code 0 has {len(grid)}")
        if any(abs(f - g) > 1e-6 * g for f, g in zip(freqs, grid)):
            raise MeasureError(f"code {code} has another frequency grid than code 0")
        if not all(math.isfinite(v.real) and math.isfinite(v.imag) for v in values):
            raise MeasureError(f"code {code} has a value that is not finite")
    return found


def point_at(freqs, freq, rel=1e-6):
    """Index of the swept point at freq; a sweep without it fails rather than extrapolates."""
    for index, value in enumerate(freqs):
        if abs(value - freq) <= rel * freq:
            return index
    raise MeasureError(f"the sweep has no point at {freq:g} Hz")


def tank_at(l_nom, r_nom, temp):
    """The inductor's L and R_ESR at temp, in C."""
    return l_nom * (1 + TC_L * (temp - T_NOM)), r_nom * (1 + TC_ESR * (temp - T_NOM))


def nearest_code(taus, target):
    """The code whose tau is nearest target, as the tau search picks it."""
    return min(range(len(taus)), key=lambda code: abs(taus[code] - target))


def sensed_transfer(freqs, h, l, r, k=K_SENSE):
    """S = (v_sense - v_sref) / (K*R_ESR*i_L) = H*(R_ESR + sL)/(K*R_ESR), with H over v(sw, vo)."""
    return [value * complex(r, 2 * math.pi * f * l) / (k * r) for f, value in zip(freqs, h)]


def flatness_pct(freqs, s, low=F_LOW, high=F_HIGH):
    """Worst departure of |S| from |S(low)| from low to high, in %."""
    first, last = point_at(freqs, low), point_at(freqs, high)
    reference = abs(s[first])
    if reference == 0 or last <= first:
        raise MeasureError(f"no band from {low:g} to {high:g} Hz with a reference")
    return max(100 * abs(abs(value) / reference - 1) for value in s[first:last + 1])


def lag_ns(freqs, s, low=F_LOW, at=F_HIGH):
    """-arg S(at) / (2 pi at), in ns, signed; the phase is followed point by point from low."""
    first, last = point_at(freqs, low), point_at(freqs, at)
    if last <= first or any(value == 0 for value in s[first:last + 1]):
        raise MeasureError(f"no phase to follow from {low:g} to {at:g} Hz")
    phase = cmath.phase(s[first])
    for before, after in zip(s[first:last], s[first + 1:last + 1]):
        phase += cmath.phase(after / before)
    return -phase / (2 * math.pi * at) * 1e9


def largest_magnitude(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise MeasureError("no values to pick from")
    return max(values, key=abs)

def loop_margin(freqs, loop):
    """The worst phase margin, in degrees, over every 0 dB crossing of a loop gain, and the
    frequency of that crossing.

    The phase is followed from the lowest frequency, where a negative feedback loop sits within
    90 deg of zero; at each crossing, rising or falling, the margin is 180 less the size of the
    phase, so a phase beyond -180 reads negative."""
    if len(freqs) != len(loop) or len(freqs) < 3:
        raise MeasureError("frequency and loop lists differ or are too short")
    if any(not math.isfinite(f) for f in freqs) or freqs[0] <= 0:
        raise MeasureError("a frequency is not a positive number")
    if any(later <= earlier for earlier, later in zip(freqs, freqs[1:])):
        raise MeasureError("frequencies do not rise")
    if any(not (math.isfinite(value.real) and math.isfinite(value.imag)) or value == 0 for value in loop):
        raise MeasureError("a loop gain is zero or not finite")
    phase = [math.degrees(cmath.phase(loop[0]))]
    for earlier, later in zip(loop, loop[1:]):
        phase.append(phase[-1] + math.degrees(cmath.phase(later / earlier)))
    if abs(phase[0]) > 90:
        raise MeasureError(f"the loop's phase is {phase[0]:.0f} deg at {freqs[0]:g} Hz: positive feedback, "
                           f"or the probe the wrong way round")
    gain = [20 * math.log10(abs(value)) for value in loop]
    worst = None
    for index in range(1, len(loop)):
        before, after = gain[index - 1], gain[index]
        if before * after > 0 or before == after:
            continue
        share = before / (before - after)
        angle = phase[index - 1] + share * (phase[index] - phase[index - 1])
        frequency = freqs[index - 1] * (freqs[index] / freqs[index - 1]) ** share
        if worst is None or 180 - abs(angle) < worst[0]:
            worst = (180 - abs(angle), frequency)
    if worst is None:
        raise MeasureError(f"the loop gain never crosses 0 dB from {freqs[0]:g} to {freqs[-1]:g} Hz")
    return worst
