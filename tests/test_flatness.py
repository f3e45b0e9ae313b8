import cmath
import math
import pathlib

import pytest

from measure import (MeasureError, flatness_pct, lag_ns, largest_magnitude, nearest_code,
                     parse_transfers, sensed_transfer, tank_at, tau_error_pct)
from tau_post import figures

CASES = pathlib.Path(__file__).resolve().parent / "cases"
# the deck's sweep: 40 points a decade from 10 Hz to 1 MHz
GRID = [10 ** (1 + index / 40) for index in range(201)]


def matched(freqs, tau, delay=0.0, shelf=0.0, corner=1e5):
    """H of an ideal sensor: a delay, a gain step above corner, and 4/(1 + s*tau)."""
    values = []
    for f in freqs:
        s = 2j * math.pi * f
        gain = 1 + shelf if f > corner else 1.0
        values.append(4 * gain * cmath.exp(-s * delay) / (1 + s * tau))
    return values


def test_a_pure_delay_reads_as_its_lag_and_is_flat():
    l, r = 2e-6, 0.1
    for delay in (30e-9, -12e-9, 0.0):
        s = sensed_transfer(GRID, matched(GRID, l / r, delay), l, r)
        assert lag_ns(GRID, s) == pytest.approx(delay * 1e9, abs=0.1)
        assert flatness_pct(GRID, s) == pytest.approx(0.0, abs=1e-6)


def test_a_shelf_reads_as_its_step():
    l, r = 8e-6, 0.025
    s = sensed_transfer(GRID, matched(GRID, l / r, shelf=0.10), l, r)
    assert flatness_pct(GRID, s) == pytest.approx(10.0, abs=1e-6)
    s = sensed_transfer(GRID, matched(GRID, l / r, shelf=-0.04), l, r)
    assert flatness_pct(GRID, s) == pytest.approx(4.0, abs=1e-6)


def test_a_filter_twice_too_slow_is_far_from_flat():
    # |1 + j w tau| / |1 + 2 j w tau| is nearly 0.5 at 1 MHz for tau = 20 us
    l, r = 2e-6, 0.1
    s = sensed_transfer(GRID, matched(GRID, 2 * l / r), l, r)
    assert flatness_pct(GRID, s) == pytest.approx(50.0, abs=0.1)


def test_an_inverted_sensor_is_not_read_as_a_small_lag():
    l, r = 2e-6, 0.1
    s = sensed_transfer(GRID, [-value for value in matched(GRID, l / r, 5e-9)], l, r)
    assert abs(lag_ns(GRID, s)) > 400


def test_a_sweep_without_100_hz_or_1_mhz_fails():
    l, r = 2e-6, 0.1
    for freqs in ([f for f in GRID if f > 101], [f for f in GRID if f < 0.99e6],
                  [f * 1.01 for f in GRID]):
        s = sensed_transfer(freqs, matched(freqs, l / r), l, r)
        with pytest.raises(MeasureError, match="no point"):
            flatness_pct(freqs, s)
        with pytest.raises(MeasureError, match="no point"):
            lag_ns(freqs, s)


def test_tank_temperature_and_nearest_code():
    l, r = tank_at(2e-6, 0.1, 85.0)
    assert l == pytest.approx(2e-6 * 1.029)
    assert r == pytest.approx(0.1 * 1.2262)
    assert tank_at(4e-6, 0.025, 27.0) == (4e-6, 0.025)
    taus = [10.0 * 1.04 ** code for code in range(64)]
    assert [nearest_code(taus, target) for target in (20.0, 40.0, 80.0)] == [18, 35, 53]


def test_largest_magnitude_keeps_its_sign_in_either_order():
    assert largest_magnitude([20.0, -35.0, 5.0]) == -35.0
    assert largest_magnitude([-20.0, 35.0, 5.0]) == 35.0
    assert largest_magnitude([5.0, 35.0, -20.0]) == 35.0
    with pytest.raises(MeasureError):
        largest_magnitude([])


# the tau deck's output for a whole run, written by the tests

def write_run(folder, taus, transfers):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(
        "".join(f"tau_code {code}: {tau} us\n" for code, tau in enumerate(taus)))
    lines = []
    for code, values in transfers.items():
        lines += [f"{f:.8e} {code:.8e} {v.real:.8e} {v.imag:.8e}\n" for f, v in zip(GRID, values)]
    (folder / "tau_h.txt").write_text("".join(lines))


def sensor(picks, temp, selected=0):
    """taus and transfers of 64 codes; picks maps an inductor's index to (code, delay, shelf).

    The picked code's tau is the inductor's L/R at temp, so its S is exactly the delay and shelf;
    every other code lags 400 ns with a 50 % shelf, so that a wrong pick shows."""
    inductors = {0: ((2e-6, 0.1), (4e-6, 0.1), (8e-6, 0.1)),
                 1: ((2e-6, 0.025), (4e-6, 0.025), (8e-6, 0.025))}[selected]
    taus = [(10.0 if selected == 0 else 40.0) * 1.04 ** code for code in range(64)]
    shape = {code: (400e-9, 0.5) for code in range(64)}
    for index, (code, delay, shelf) in picks.items():
        l, r = tank_at(*inductors[index], temp)
        taus[code] = 1e6 * l / r
        shape[code] = (delay, shelf)
    transfers = {code: matched(GRID, taus[code] * 1e-6, *shape[code]) for code in range(64)}
    return taus, transfers


