import cmath
import math

import pytest

from loops_post import LOOPS, figures
from measure import MeasureError, loop_margin

# the deck's grid: 40 points a decade from 1 Hz to 1 GHz
FREQS = [10 ** (index / 40) for index in range(361)]


def two_poles(f, gain=1000.0, first=1e3, second=1e6):
    s = 1j * f
    return gain / ((1 + s / first) * (1 + s / second))


def exact_margin(gain=1000.0, first=1e3, second=1e6, loop=None):
    # |T| = 1 by bisection on a log scale, then the phase there
    loop = loop or (lambda f: two_poles(f, gain, first, second))
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return 180 + math.degrees(cmath.phase(loop(low))), low


def write_loop(path, freqs, values):
    path.write_text("".join(f"{f:.9e} {v.real:.9e} {v.imag:.9e}\n" for f, v in zip(freqs, values)))


def test_two_pole_loop_has_its_known_margin_and_crossing():
    margin, crossing = loop_margin(FREQS, [two_poles(f) for f in FREQS])
    known, at = exact_margin()
    # 1000 at 1 kHz and 1 MHz crosses near 0.79 MHz with 51.8 deg
    assert margin == pytest.approx(known, abs=0.2)
    assert 50 < margin < 54
    assert crossing == pytest.approx(at, rel=0.01)


def test_a_third_pole_costs_its_phase():
    def loop(f):
        return two_poles(f) / (1 + 1j * f / 2e6)
    margin, crossing = loop_margin(FREQS, [loop(f) for f in FREQS])
    known, at = exact_margin(loop=loop)
    assert margin == pytest.approx(known, abs=0.2)
    assert 20 < margin < 40
    assert crossing == pytest.approx(at, rel=0.01)


def crossing_twice(first_phase, second_phase):
    # up through 0 dB near 100 Hz at first_phase, down through it near 1 MHz at second_phase
    values = []
    for f in FREQS:
        decade = math.log10(f)
        gain = 10 ** (0.5 * min(decade - 2, 6 - decade))
        share = min(1.0, max(0.0, (decade - 2) / 4))
        values.append(gain * cmath.exp(1j * math.radians(first_phase + share * (second_phase - first_phase))))
    return values


def test_the_worst_of_two_crossings_wins_in_either_order():
    margin, crossing = loop_margin(FREQS, crossing_twice(30, -150))
    assert margin == pytest.approx(30, abs=1)
    assert crossing == pytest.approx(1e6, rel=0.1)
    margin, crossing = loop_margin(FREQS, crossing_twice(80, -60))
    assert margin == pytest.approx(100, abs=1)
    assert crossing == pytest.approx(100, rel=0.1)


def test_a_phase_beyond_minus_180_at_the_crossing_is_a_negative_margin():
    margin, _ = loop_margin(FREQS, [two_poles(f) / (1 + 1j * f / 2e5) ** 2 for f in FREQS])
    assert margin < 0


def test_loops_that_cannot_be_judged_fail():
    with pytest.raises(MeasureError, match="never crosses"):
        loop_margin(FREQS, [0.5 + 0j for _ in FREQS])
    with pytest.raises(MeasureError, match="positive feedback"):
        loop_margin(FREQS, [-two_poles(f) for f in FREQS])
    with pytest.raises(MeasureError, match="not finite"):
        loop_margin(FREQS, [two_poles(f) if f < 1e4 else complex("nan") for f in FREQS])
    with pytest.raises(MeasureError, match="rise"):
        loop_margin(list(reversed(FREQS)), [two_poles(f) for f in FREQS])
    with pytest.raises(MeasureError, match="differ"):
        loop_margin(FREQS[:-1], [two_poles(f) for f in FREQS])


def test_each_probe_prints_under_its_loop_name(tmp_path):
    # gm1's follower b worse than a, gm2's d better than c
    gains = {"r": 1000, "a": 1000, "b": 1000, "c": 100, "d": 100, "u": 10}
    seconds = {"r": 1e6, "a": 1e6, "b": 3e5, "c": 3e5, "d": 1e6, "u": 1e6}
    for probe, _ in LOOPS:
        write_loop(tmp_path / f"loop_{probe}.txt", FREQS,
                   [two_poles(f, gains[probe], 1e3, seconds[probe]) for f in FREQS])
    found = figures(tmp_path)
    assert [name for name, _ in found] == ["pm_vref_deg", "ugf_vref_mhz", "pm_gm1_deg", "ugf_gm1_mhz",
                                           "pm_gm1_deg", "ugf_gm1_mhz", "pm_gm2_deg", "ugf_gm2_mhz",
                                           "pm_gm2_deg", "ugf_gm2_mhz", "pm_buf_deg", "ugf_buf_mhz"]
    margins = [value for name, value in found if name.startswith("pm_")]
    expected = [exact_margin(gains[p], 1e3, seconds[p])[0] for p, _ in LOOPS]
    assert margins == pytest.approx(expected, abs=0.3)
    assert margins[2] < margins[1] and margins[3] < margins[4]


def test_a_missing_or_garbled_loop_file_fails(tmp_path):
    for probe, _ in LOOPS:
        write_loop(tmp_path / f"loop_{probe}.txt", FREQS, [two_poles(f) for f in FREQS])
    (tmp_path / "loop_c.txt").unlink()
    with pytest.raises(MeasureError, match="loop_c"):
        figures(tmp_path)
    (tmp_path / "loop_c.txt").write_text("1 2 3\n10 2\n100 1 1\n")
    with pytest.raises(MeasureError, match="loop_c"):
        figures(tmp_path)
    (tmp_path / "loop_c.txt").write_text("1 2 3\n10 x 1\n100 1 1\n")
    with pytest.raises(MeasureError, match="loop_c"):
        figures(tmp_path)
