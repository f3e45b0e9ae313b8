import pathlib

import pytest

from measure import MeasureError
from offset import BENCH, body, deck, parse

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_the_bench_body_has_absolute_includes_and_one_control():
    text = body(BENCH.read_text(), BENCH.parent)
    assert not text.startswith("offset:") and ".end\n" not in text.replace(".endc\n", "")
    includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    assert includes and all(pathlib.Path(name).is_absolute() and pathlib.Path(name).exists() for name in includes)
    assert str(BENCH.parent.parent / "ip" / "nanosense.spice") in includes
    # the bench runs on the configuration's KLU; SPARSE is only the fallback of a failed run
    assert ".option sparse" not in text and "nodeset_sparse" not in text
    with pytest.raises(MeasureError, match="control"):
        body("title\nv1 a 0 1\n.end\n", BENCH.parent)
    with pytest.raises(MeasureError, match=".end"):
        body("title\n.control\nop\n.endc\n", BENCH.parent)


def test_the_row_params_come_after_the_bench_defaults():
    header = (CASES / "header_tt_code0.spice").read_text()
    text = deck(header, "* cells\n", BENCH.read_text())
    assert text.startswith("offset\n") and text.endswith(".end\n")
    # the bench's own default code 63 comes first, the row's code 0 last, so the row's wins
    assert text.index(".param code=63 trim=32") < text.rindex(".param code=0\n")
    assert text.rindex(".param vrail=1.5\n") > text.index(".param vdd=3.3 vrail=1.2 range=0")
    with pytest.raises(MeasureError, match="vdd"):
        deck(header.replace(".param vdd=", ".param vcc="), "", BENCH.read_text())
    with pytest.raises(MeasureError, match="not a number"):
        deck(header.replace(".param code=0", ".param code=range_0"), "", BENCH.read_text())


def test_parse_takes_one_offset_and_fails_on_none_two_or_garbled():
    assert parse("note\nvos_mv = -9.86394\n") == pytest.approx(-9.86394)
    assert parse("vos_mv = 2.5e+01\n") == 25.0
    for bad, words in (("", "0 offsets"), ("vos_mv = 1\nvos_mv = 2\n", "2 offsets"), ("vos_mv = nan1\n", "not a number"), ("vos_mv = nan\n", "not a number"),
                       ("vos_mv = \n", "0 offsets")):
        with pytest.raises(MeasureError, match=words):
            parse(bad)