def test_figures_take_the_worst_inductor_whichever_comes_first(tmp_path):
    first = {0: (18, 20e-9, 0.03), 1: (35, -35e-9, 0.08), 2: (53, 5e-9, 0.01)}
    second = {0: (18, -35e-9, 0.08), 1: (35, 20e-9, 0.01), 2: (53, 5e-9, 0.03)}
    third = {0: (18, 5e-9, 0.01), 1: (35, 20e-9, 0.03), 2: (53, 35e-9, 0.08)}
    for name, picks, lag in (("a", first, -35.0), ("b", second, -35.0), ("c", third, 35.0)):
        write_run(tmp_path / name, *sensor(picks, 27.0))
        found = dict(figures(tmp_path / name, 0, 27.0))
        assert found["flat_pct"] == pytest.approx(8.0, abs=1e-3)
        assert found["lag_ns"] == pytest.approx(lag, abs=0.1)


def test_figures_pick_codes_at_the_corner_temperature(tmp_path):
    # at 85 C L/R falls to 0.839 of its 27 C value: codes 13, 31 and 49 of 40 us * 1.04^code
    picks = {0: (13, 10e-9, 0.02), 1: (31, 12e-9, 0.02), 2: (49, -14e-9, 0.03)}
    write_run(tmp_path / "hot", *sensor(picks, 85.0, selected=1))
    found = dict(figures(tmp_path / "hot", 1, 85.0))
    assert found["flat_pct"] == pytest.approx(3.0, abs=1e-3)
    assert found["lag_ns"] == pytest.approx(-14.0, abs=0.1)
    # the same sensor judged at 27 C picks other codes, which lag 400 ns
    assert dict(figures(tmp_path / "hot", 1, 27.0))["lag_ns"] == pytest.approx(400.0, abs=0.1)


def test_a_missing_short_or_garbled_code_fails(tmp_path):
    picks = {0: (18, 0.0, 0.0), 1: (35, 0.0, 0.0), 2: (53, 0.0, 0.0)}
    taus, transfers = sensor(picks, 27.0)
    missing = dict(transfers)
    del missing[40]
    write_run(tmp_path / "missing", taus, missing)
    with pytest.raises(MeasureError, match="40"):
        figures(tmp_path / "missing", 0, 27.0)
    short = tmp_path / "short"
    write_run(short, taus, transfers)
    lines = (short / "tau_h.txt").read_text().splitlines()
    del lines[12 * len(GRID) + 150:13 * len(GRID)]
    (short / "tau_h.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="code 12 has"):
        figures(short, 0, 27.0)
    twice = tmp_path / "twice"
    write_run(twice, taus, transfers)
    (twice / "tau_h.txt").write_text((twice / "tau_h.txt").read_text() * 2)
    with pytest.raises(MeasureError, match="twice"):
        figures(twice, 0, 27.0)
    with pytest.raises(MeasureError, match="not numeric"):
        parse_transfers((CASES / "tau_h_garbled.txt").read_text())
    with pytest.raises(MeasureError, match="4"):
        parse_transfers("1e2 0 4 0\n1e3 0 4 0\n1e4 0 4\n")
    (short / "tau_h.txt").unlink()
    with pytest.raises(MeasureError, match="tau_h.txt"):
        figures(short, 0, 27.0)


def test_a_run_without_100_hz_fails(tmp_path):
    picks = {0: (18, 0.0, 0.0), 1: (35, 0.0, 0.0), 2: (53, 0.0, 0.0)}
    taus, transfers = sensor(picks, 27.0)
    write_run(tmp_path, taus, transfers)
    text = (tmp_path / "tau_h.txt").read_text()
    kept = [line for line in text.splitlines() if float(line.split()[0]) > 101]
    (tmp_path / "tau_h.txt").write_text("\n".join(kept) + "\n")
    with pytest.raises(MeasureError, match="100 Hz"):
        figures(tmp_path, 0, 27.0)


def test_figures_keep_err_pct_from_the_tau_lines(tmp_path):
    picks = {0: (18, 0.0, 0.0), 1: (35, 0.0, 0.0), 2: (53, 0.0, 0.0)}
    taus, transfers = sensor(picks, 27.0)
    write_run(tmp_path, taus, transfers)
    found = figures(tmp_path, 0, 27.0)
    assert [name for name, _ in found] == ["err_pct", "flat_pct", "lag_ns"]
    assert found[0][1] == pytest.approx(tau_error_pct(taus, 20.0, 80.0))
    assert found[1][1] == pytest.approx(0.0, abs=1e-4)
    assert found[2][1] == pytest.approx(0.0, abs=1e-3)
