import pytest

from measure import MeasureError
from ngrun import FAILED, SPARSE, with_sparse

def test_with_sparse_puts_the_option_after_the_header():
    deck = "title\n.option seed=3 klu\nv1 a 0 1\n.control\nop\n.endc\n.end\n"
    again = with_sparse(deck)
    assert again.index(".option sparse") > again.index(".option seed=3 klu")
    assert again.index(".option sparse") < again.index(".control")
    assert "benches/nodeset_sparse.inc\n.control" in again
    assert again.replace(SPARSE, "") == deck
    with pytest.raises(MeasureError, match="control"):
        with_sparse("title\nv1 a 0 1\n.end\n")


def test_a_failed_operating_point_is_caught_in_the_log():
    # the lines ngspice printed when a point of the check found no operating point (CI, tt, sample 5)
    assert FAILED.search("Note: x\nop simulation(s) aborted\n")
    assert FAILED.search("DC solution failed -\n")
    assert FAILED.search("Error: The operating point could not be simulated successfully.\n")
    assert not FAILED.search("Note: Dynamic gmin stepping completed\ntrim_check 0 0 -0.55\n")
