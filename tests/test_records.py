"""records: the crossings and stress tables from run folders"""
import math
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import records  # noqa: E402
from records import Case, RecordError  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def project(tmp_path, runs, bench="stab"):
    """A project in tmp_path with the sign-off's configuration and one case's run folders:
    runs is [(folder name, log case file or None, vdd, temp)]."""
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    shutil.copytree(ROOT / "records", tmp_path / "records")
    for name, log, vdd, temp in runs:
        folder = tmp_path / "build" / "signoff" / "crossings" / "one" / "spec" / bench / name
        folder.mkdir(parents=True)
        if log:
            shutil.copy(CASES / log, folder / "run.log")
        deck = (CASES / "records_deck.sp").read_text().replace("VDD", str(vdd)).replace("TEMP", str(temp))
        (folder / "run.sp").write_text(deck)
    return tmp_path


def test_known_table(tmp_path):
    root = project(tmp_path, [("ss_cold_3v6", "records_stab.log", 3.6, -40),
                              ("ff_hot_3v0", "records_stab_low.log", 3.0, 85)])
    lines, misses = records.table("crossings", [Case("one", "buffer", "stab", ["ss_cold_3v6", "ff_hot_3v0"])], root)
    text = "\n".join(lines)
    assert "| one | ss_cold_3v6 | - | pm_deg | 79.71 | buffer_pm | at least 60 | pass |" in text
    assert "| one | ff_hot_3v0 | - | pm_deg | 55.25 | buffer_pm | at least 60 | miss |" in text
    assert "| one | ff_hot_3v0 | - | ugf_mhz | 30.1 | - | - | printed |" in text
    assert misses == ["one at ff_hot_3v0 -: buffer_pm 55.25"]


def test_stopped_run_is_a_listed_miss(tmp_path):
    root = project(tmp_path, [("ff_wcs_85", "records_stopped.log", 3.3, 85)])
    lines, misses = records.table("crossings", [Case("one", "buffer", "stab", ["ff_wcs_85"])], root)
    assert any("| pm_deg | - | - | - | error: doAnalyses: TRAN:  Timestep too small" in line for line in lines)
    assert len(misses) == 1 and "pm_deg not printed" in misses[0]


def test_garbled_log_fails(tmp_path):
    root = project(tmp_path, [("ss_cold_3v6", "records_garbled.log", 3.6, -40)])
    with pytest.raises(RecordError, match="not a number"):
        records.table("crossings", [Case("one", "buffer", "stab", ["ss_cold_3v6"])], root)


def test_missing_log_fails(tmp_path):
    root = project(tmp_path, [("ss_cold_3v6", None, 3.6, -40)])
    with pytest.raises(RecordError, match="no run.log or command.log"):
        records.table("crossings", [Case("one", "buffer", "stab", ["ss_cold_3v6"])], root)


def test_missing_case_fails(tmp_path):
    root = project(tmp_path, [])
    with pytest.raises(RecordError, match="no runs"):
        records.table("crossings", [Case("one", "buffer", "stab", ["ss_cold_3v6"])], root)


def test_deck_at_another_supply_fails(tmp_path):
    # the corner is at 3.0 V; a deck that still runs at 3.6 V is not that crossing
    root = project(tmp_path, [("ff_hot_3v0", "records_stab.log", 3.6, 85)])
    with pytest.raises(RecordError, match="3.6 V"):
        records.table("crossings", [Case("one", "buffer", "stab", ["ff_hot_3v0"])], root)


def test_judge_both_bounds():
    assert records.judge(4.0, 3.8, 4.2) == "pass"
    assert records.judge(3.7, 3.8, 4.2) == "miss"
    assert records.judge(4.3, 3.8, 4.2) == "miss"
    assert records.judge(-11.0, -10, 10) == "miss"
    assert records.judge(11.0, -10, 10) == "miss"
    assert records.judge(math.nan, None, 5) == "miss"
    assert records.judge(4.9, None, 5) == "pass"


def test_run_names():
    assert records.corner_of("ss_cold_3v6_tank_1_vrail_1.0", ["ss_cold", "ss_cold_3v6"]) == \
        ("ss_cold_3v6", "tank=1 vrail=1.0")
    assert records.corner_of("tt_istep_-0.25_tank_1.0", ["tt"]) == ("tt", "istep=-0.25 tank=1.0")
    with pytest.raises(RecordError):
        records.corner_of("ff_hot_code_0", ["tt", "ss_cold"])


