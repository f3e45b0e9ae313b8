import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import gen_nodeset as gn  # noqa: E402


def level(expression, **params):
    """The value of a nodeset expression {...} at the given params."""
    assert expression.startswith("{") and expression.endswith("}")
    return eval(expression[1:-1], {"floor": math.floor}, params)


# ns_vref's group decoder at trim 16 (address 2), tt, 3.3 V: the solved stack nodes, in V
# (whole sensor, trim search deck, schematic); the guess must land within 0.1 V of each
SOLVED = {"s0a": 2.738, "s0b": 0.0, "s1a": 2.792, "s1b": 0.049, "s2a": 0.0, "s2b": 0.0,
          "s3a": 2.749, "s3b": 2.724, "s4a": 0.052, "s4b": 0.0}


@pytest.mark.parametrize("node,volts", sorted(SOLVED.items()))
def test_a_stack_node_is_guessed_near_its_solution(node, volts):
    name = f"xdut.xvref.xgroupdec.{node}"
    assert gn.DECODED.search(name)
    assert level(gn.decoded(name), trim=16, vdd=3.3) == pytest.approx(volts, abs=0.1)


def test_address_lines_follow_their_own_bits():
    # code 45 = 101 101: the tap decoder takes bits 2..0, the group decoder bits 5..3
    for decoder in ("xdec_tap", "xdec_group"):
        bits = [level(gn.decoded(f"xdut.{decoder}.a{index}p"), code=45, vdd=3.3) for index in (2, 1, 0)]
        assert bits == [3.3, 0.0, 3.3]
    # code 6 = 000 110 tells the two apart
    assert [level(gn.decoded(f"xdut.xdec_tap.a{i}p"), code=6, vdd=3.3) for i in (2, 1, 0)] == [3.3, 3.3, 0.0]
    assert [level(gn.decoded(f"xdut.xdec_group.a{i}p"), code=6, vdd=3.3) for i in (2, 1, 0)] == [0.0, 0.0, 0.0]
    assert level(gn.decoded("xdut.xvref.xtapdec.a0n"), trim=1, vdd=3.0) == 0.0
    assert level(gn.decoded("xdut.xvref.xtapdec.a0n"), trim=2, vdd=3.0) == 3.0


def test_the_selected_output_pulls_its_whole_stack_low_and_the_others_do_not():
    for address in range(8):
        for output in range(8):
            a = level(gn.decoded(f"xdut.xdec_tap.s{output}a"), code=address, vdd=3.3)
            b = level(gn.decoded(f"xdut.xdec_tap.s{output}b"), code=address, vdd=3.3)
            if output == address:
                assert a == 0 and b == 0
            else:
                assert 0 <= b <= a + 0.05 <= 3.3


def test_analog_nodes_and_decoder_outputs_are_not_decoded_as_stack_nodes():
    for name in ("xdut.xcore.xa", "xdut.xvref.tap3", "xdut.xdec_tap.y0", "xdut.xvref.xtapdec.yb3", "xdut.xcore.sa"):
        assert not gn.DECODED.search(name)


# the head of a `print all` dump of the whole sensor (tt, code 63, trim 16, sample 1, schematic)
DUMP = """avdd = 3.300000e+00
sw = 1.200000e+00
vsense = 8.877935e-01
vsref = 9.103571e-01
n.xdut.xbuf.xzero.nr1#i1 = 6.656851e-01
xdut.xbuf.first = 6.656851e-01
xdut.vc = 8.861633e-01
"""


def test_the_outputs_are_read_with_the_sensors_nodes_and_no_other_net():
    found = gn.node_voltages(DUMP)
    assert found == {"vsense": 0.8877935, "vsref": 0.9103571, "xdut.xbuf.first": 0.6656851, "xdut.vc": 0.8861633}


def test_the_outputs_are_guessed_as_analog_nodes():
    for name in gn.OUTPUTS:
        assert not gn.DECODED.search(name) and not gn.LEFT.search(name) and not gn.RESISTOR_ONLY.search(name)


def test_a_garbled_value_fails():
    with pytest.raises(ValueError, match="vsense"):
        gn.node_voltages("xdut.vc = 0.9\nvsense = 8.8e-01x\n")
