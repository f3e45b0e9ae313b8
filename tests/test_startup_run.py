import pytest

from measure import MeasureError
from ngrun import simulate_together
from startup_run import RAMPS, collect, runs

HEADER = "* run at tt\n.option seed=1 sparse\n.temp 27\n.param vdd=3.3\n"
BENCH = "startup\n.param ramp=1u tstep=50n tstop=300u tmax=500n\nv1 a 0 1\n.control\nrun\n.endc\n.end\n"


def test_each_ramp_is_a_run_of_its_own_with_its_own_params(tmp_path):
    jobs = runs("short", HEADER, "* cells\n", BENCH, tmp_path)
    assert [folder.name for _, folder, _ in jobs] == ["ramp_1u", "ramp_10u"]
    first, second = jobs[0][0], jobs[1][0]
    # the ramp's own .param line comes after the bench's defaults and the header's, so it wins
    assert first.index(".param ramp=1u tstep=50n tstop=300u tmax=500n") > first.index(".param vdd=3.3", 20)
    assert ".param ramp=10u tstep=50n tstop=310u tmax=250n\n.end\n" in second
    assert first.startswith("startup, 1u ramp\n* run at tt\n") and first.endswith(".end\n")
    slow = runs("slow", HEADER, "* cells\n", BENCH, tmp_path)
    assert [folder.name for _, folder, _ in slow] == ["ramp_100u", "ramp_1m"]
    assert ".param ramp=1m tstep=2u tstop=1.2m tmax=24u" in slow[1][0]
    with pytest.raises(MeasureError, match="neither"):
        runs("fast", HEADER, "", BENCH, tmp_path)


def test_waveforms_come_up_under_their_ramps_names(tmp_path):
    for ramp, *_ in RAMPS["short"]:
        (tmp_path / f"ramp_{ramp}").mkdir()
        for wave in ("bias", "ref", "vsense"):
            (tmp_path / f"ramp_{ramp}" / f"{wave}.txt").write_text(f"{wave} {ramp}\n")
    collect("short", tmp_path)
    assert (tmp_path / "ramp_1u.txt").read_text() == "bias 1u\n"
    assert (tmp_path / "ramp_10u.txt").read_text() == "bias 10u\n"
    assert (tmp_path / "vsense_10u.txt").read_text() == "vsense 10u\n"
    assert (tmp_path / "ref_1u.txt").read_text() == "ref 1u\n"


def test_a_ramp_that_wrote_nothing_fails(tmp_path):
    (tmp_path / "ramp_1u").mkdir()
    (tmp_path / "ramp_1u" / "bias.txt").write_text("0 0\n")
    with pytest.raises(MeasureError, match="1u ramp wrote no ref.txt"):
        collect("short", tmp_path)


def test_runs_side_by_side_fail_one_by_one(tmp_path):
    good = "good\nv1 a 0 2\nr1 a 0 1k\n.control\nop\necho \"va = $&v(a)\"\n.endc\n.end\n"
    # a transient whose source has no value: ngspice stops with an error
    # a control line that reads no vector: ngspice prints an Error line, though it exits with 0
    bad = "bad\nv1 a 0 2\nr1 a 0 1k\n.control\ntran 1n 1u\nfoo\nlet x = nosuchvector\n.endc\n.end\n"
    outputs = simulate_together([(good, tmp_path / "one", "deck"), (bad, tmp_path / "two", "deck"),
                                 (good, tmp_path / "three", "deck")])
    assert "va = 2" in outputs[0] and outputs[2] is not None
    assert outputs[1] is None
    assert (tmp_path / "two" / "deck.log").exists() and (tmp_path / "one" / "deck.sp").read_text() == good