def test_rows_follow_includes():
    rows = records.rows_of("records/crossings.toml")
    assert rows["stab.pm_deg"][0][:3] == ("buffer_pm", 60, None)
    assert rows["dc.gain"][0][:3] == ("dc_gain", 3.8, 4.2)
    assert rows["selector.leak_mv"][0][:3] == ("selector_leak", None, 5)


def test_unjudged_figure_is_printed_with_its_reason(tmp_path):
    root = project(tmp_path, [("ss_cold_3v6", "records_stab_low.log", 3.6, -40)])
    case = Case("one", "buffer", "stab", ["ss_cold_3v6"], unjudged={"pm_deg": "another loop"})
    lines, misses = records.table("crossings", [case], root)
    assert "| one | ss_cold_3v6 | - | pm_deg | 55.25 | - | - | not judged: another loop |" in lines
    assert misses == []


def test_command_bench_folder(tmp_path):
    # a command bench leaves command.log and the header that its decks included
    root = project(tmp_path, [])
    folder = root / "build" / "signoff" / "crossings" / "one" / "spec" / "headroom" / "ff_hot_3v0_code_63.0"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("vds_min = 0.000498612\n")
    (folder / "headroom.log").write_text("vds_min = 0.9\n")
    (folder / "header.spice").write_text(".temp 85\n.param vdd=3.0\n.param code=63.0\n")
    lines, misses = records.table("crossings", [Case("one", "core", "headroom", ["ff_hot_3v0"])], root)
    assert "| one | ff_hot_3v0 | code=63.0 | vds_min | 0.0004986 | headroom_vds | at least 0.25 | miss |" in lines
    assert len(misses) == 1


def test_post_script_figures(tmp_path):
    root = project(tmp_path, [("ss_bcs_cold_code_0", "records_stopped.log", 3.3, -40)], bench="loops")
    folder = root / "build" / "signoff" / "crossings" / "one" / "spec" / "loops" / "ss_bcs_cold_code_0"
    (folder / "post.log").write_text("pm_vref_deg = 75.1\npm_gm1_deg = 45.1\npm_gm1_deg = 61.0\npm_gm2_deg = 60.5\n")
    lines, misses = records.table("crossings", [Case("one", "loops", "loops", ["ss_bcs_cold"])], root)
    assert "| one | ss_bcs_cold | code=0 | pm_gm1_deg | 45.1 | gm1_follower_pm | at least 60 | miss |" in lines
    assert "| one | ss_bcs_cold | code=0 | pm_gm1_deg | 61 | gm1_follower_pm | at least 60 | pass |" in lines
    assert misses == ["one at ss_bcs_cold code=0: gm1_follower_pm 45.1"]


def test_summary_cell_in_both_orders():
    passed = ("one", "tt", "code=0", "vds_min", 0.31, "headroom_vds", "at least 0.25", "pass")
    missed = ("one", "tt", "code=63", "vds_min", 0.19, "headroom_vds", "at least 0.25", "miss")
    for found in ([passed, missed], [missed, passed]):
        assert records.cell(found) == "headroom_vds: vds_min 0.19 to 0.31: 1 of 2 miss, 0.19 at code=63"
    stopped = ("one", "tt", "tank=2", "gain", None, "-", "-", "error: Timestep too small")
    assert records.cell([stopped]) == "gain at tank=2: error: Timestep too small"
    lines = records.matrix([passed, missed], by_corner=True)
    assert lines[0] == "| | one |" and lines[2].startswith("| tt | headroom_vds: vds_min 0.19 to 0.31")


def test_row_of_named_corners_judges_no_other(tmp_path):
    # sense_tt holds ripple.gain at tt only; sense holds it everywhere
    root = project(tmp_path, [("ss_cold", "records_stab.log", 3.0, -40)], bench="ripple")
    folder = root / "build" / "signoff" / "crossings" / "one" / "spec" / "ripple" / "ss_cold"
    (folder / "run.log").write_text("err_pct = 2.5\ngain = 3.7\n")
    found, misses = records.entries("crossings", [Case("one", "core", "ripple", ["ss_cold"])], root)
    assert [entry[5] for entry in found if entry[3] == "gain"] == ["sense"]
    assert misses == ["one at ss_cold -: sense 3.7"]


def test_stopped_run_is_one_miss_for_all_its_figures(tmp_path):
    root = project(tmp_path, [("ff_wcs_27_code_0", "records_stopped.log", 3.3, 27)], bench="loops")
    found, misses = records.entries("crossings", [Case("one", "loops", "loops", ["ff_wcs_27"])], root)
    assert [entry[3] for entry in found] == ["pm_gm1_deg, pm_gm2_deg, pm_vref_deg"]
    assert len(misses) == 1 and "Timestep too small" in misses[0]
