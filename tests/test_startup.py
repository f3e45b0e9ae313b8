import math

import pytest

from measure import MeasureError, settle_within
from startup_post import figures


def write(path, times_us, values):
    path.write_text("".join(f"{t * 1e-6:.9e} {v:.9e}\n" for t, v in zip(times_us, values)))


def ramp(path, settle_us, final=1.0):
    # a step to 90 % at settle_us minus 1 us, then to its final value at settle_us
    write(path, [0.0, settle_us - 1, settle_us, settle_us + 50], [0.0, 0.5 * final, final, final])


def exponential(path, tau_us, final, start=0.0, end_us=600.0, step_us=0.05):
    # from start toward final with time constant tau_us, sampled every step_us
    times = [index * step_us for index in range(int(end_us / step_us) + 1)]
    write(path, times, [final + (start - final) * math.exp(-t / tau_us) for t in times])


def short_runs(folder, bias_us=(5.0, 12.0), ref_us=(3.0, 14.0), vsense_tau_us=(20.0, 30.0), end_us=600.0):
    ramp(folder / "ramp_1u.txt", bias_us[0])
    ramp(folder / "ramp_10u.txt", bias_us[1], final=2.0)
    # the reference: 1.8 V, 30 mV under at the time given (outside 1 %), 10 mV under after (inside)
    for name, at in zip(("ref_1u.txt", "ref_10u.txt"), ref_us):
        write(folder / name, [0.0, at - 0.5, at, at + 0.5, at + 20, 300.0],
              [0.0, 1.77, 1.77, 1.79, 1.8, 1.8])
    for name, tau in zip(("vsense_1u.txt", "vsense_10u.txt"), vsense_tau_us):
        exponential(folder / name, tau, 0.902, end_us=end_us)


def by_name(found):
    table = {}
    for name, value in found:
        table.setdefault(name, []).append(value)
    return table


def test_short_ramps_are_timed_from_their_start(tmp_path):
    short_runs(tmp_path)
    found = by_name(figures(tmp_path, "short"))
    assert found["t_us"] == pytest.approx([5.0, 12.0], abs=1e-6)
    assert found["t_ref_us"] == pytest.approx([3.5, 14.5], abs=1e-6)
    # 0.902 V from 0 V with tau 20 us is within 2 mV after 20 us * ln(902/2) = 122.2 us
    assert found["t_vsense_us"] == pytest.approx([20 * math.log(451), 30 * math.log(451)], abs=0.06)


def test_unequal_ramps_keep_their_figures_in_either_order(tmp_path):
    short_runs(tmp_path, bias_us=(12.0, 5.0), ref_us=(14.0, 3.0), vsense_tau_us=(30.0, 20.0))
    found = by_name(figures(tmp_path, "short"))
    assert found["t_us"] == pytest.approx([12.0, 5.0], abs=1e-6)
    assert found["t_ref_us"] == pytest.approx([14.5, 3.5], abs=1e-6)
    assert found["t_vsense_us"] == pytest.approx([30 * math.log(451), 20 * math.log(451)], abs=0.06)


def test_vsense_band_is_millivolts_not_a_share(tmp_path):
    # 5 mV away from 0.9 V until 40 us: 0.6 % of the value, but outside 2 mV
    times = [0.0, 39.9, 40.0, 300.0]
    write(tmp_path / "v.txt", times, [0.905, 0.905, 0.9, 0.9])
    rows = [line.split() for line in (tmp_path / "v.txt").read_text().splitlines()]
    settled = settle_within([float(t) for t, _ in rows], [float(v) for _, v in rows], 2e-3)
    assert settled == pytest.approx(40e-6)


def test_slow_ramps_are_timed_from_their_end(tmp_path):
    ramp(tmp_path / "ramp_100u.txt", 130.0)
    ramp(tmp_path / "ramp_1m.txt", 1020.0)
    found = figures(tmp_path, "slow")
    assert [name for name, _ in found] == ["t_slow_us", "t_slow_us"]
    assert found[0][1] == pytest.approx(30.0, abs=1e-6)
    assert found[1][1] == pytest.approx(20.0, abs=1e-6)


def test_a_missing_or_garbled_ramp_fails(tmp_path):
    ramp(tmp_path / "ramp_1u.txt", 5.0)
    with pytest.raises(MeasureError, match="ramp_10u"):
        figures(tmp_path, "short")
    (tmp_path / "ramp_10u.txt").write_text("0 0\nnot a number\n")
    with pytest.raises(MeasureError):
        figures(tmp_path, "short")
    with pytest.raises(MeasureError, match="neither"):
        figures(tmp_path, "fast")


@pytest.mark.parametrize("name", ["ref_1u.txt", "ref_10u.txt", "vsense_1u.txt", "vsense_10u.txt"])
def test_a_missing_or_garbled_settling_run_fails(tmp_path, name):
    short_runs(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasureError, match=name):
        figures(tmp_path, "short")
    (tmp_path / name).write_text("0 0.1\n1e-6 0.5 0.2\n2e-6 0.9\n")
    with pytest.raises(MeasureError, match=name):
        figures(tmp_path, "short")
    (tmp_path / name).write_text("0 0.1\n1e-6 nan\n2e-6 0.9\n3e-6 0.9\n")
    with pytest.raises(MeasureError, match=name):
        figures(tmp_path, "short")


def test_a_run_that_ends_before_vsense_settles_fails(tmp_path):
    # tau 60 us in a 300 us run: the last tenth still moves by 3.9 mV, more than half of 2 mV
    short_runs(tmp_path, vsense_tau_us=(20.0, 60.0), end_us=300.0)
    with pytest.raises(MeasureError, match="still moving"):
        figures(tmp_path, "short")
