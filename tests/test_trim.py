import math
import pathlib
import re

import pytest

from measure import MeasureError
from trim import CODES, parse_offsets, pick_code, pins, typical_header

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_typical_header_keeps_the_sample_and_moves_the_corner():
    typical = typical_header((CASES / "header_ss_cold.spice").read_text())
    assert "mos_tt_mismatch" in typical and "mos_ss" not in typical
    assert "res_typ_mismatch" in typical and "cap_typ_mismatch" in typical
    assert "hbt_typ_mismatch" in typical and "dio_tt" in typical
    assert ".option seed=7 " in typical
    assert ".temp 27\n" in typical and ".param vdd=3.3\n" in typical
    # the search runs at a 1.2 V rail, and the corner's title goes
    assert "vrail" not in typical
    assert "ss_cold" not in typical and "sample 7" not in typical


def test_typical_header_is_one_text_for_every_corner_and_rail():
    slow = (CASES / "header_ss_cold.spice").read_text()
    fast = (slow.replace("* run at ss_cold, 3.0 V, -40 C", "* run at ff_hot, 3.6 V, 85 C")
            .replace("mos_ss", "mos_ff").replace("res_wcs", "res_bcs").replace("cap_wcs", "cap_bcs")
            .replace("hbt_wcs", "hbt_bcs").replace("dio_ss", "dio_ff").replace(".temp -40", ".temp 85")
            .replace(".param vdd=3.0", ".param vdd=3.6").replace(".param vrail=1.0", ".param vrail=1.5"))
    assert fast != slow
    assert typical_header(fast) == typical_header(slow)
    # the own row's runs name no rail, and share the search of the specification's row
    assert typical_header(slow.replace(".param vrail=1.0\n", "")) == typical_header(slow)
    # another sample stays another text
    assert typical_header(slow.replace("seed=7", "seed=8")) != typical_header(slow)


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


def test_parse_offsets_keeps_the_order_of_ranges_and_codes():
    # printed out of order, with unequal values, so that a swap of range or code shows
    text = "".join(f"trim_check {r} {k} {10 * r + k + 0.25}\n" for r in (1, 0) for k in (1, 0))
    assert parse_offsets("noise\n" + text, 2) == [0.25, 1.25, 10.25, 11.25]
    negative = text.replace("trim_check 1 1 11.25", "trim_check 1 1 -11.25")
    assert parse_offsets(negative, 2)[-1] == -11.25
    # one code: range 0 then range 1
    assert parse_offsets("trim_check 1 0 -2.5\ntrim_check 0 0 1.25\n", 1) == [1.25, -2.5]


def test_parse_offsets_fails_on_a_missing_point_or_garbled_value():
    full = "".join(f"trim_check {r} {k} 1.0\n" for r in (0, 1) for k in range(2))
    with pytest.raises(MeasureError, match="not ranges"):
        parse_offsets(full.replace("trim_check 1 1 1.0\n", ""), 2)
    with pytest.raises(MeasureError, match="not ranges"):
        parse_offsets(full, 1)
    with pytest.raises(MeasureError, match="not a number"):
        parse_offsets(full.replace("trim_check 1 1 1.0", "trim_check 1 1 abc"), 2)
    with pytest.raises(MeasureError, match="unparsed"):
        parse_offsets(full + "trim_check 1 x 2.0\n", 2)
    with pytest.raises(MeasureError, match="twice"):
        parse_offsets(full + "trim_check 0 0 2.0\n", 2)
    with pytest.raises(MeasureError, match="not ranges"):
        parse_offsets("", 1)


def test_code_pins_follow_the_index():
    assert CODES["spec"] == (63,) and CODES["codes"] == (13, 0)
    text = pins(False, (13, 0))
    assert "vc0 " not in text and "rc5 " not in text and "vt0 " in text
    # each code bit's level, evaluated as the B source would at each index, spells the code
    for bit in range(6):
        source = next(line for line in text.splitlines() if line.startswith(f"bc{bit} "))
        expression = source.split("v={vdd}*", 1)[1]
        for index, code in enumerate((13, 0)):
            python = re.sub(r"\(v\(codeidx\)<0\.5 \? (\d+) : (\d+)\)", lambda m: m[index + 1], expression)
            assert eval(python.replace("floor", "math.floor"), {"math": math}) == (code >> bit) & 1
    # a single code needs no index
    assert "codeidx" not in pins(False, (63,)) and "vc0 " not in pins(False, (63,))
