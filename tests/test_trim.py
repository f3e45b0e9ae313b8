import pathlib

import pytest

from measure import MeasureError
from trim import (CODES_MODE, HIGH, LOW, check_points, code_in_use, codes_of, control, parse_offsets, parse_scan,
                  pick_code, search_points, typical_header, without_code)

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


def test_each_point_is_its_own_operating_point_at_its_code_range_and_trim():
    assert CODES_MODE == (63, (13, 0))
    points = check_points((13, 0), 28)
    # each code in range 0 and then range 1, all at the chosen trim
    assert [(rng, code) for _, _, _, rng, code, _ in points] == [(0, 13), (1, 13), (0, 0), (1, 0)]
    assert {trim for *_, trim in points} == {28}
    text = control(points)
    assert text.startswith(".control\nset num_threads=1\nop\n") and text.endswith(".endc\n.end\n")
    assert text.count("\nop\n") == 4
    # every point after the first is alterparam and a reset, so that the guesses of the decoders'
    # lines follow its code, range and trim; no pin source is altered behind the guesses
    assert text.count("reset\n") == 3 and "alter " not in text
    assert "alterparam range = 1\nalterparam code = 13\nalterparam trim = 28\nreset\nop\n" in text
    assert "alterparam range = 0\nalterparam code = 0\nalterparam trim = 28\nreset\nop\n" in text
    blocks = text.split("\nop\n")
    assert 'echo "trim_check 0 0 $&vos"' in blocks[1] and 'echo "trim_check 1 0 $&vos"' in blocks[2]
    assert 'echo "trim_check 0 1 $&vos"' in blocks[3] and 'echo "trim_check 1 1 $&vos"' in blocks[4]
    # the search: range 0, at its code, at the two trim codes of the line; the second trim is read
    # again with its guesses
    search = search_points(63)
    assert [(rng, code, trim) for _, _, _, rng, code, trim in search] == [(0, 63, LOW), (0, 63, HIGH)]
    text = control(search)
    assert text.count("reset\n") == 1 and "alterparam trim = 48\nreset\nop\n" in text
    assert 'echo "trim_scan 48 0 $&vos"' in text.split("reset\n")[1]
    assert 'echo "trim_scan 16 0 $&vos"' in text.split("reset\n")[0]


def test_the_row_code_sets_the_search_and_the_check():
    # the specification's row: chosen and judged at the code in use
    assert codes_of("spec", {"SIGNOFF_CODE": "0"}) == (0, (0,))
    assert codes_of("spec", {"SIGNOFF_CODE": "63"}) == (63, (63,))
    assert codes_of("spec", {"SIGNOFF_CODE": "31"}) == (31, (31,))
    # the own row keeps its search at 63 and its check at 13 and 0, whatever the environment says
    assert codes_of("codes", {}) == (63, (13, 0))
    assert codes_of("codes", {"SIGNOFF_CODE": "0"}) == (63, (13, 0))
    with pytest.raises(MeasureError, match="mode"):
        codes_of("code", {"SIGNOFF_CODE": "0"})


def test_a_missing_or_garbled_row_code_fails():
    with pytest.raises(MeasureError, match="not set"):
        codes_of("spec", {})
    for garbled in ("", "6x", "64", "-1", "31.5", "nan", "inf", "0x3f"):
        with pytest.raises(MeasureError, match="not a code"):
            code_in_use(garbled)
    assert code_in_use("7") == 7 and code_in_use(" 63 ") == 63
    # `signoff sim --at code=0` sets 0.0, the row's own `at` 0
    assert code_in_use("0.0") == 0 and code_in_use("63.0") == 63


def test_the_header_code_goes_and_must_agree():
    header = (CASES / "header_tt_code0.spice").read_text()
    plain = without_code(header, 0)
    assert ".param code" not in plain and ".param vrail=1.5\n" in plain
    assert plain == header.replace(".param code=0\n", "")
    # the search's header names neither the rail nor the code
    assert "code" not in typical_header(plain) and "vrail" not in typical_header(plain)
    with pytest.raises(MeasureError, match="SIGNOFF_CODE 63"):
        without_code(header, 63)
    assert without_code(header.replace("code=0", "code=0.0"), 0) == plain
    with pytest.raises(MeasureError, match="not a number"):
        without_code(header.replace("code=0", "code=zero"), 0)
    # the own row's header names no code; it is taken off any way
    assert without_code(header) == plain
    slow = (CASES / "header_ss_cold.spice").read_text()
    assert without_code(slow, 63) == slow


def test_parse_scan_keeps_codes_and_values():
    text = f"note\ntrim_scan {LOW} 0 -9.5\ntrim_scan {HIGH} 0 16.25\n"
    assert parse_scan(text) == [(LOW, -9.5), (HIGH, 16.25)]
    assert pick_code(parse_scan(text)) == round(LOW + 9.5 / (25.75 / (HIGH - LOW)))
    # a missing point fails in pick_code, a garbled one in the parse
    with pytest.raises(MeasureError, match="codes"):
        pick_code(parse_scan(f"trim_scan {LOW} 0 -9.5\n"))
    with pytest.raises(MeasureError, match="not a number"):
        parse_scan(f"trim_scan {LOW} 0 abc\n")
    with pytest.raises(MeasureError, match="unparsed"):
        parse_scan(f"trim_scan {LOW} -9.5\n")
    with pytest.raises(MeasureError, match="codes"):
        pick_code(parse_scan(""))
