import pathlib

import pytest

from measure import MeasureError
from oprun import BENCHES, body, deck, figures_of, parse

BENCH = BENCHES / "offset.sp"

CASES = pathlib.Path(__file__).resolve().parent / "cases"


@pytest.mark.parametrize("name", ["offset.sp", "headroom.sp"])
def test_the_bench_body_has_absolute_includes_and_one_control(name):
    text = body((BENCHES / name).read_text(), BENCHES)
    assert not text.startswith(name.split(".")[0] + ":") and ".end\n" not in text.replace(".endc\n", "")
    includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    assert includes and all(pathlib.Path(path).is_absolute() and pathlib.Path(path).exists() for path in includes)
    assert str(BENCHES.parent / "ip" / "nanosense.spice") in includes
    # the bench runs on the configuration's KLU; SPARSE is only the fallback of a failed run
    assert ".option sparse" not in text and "nodeset_sparse" not in text
    with pytest.raises(MeasureError, match="control"):
        body("title\nv1 a 0 1\n.end\n", BENCH.parent)
    with pytest.raises(MeasureError, match=".end"):
        body("title\n.control\nop\n.endc\n", BENCH.parent)


def test_the_row_params_come_after_the_bench_defaults():
    header = (CASES / "header_tt_code0.spice").read_text()
    text = deck(header, "* cells\n", BENCH.read_text(), "offset")
    assert text.startswith("offset\n") and text.endswith(".end\n")
    # the bench's own default code 63 comes first, the row's code 0 last, so the row's wins
    assert text.index(".param code=63 trim=32") < text.rindex(".param code=0\n")
    assert text.rindex(".param vrail=1.5\n") > text.index(".param vdd=3.3 vrail=1.2 range=0")
    with pytest.raises(MeasureError, match="vdd"):
        deck(header.replace(".param vdd=", ".param vcc="), "", BENCH.read_text(), "offset")
    with pytest.raises(MeasureError, match="not a number"):
        deck(header.replace(".param code=0", ".param code=range_0"), "", BENCH.read_text(), "offset")


def test_parse_takes_each_figure_once_and_fails_on_none_two_or_garbled():
    assert parse("note\nvos_mv = -9.86394\n", ["vos_mv"]) == {"vos_mv": pytest.approx(-9.86394)}
    assert parse("vos_mv = 2.5e+01\nother = 3\n", ["vos_mv"]) == {"vos_mv": 25.0}
    # two figures, in either order
    assert parse("b = 2\na = 1\n", ["a", "b"]) == {"a": 1.0, "b": 2.0}
    for bad, words in (("", "no vos_mv"), ("vos_mv = 1\nvos_mv = 2\n", "twice"), ("vos_mv = nan1\n", "not a number"),
                       ("vos_mv = nan\n", "not a number"), ("vos_mv = \n", "not a number"), ("vos_mv=1\n", "no vos_mv")):
        with pytest.raises(MeasureError, match=words):
            parse(bad, ["vos_mv"])
    with pytest.raises(MeasureError, match="no b"):
        parse("a = 1\n", ["a", "b"])


def test_each_op_bench_names_its_figure():
    assert figures_of((BENCHES / "offset.sp").read_text()) == ["vos_mv"]
    assert figures_of((BENCHES / "headroom.sp").read_text()) == ["vds_min"]
    # the headroom deck's own sums are printed too, but are no figure
    assert "echo \"sink $&sink" in (BENCHES / "headroom.sp").read_text()
    with pytest.raises(MeasureError, match="no figure"):
        figures_of("title\n.control\nop\n.endc\n.end\n")
