"""startup: settling times for each AVDD ramp"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import MeasureError, read_columns, settle_time, settle_within

# ramp file, ramp length in s, figure; the short ramps of the startup bench are timed from the
# ramp's start, the slow ones of the startup_slow bench from its end
RAMPS = {"short": [("ramp_1u.txt", 1e-6, "t_us"), ("ramp_10u.txt", 10e-6, "t_us")],
         "slow": [("ramp_100u.txt", 100e-6, "t_slow_us"), ("ramp_1m.txt", 1e-3, "t_slow_us")]}

# the short ramps' other waveforms, each timed from the ramp's start: file, figure, and the band as
# a share of the final value plus volts
# vga within 1 % (18 mV): a shift common to vga, vgb and vgc moves the four X nodes alike, which
# the strings' differences cancel, and 18 mV is a fifth of X's +-0.1 V window.
# vsense within 2 mV, 0.5 mV at the input, an eighth of the trimmed offset's 4 mV: it settles to
# vsref plus the offset, so a share of its value would set the band by vsref, not by the error.
SETTLING = {"short": [("ref_1u.txt", "t_ref_us", 0.01, 0.0), ("ref_10u.txt", "t_ref_us", 0.01, 0.0),
                      ("vsense_1u.txt", "t_vsense_us", 0.0, 2e-3),
                      ("vsense_10u.txt", "t_vsense_us", 0.0, 2e-3)],
            "slow": []}


def timed(folder, name, settle, *band):
    """The settling time of one waveform file, in s; any fault names the file."""
    try:
        rows = read_columns((folder / name).read_text(), 2)
        times, values = [row[0] for row in rows], [row[1] for row in rows]
        return settle(times, values, *[part(values) for part in band])
    except (OSError, MeasureError) as problem:
        raise MeasureError(f"{name}: {problem}") from None


def figures(folder, kind):
    """(figure, microseconds) for each waveform of this kind that the deck wrote in folder."""
    if kind not in RAMPS:
        raise MeasureError(f"ramps '{kind}' are neither short nor slow")
    found = []
    for name, ramp, figure in RAMPS[kind]:
        settled = timed(folder, name, settle_time)
        start = 0.0 if figure == "t_us" else ramp
        print(f"startup: {name} settles at {settled * 1e6:.2f} us", file=sys.stderr)
        found.append((figure, (settled - start) * 1e6))
    for name, figure, share, volts in SETTLING[kind]:
        settled = timed(folder, name, settle_within, lambda values: share * abs(values[-1]) + volts)
        print(f"startup: {name} settles at {settled * 1e6:.2f} us", file=sys.stderr)
        found.append((figure, settled * 1e6))
    return found
