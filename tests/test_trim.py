import pathlib

import pytest

from measure import MeasureError
from trim import parse_offsets, pick_code, typical_header

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_typical_header_keeps_the_sample_and_moves_the_corner():
    typical = typical_header((CASES / "header_ss_cold.spice").read_text())
    assert "mos_tt_mismatch" in typical and "mos_ss" not in typical
    assert "res_typ_mismatch" in typical and "cap_typ_mismatch" in typical
    assert "hbt_typ_mismatch" in typical and "dio_tt" in typical
    assert ".option seed=7 " in typical
    assert ".temp 27\n" in typical and ".param vdd=3.3\n" in typical
    # the rail is left to the search deck, which sets its own 1.2 V after the header
    assert ".param vrail=1.0" in typical


def test_typical_header_fails_without_temperature():
    header = (CASES / "header_ss_cold.spice").read_text().replace(".temp -40\n", "")
    with pytest.raises(MeasureError, match="temp"):
        typical_header(header)


def test_pick_code_follows_the_trim_line():
    # 1 mV per code through zero at code 37
    assert pick_code([[16, -21.0], [48, 11.0]]) == 37
    # rounding to the nearer code: zero at 20.4 and at 20.6
    assert pick_code([[16, -4.4], [48, 27.6]]) == 20
    assert pick_code([[16, -4.6], [48, 27.4]]) == 21
    # beyond the span the end code is taken
    assert pick_code([[16, 30.0], [48, 62.0]]) == 0
    assert pick_code([[16, -80.0], [48, -48.0]]) == 63


def test_pick_code_fails_on_a_wrong_scan():
    with pytest.raises(MeasureError, match="rise"):
        pick_code([[16, 11.0], [48, -21.0]])
    with pytest.raises(MeasureError, match="codes"):
        pick_code([[48, 11.0], [16, -21.0]])
    with pytest.raises(MeasureError, match="codes"):
        pick_code([[16, -21.0]])


def test_parse_offsets_keeps_the_order_of_the_ranges():
    assert parse_offsets("trim_check 1 -2.5\ntrim_check 0 1.25\n") == [1.25, -2.5]


def test_parse_offsets_fails_on_a_missing_range_or_garbled_value():
    with pytest.raises(MeasureError, match="ranges"):
        parse_offsets("trim_check 0 1.25\n")
    with pytest.raises(MeasureError, match="numbers"):
        parse_offsets("trim_check 0 1.25\ntrim_check 1 abc\n")
