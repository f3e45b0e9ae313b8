import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import gen_strings as gs  # noqa: E402


def test_one_width_group_sigma_is_a_over_root_area():
    ohms = gs.segments(0.25, 1.0)
    sigmas = gs.group_sigmas(ohms, [9.0] * 8)
    for group in range(8):
        area = sum(9.0 * gs.length_um(r, 9.0) for r in ohms[:group + 1])
        # equal for a resistance in proportion to length; the segments' ends move it by 1e-6
        assert sigmas[group] == pytest.approx(5.0 / math.sqrt(area), rel=1e-5)
    # group 0, one 637 um2 segment, against the whole 5,733 um2 ladder
    assert sigmas[0] == pytest.approx(0.198, abs=5e-4)
    assert sigmas[7] == pytest.approx(0.0660, abs=5e-5)


def test_two_segments_by_hand():
    # 1k at 2u (l = 1.299u) and 3k at 9u: the larger resistor counts with (3/4)^2
    ohms, widths = [1000.0, 3000.0], [2.0, 9.0]
    a0 = 2.0 * (1000.0 - 80.0) / 708.3
    a1 = 9.0 * (3000.0 - 19.0) / 152.5
    hand = math.sqrt((0.25 * 5 / math.sqrt(a0)) ** 2 + (0.75 * 5 / math.sqrt(a1)) ** 2)
    assert gs.group_sigmas(ohms, widths) == pytest.approx([5 / math.sqrt(a0), hand], rel=1e-9)


def test_every_tapered_group_is_at_most_group_7_and_resistances_stay():
    for name, (drop, fraction, widths, rail, switch) in gs.LADDERS.items():
        sigmas = gs.group_sigmas(gs.segments(drop, fraction), widths)
        assert max(sigmas) == sigmas[7], name
        lines = gs.ladder(name, drop, fraction, widths, rail, switch)
        ohms = [gs.RHIGH[w][0] * float(line.split("l=")[1].rstrip("u")) + gs.RHIGH[w][1]
                for line, w in zip(lines[1:9], widths)]
        assert ohms == pytest.approx(gs.segments(drop, fraction), rel=1e-5), name
    sink = gs.group_sigmas(gs.segments(0.25, 1.0), gs.LADDERS["sink"][2])
    # the sink ladder: group 0 a third of its one-width 0.198 %, group 7 under its one-width 0.066 %
    assert sink[0] < 0.198 / 3 and sink[7] < 0.0660


def test_a_group_above_group_7_fails():
    with pytest.raises(ValueError, match="group 0 above group 7"):
        gs.ladder("sink", 0.25, 1.0, (9, 9, 9, 9, 9, 9, 9, 9), "n", "w=20u l=0.45u ng=4")
    with pytest.raises(KeyError):
        gs.ladder("sink", 0.25, 1.0, (31, 20, 18, 14, 12, 11, 9, 7), "n", "w=20u l=0.45u ng=4")
