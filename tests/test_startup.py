import pytest

from measure import MeasureError
from startup_post import figures


def ramp(path, settle_us, final=1.0):
    # a step to 90 % at settle_us minus 1 us, then to its final value at settle_us
    times = [0.0, (settle_us - 1) * 1e-6, settle_us * 1e-6, (settle_us + 50) * 1e-6]
    values = [0.0, 0.5 * final, final, final]
    path.write_text("".join(f"{t:.6e} {v:.6e}\n" for t, v in zip(times, values)))


def test_short_ramps_are_timed_from_their_start(tmp_path):
    ramp(tmp_path / "ramp_1u.txt", 5.0)
    ramp(tmp_path / "ramp_10u.txt", 12.0, final=2.0)
    found = figures(tmp_path, "short")
    assert [name for name, _ in found] == ["t_us", "t_us"]
    assert found[0][1] == pytest.approx(5.0, abs=1e-6)
    assert found[1][1] == pytest.approx(12.0, abs=1e-6)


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
