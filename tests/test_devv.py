import pathlib
import subprocess
import sys

import numpy as np
import pytest

import devv_post as dp

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
POST = ROOT / "benches" / "devv_post.py"


def post(raw, netlist):
    """The post script's exit code and output on one raw file and one netlist."""
    done = subprocess.run([sys.executable, str(POST), str(raw), str(netlist)], capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def worst_of(raw, netlist):
    names, values = dp.read_raw(raw)
    return dp.worst(names, values, dp.devices(pathlib.Path(netlist).read_text()))


def as_binary(ascii_raw, folder):
    """The same raw file in ngspice's binary form."""
    names, values = dp.read_raw(ascii_raw)
    header = ["Title: devv test", "Date: converted", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(values)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    path = folder / "binary.raw"
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + values.astype("<f8").tobytes())
    return path


def test_gate_to_body_reads_its_magnitude():
    volts, device, pair, time = worst_of(CASES / "devv_one.raw", CASES / "devv_one.spice")
    assert volts == pytest.approx(4.0, abs=1e-9)
    assert (device, pair, time) == ("xm1", "g-b", pytest.approx(1e-6))


def test_the_figure_line_is_printed_with_the_device():
    code, text = post(CASES / "devv_one.raw", CASES / "devv_one.spice")
    assert code == 0
    assert "vmax_v = 4.0000" in text
    assert "devv worst: xm1 g-b" in text
    assert "devv over 3.6 V: xm1 g-b 4.000 V" in text


def test_the_worst_is_the_nested_device_in_either_order():
    for netlist in ("devv_two.spice", "devv_two_swapped.spice"):
        volts, device, pair, time = worst_of(CASES / "devv_two.raw", CASES / netlist)
        assert volts == pytest.approx(3.5)
        assert (device, pair, time) == ("xtop.xnest.xhigh", "g-s", pytest.approx(1e-6))


def test_each_device_keeps_its_own_largest_pair():
    names, values = dp.read_raw(CASES / "devv_two.raw")
    listed = dp.over(names, values, dp.devices((CASES / "devv_two.spice").read_text()), 2.9)
    assert listed == [(pytest.approx(3.5), "xtop.xnest.xhigh", "g-s"), (pytest.approx(3.0), "xtop.xlow", "d-s")]
    assert dp.over(names, values, dp.devices((CASES / "devv_two.spice").read_text()), 3.2) == [
        (pytest.approx(3.5), "xtop.xnest.xhigh", "g-s")]


def test_the_binary_form_reads_the_same(tmp_path):
    ascii_names, ascii_values = dp.read_raw(CASES / "devv_two.raw")
    names, values = dp.read_raw(as_binary(CASES / "devv_two.raw", tmp_path))
    assert names == ascii_names
    assert np.array_equal(values, ascii_values)


def test_a_short_binary_file_fails(tmp_path):
    path = as_binary(CASES / "devv_two.raw", tmp_path)
    path.write_bytes(path.read_bytes()[:-8])
    code, text = post(path, CASES / "devv_two.spice")
    assert code != 0 and "bytes of data" in text


@pytest.mark.parametrize("raw, netlist, words", [
    ("absent.raw", "devv_one.spice", "absent.raw"),
    ("devv_garbled.raw", "devv_one.spice", "garbled"),
    ("devv_one.raw", "absent.spice", "absent.spice"),
    ("devv_one.raw", "devv_undefined.spice", "does not define"),
    ("devv_one.raw", "devv_ports.spice", "gives pair 2 nodes for 3 ports"),
    ("devv_one.raw", "devv_two.spice", "lacks node"),
    ("devv_one.spice", "devv_one.spice", "header"),
])
def test_missing_or_garbled_input_fails(raw, netlist, words):
    code, text = post(CASES / raw, CASES / netlist)
    assert code != 0
    assert words in text
    assert "vmax_v" not in text
