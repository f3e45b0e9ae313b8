import pathlib

import pytest

import ngrun
from measure import MeasureError
from ngrun import FAILED, ROOT, SPARSE, inputs, shared, with_sparse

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


def test_inputs_hold_the_project_files_that_a_deck_includes(tmp_path):
    pins = (ROOT / "benches" / "pins.inc").read_text()
    deck = f"title\n.include {ROOT}/benches/pins.inc\n.include /opt/elsewhere/models.lib\nv1 a 0 1\n.end\n"
    text = inputs(deck)
    assert text.startswith(deck) and pins in text and text.count("\0") == 1
    with pytest.raises(OSError):
        inputs(f"title\n.include {ROOT}/benches/no_such_file.inc\n.end\n")


def test_a_shared_deck_is_solved_once_and_a_changed_one_again(tmp_path, monkeypatch):
    solved = []

    def fake_run(deck, folder, name, bench):
        solved.append((deck, folder.name))
        return f"out {len(solved)}\n"

    monkeypatch.setattr(ngrun, "run", fake_run)
    store, first, second = tmp_path / "store", tmp_path / "run1", tmp_path / "run2"
    first.mkdir(), second.mkdir()
    deck = "title\nv1 a 0 1\n.control\nop\n.endc\n.end\n"
    assert shared(deck, first, "search", "trim", store) == "out 1\n"
    # the same text in another run: taken, not solved, and the run's folder says where from
    assert shared(deck, second, "search", "trim", store) == "out 1\n"
    assert len(solved) == 1 and (second / "search.sp").read_text() == deck
    assert "solved by another run" in (second / "search.log").read_text()
    # one character more is another deck
    assert shared(deck.replace("v1 a 0 1", "v1 a 0 2"), second, "search", "trim", store) == "out 2\n"
    assert len(solved) == 2


def test_a_failed_shared_deck_leaves_nothing_to_take(tmp_path, monkeypatch):
    calls = []

    def failing(deck, folder, name, bench):
        calls.append(1)
        raise MeasureError("ngspice failed")

    monkeypatch.setattr(ngrun, "run", failing)
    folder = tmp_path / "run"
    folder.mkdir()
    for _ in range(2):
        with pytest.raises(MeasureError):
            shared("title\n.end\n", folder, "search", "trim", tmp_path / "store")
    assert len(calls) == 2 and not list((tmp_path / "store").glob("*.out"))
