import cmath
import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import lag  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
TAU = 40e-6


def sweep(per_decade=20, start=100.0, stop=2e6):
    count = round(per_decade * math.log10(stop / start))
    return [start * 10 ** (k / per_decade) for k in range(count + 1)]


def model(f, delay=0.0, zero=None, pole=None, tau=TAU, gain=4.0):
    """4/(1 + s tau) times a pure delay and a doublet (zero, pole in Hz)."""
    s = 2j * math.pi * f
    value = gain / (1 + s * tau) * cmath.exp(-s * delay)
    if zero:
        value *= (1 + s / (2 * math.pi * zero)) / (1 + s / (2 * math.pi * pole))
    return value


def transfer(**shape):
    freq = sweep()
    return freq, [model(f, **shape) for f in freq]


def expected(**shape):
    """(lag in ns, shelf in %) by hand: the exact -45 degree point by bisection, then the
    definitions at 1 MHz and 100 Hz."""
    low, high = 1.0, 1e6
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if cmath.phase(model(middle, **shape)) > -math.pi / 4 \
            else (low, middle)
    tau = 1 / (2 * math.pi * low)
    ideal = lambda f: 4 / (1 + 2j * math.pi * f * tau)
    ratio = lambda f: model(f, **shape) / ideal(f)
    lag_ns = -cmath.phase(ratio(1e6)) / (2 * math.pi * 1e6) * 1e9
    return lag_ns, 100 * (abs(ratio(1e6)) / abs(ratio(100.0)) - 1)


def test_the_ideal_integrator_has_no_lag_and_no_shelf():
    tau, lag_ns, shelf = lag.lag_and_shelf(*transfer())
    assert tau == pytest.approx(TAU, rel=1e-3)
    assert lag_ns == pytest.approx(0, abs=0.01)
    assert shelf == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("delay_ns", [50.0, 7.0, -20.0])
def test_a_delay_reads_as_its_lag_either_sign(delay_ns):
    _, lag_ns, shelf = lag.lag_and_shelf(*transfer(delay=delay_ns * 1e-9))
    assert lag_ns == pytest.approx(delay_ns, abs=0.05)
    # the delay moves the -45 degree point and so tau: 2 x 2 pi f45 delay of shelf
    lag_hand, shelf_hand = expected(delay=delay_ns * 1e-9)
    assert shelf == pytest.approx(shelf_hand, abs=0.005)
    assert abs(shelf) < 0.3


@pytest.mark.parametrize("zero, pole", [(100e3, 112.8e3), (112.8e3, 100e3)])
def test_a_doublet_reads_as_its_shelf_either_sign(zero, pole):
    _, lag_ns, shelf = lag.lag_and_shelf(*transfer(zero=zero, pole=pole))
    lag_hand, shelf_hand = expected(zero=zero, pole=pole)
    assert shelf == pytest.approx(shelf_hand, abs=0.02)
    assert 9 < abs(shelf) < 13
    assert math.copysign(1, shelf) == (1 if pole > zero else -1)
    assert lag_ns == pytest.approx(lag_hand, abs=0.05)
    assert abs(lag_ns) > 1.0


def test_tau_comes_from_the_run_itself():
    tau, lag_ns, _ = lag.lag_and_shelf(*transfer(delay=30e-9, tau=320e-6))
    assert tau == pytest.approx(320e-6, rel=1e-3)
    assert lag_ns == pytest.approx(30, abs=0.05)


def test_a_swapped_sign_fails():
    freq, h = transfer()
    with pytest.raises(lag.LagError, match="not near 0"):
        lag.lag_and_shelf(freq, [-v for v in h])


def test_a_sweep_without_the_points_fails():
    freq, h = transfer()
    with pytest.raises(lag.LagError, match="outside the sweep"):
        lag.lag_and_shelf(freq[:70], h[:70])      # stops below 1 MHz
    fast = transfer(tau=10e-3)
    with pytest.raises(lag.LagError, match="not near 0|-45"):
        lag.lag_and_shelf(*fast)                  # starts past the -45 degree point
    with pytest.raises(lag.LagError):
        lag.lag_and_shelf(freq[:2], h[:2])
    with pytest.raises(lag.LagError):
        lag.lag_and_shelf(freq, h[:-1])
    with pytest.raises(lag.LagError):
        lag.lag_and_shelf(freq[::-1], h[::-1])
    with pytest.raises(lag.LagError):
        lag.lag_and_shelf(freq, h[:10] + [complex(math.nan, 0)] + h[11:])


def wrdata(freq, h):
    return " frequency       h               h\n" + "".join(
        f" {f:.8e}  {v.real:.8e} {v.imag:.8e}\n" for f, v in zip(freq, h))


def test_read_transfer_round_trip():
    freq, h = transfer(delay=25e-9)
    read = lag.read_transfer(wrdata(freq, h))
    _, lag_ns, _ = lag.lag_and_shelf(*read)
    assert lag_ns == pytest.approx(25, abs=0.05)


def test_a_garbled_transfer_fails():
    with pytest.raises(lag.LagError):
        lag.read_transfer((CASES / "lag_garbled.txt").read_text())
    with pytest.raises(lag.LagError):
        lag.read_transfer("")


def test_a_stopped_case_keeps_its_first_error_line():
    text = (CASES / "lag_stopped.log").read_text()
    data = wrdata(*transfer(delay=40e-9))
    tau, lag_ns, _ = lag.case_outcome(text, "whole_tt_r0_c0", data)
    assert lag_ns == pytest.approx(40, abs=0.05)
    with pytest.raises(lag.LagError, match="^doAnalyses: TRAN:  Timestep too small"):
        lag.case_outcome(text, "whole_tt_r0_c7", data)
    # a case whose transfer was not written, one ngspice never reached and one it left midway
    with pytest.raises(lag.LagError, match="no transfer"):
        lag.case_outcome(text, "whole_tt_r0_c8", None)
    with pytest.raises(lag.LagError, match="before this case"):
        lag.case_outcome(text, "whole_tt_r0_c63", data)
    with pytest.raises(lag.LagError, match="inside this case"):
        lag.case_outcome(text, "whole_tt_r0_c15", data)


def test_the_copies_fail_on_a_netlist_they_do_not_know():
    cells = {"ns_core": "* ns_core\n.subckt ns_core a b\nxcy_a ya cb cap_cmim w=1u l=1u\n"
                        ".ends ns_core\n"}
    with pytest.raises(lag.LagError, match="follower capacitors"):
        lag.followers(dict(cells))
    with pytest.raises(lag.LagError, match="string A"):
        lag.string_a(dict(cells))
    with pytest.raises(lag.LagError, match="cascodes"):
        lag.cascodes(dict(cells))


def test_the_split_runs_at_the_corners_asked_for_only():
    decks = lag.plan(["tt", "ss_cold"], ["ss_cold"])
    parts = {corner for _, corner, part, _ in decks if part is not None}
    assert parts == {"ss_cold"}
    ids = [case[0] for _, corner, part, cases in decks if part == "buffer" for case in cases]
    assert ids and all("_ss_cold_" in ident for ident in ids)
    assert not [d for d in lag.plan(["tt"], []) if d[2] is not None]
