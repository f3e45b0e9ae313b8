import pathlib

import pytest

from measure import MeasureError, parse_taus, read_columns, settle_time, tau_error_pct

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def tau_log(taus):
    return "\n".join(f"tau_code {code}: {tau} us" for code, tau in enumerate(taus))


def test_parse_taus_reads_every_code_in_order():
    taus = [10.0 * 1.04 ** code for code in range(64)]
    shuffled = "Doing analysis\n" + "\n".join(reversed(tau_log(taus).splitlines()))
    assert parse_taus(shuffled) == pytest.approx(taus)
    assert parse_taus(tau_log(taus))[63] == pytest.approx(10.0 * 1.04 ** 63)


def test_parse_taus_fails_on_a_missing_code():
    taus = [20.0] * 64
    lines = tau_log(taus).splitlines()
    del lines[17]
    with pytest.raises(MeasureError, match="17"):
        parse_taus("\n".join(lines))


def test_parse_taus_fails_on_garbled_and_bad_values():
    with pytest.raises(MeasureError, match="no number"):
        parse_taus((CASES / "tau_garbled.log").read_text())
    with pytest.raises(MeasureError, match="unparsed"):
        parse_taus(tau_log([20.0] * 64) + "\ntau_code 64 20.0")
    with pytest.raises(MeasureError, match="tau"):
        parse_taus(tau_log([20.0] * 63 + [-1.0]))
    with pytest.raises(MeasureError, match="twice"):
        parse_taus(tau_log([20.0] * 64) + "\ntau_code 5: 20.0 us")
    with pytest.raises(MeasureError):
        parse_taus("")


def test_tau_error_is_zero_on_target_and_known_off_target():
    assert tau_error_pct([20.0, 40.0, 80.0], 20.0, 80.0, points=3) == pytest.approx(0.0)
    # target 20 -> 25 is 25 % off, target 80 -> 70 is 12.5 % off: the worst is 25 %
    assert tau_error_pct([25.0, 70.0], 20.0, 80.0, points=2) == pytest.approx(25.0)
    assert tau_error_pct([70.0, 25.0], 20.0, 80.0, points=2) == pytest.approx(25.0)
    # a range the codes never reach: 80 us against 40 us is 50 % off, not 100 % or 200 %
    assert tau_error_pct([10.0, 40.0], 20.0, 80.0, points=2) == pytest.approx(50.0)


def test_tau_error_of_a_geometric_law_is_half_a_step():
    taus = [10.0 * 1.04 ** code for code in range(64)]
    error = tau_error_pct(taus, 20.0, 80.0, points=2001)
    assert 1.8 < error < 2.0


def test_tau_error_rejects_an_empty_span():
    with pytest.raises(MeasureError):
        tau_error_pct([20.0], 80.0, 20.0)


def test_read_columns_checks_shape_and_numbers():
    assert read_columns("0 1\n1e-6 2\n2e-6 3\n", 2)[1] == [1e-6, 2.0]
    with pytest.raises(MeasureError, match="numbers"):
        read_columns("0 1\n1 2 3\n2 3\n", 2)
    with pytest.raises(MeasureError, match="not numeric"):
        read_columns("0 1\n1 x\n2 3\n", 2)
    with pytest.raises(MeasureError, match="rows"):
        read_columns("0 1\n", 2)
    assert len(read_columns("0 1\n1 2\n", 2, least=2)) == 2


def test_settle_time_is_the_first_time_after_the_last_excursion():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    rising = [0.0, 0.5, 0.95, 1.0, 1.0, 1.0]
    assert settle_time(times, rising) == 2.0
    # an overshoot past the band after the first entry counts
    ringing = [0.0, 0.95, 1.2, 1.05, 1.0, 1.0]
    assert settle_time(times, ringing) == 3.0
    # a falling settle is timed the same way
    falling = [2.0, 1.5, 1.2, 1.08, 1.0, 1.0]
    assert settle_time(times, falling) == 3.0
    assert settle_time(times, [1.0] * 6) == 0.0


def test_settle_time_fails_on_bad_input():
    with pytest.raises(MeasureError, match="backwards"):
        settle_time([0.0, 2.0, 1.0], [0.0, 1.0, 1.0])
    with pytest.raises(MeasureError, match="band"):
        settle_time([0.0, 1.0, 2.0], [1.0, 0.5, 0.0])
    with pytest.raises(MeasureError):
        settle_time([0.0, 1.0], [0.0, 1.0, 1.0])
