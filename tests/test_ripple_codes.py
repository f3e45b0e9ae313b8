import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
from ripple_codes import RecordError, TANKS, markdown, parse_log, read_values


def write_runs(folder, corners=("tt",), skip=None, gain=True, suffix=""):
    for corner in corners:
        for tank in TANKS:
            if (corner, tank) == skip:
                continue
            run = folder / f"{corner}_tank_{tank}{suffix}"
            run.mkdir(parents=True)
            # unequal figures per tank, so that a swap of tanks shows in the table
            text = f"tank_tau_us = 20.1\ncode_found = {10 + tank}\nsettle_pct = 0.5\nerr_pct = {tank * 2.5}\n"
            if gain:
                text += f"gain = {3.9 + tank / 100}\n"
            (run / "run.log").write_text(text)


def test_parse_log_reads_only_the_record_figures():
    text = "ftank = 7957\ncode_found = 13\nerr_pct = 3.52\ngain = 3.997\nsettle_pct = -0.06\n"
    assert parse_log(text) == {"code_found": 13.0, "err_pct": 3.52, "gain": 3.997, "settle_pct": -0.06}


def test_parse_log_fails_on_garbled_or_repeated_figures():
    with pytest.raises(RecordError, match="not a number"):
        parse_log("err_pct = 3.5x\n")
    with pytest.raises(RecordError, match="twice"):
        parse_log("err_pct = 3.5\nerr_pct = 4.0\n")


def test_table_keeps_each_tank_in_its_row_and_flags_misses(tmp_path):
    write_runs(tmp_path, corners=("tt", "ff_hot"))
    text, misses = markdown(read_values(tmp_path), "make ripple-codes")
    rows = [line for line in text.splitlines() if line.startswith("| tt |")]
    # order of the rows: range 0 from 20 to 80 us, then range 1 from 80 to 320 us
    assert [row.split("|")[4].strip() for row in rows] == ["20", "40", "80", "80", "160", "320"]
    # tank 4 (8 uH, 100 mOhm) carries code 14 and 10 %; tank 5 (2 uH, 25 mOhm) 12.5 %, a miss
    assert "| tt | 8 uH | 100 mOhm | 80 | 0 | 14 | 10.00 | 3.940 | yes |" in text
    assert "| tt | 2 uH | 25 mOhm | 80 | 1 | 15 | 12.50 | 3.950 | no |" in text
    assert misses == ["tt 2 uH 25 mOhm: 12.5 %", "tt 4 uH 25 mOhm: 15.0 %",
                      "ff_hot 2 uH 25 mOhm: 12.5 %", "ff_hot 4 uH 25 mOhm: 15.0 %"]


def test_a_run_without_gain_is_written_as_such(tmp_path):
    write_runs(tmp_path, gain=False)
    text, _ = markdown(read_values(tmp_path), "make ripple-codes")
    assert "none (settle 0.50 %)" in text


def test_a_missing_run_or_an_empty_folder_fails(tmp_path):
    write_runs(tmp_path / "some", skip=("tt", 3))
    with pytest.raises(RecordError, match="no run of tank 3 at tt"):
        markdown(read_values(tmp_path / "some"), "make ripple-codes")
    (tmp_path / "empty").mkdir()
    with pytest.raises(RecordError, match="no run logs"):
        read_values(tmp_path / "empty")


def test_read_values_takes_the_folders_of_an_at_sweep(tmp_path):
    # `signoff sim ... --at tank=1,...` names its runs tt_tank_1.0 and so on
    write_runs(tmp_path, corners=("tt", "ff_hot"), suffix=".0")
    table = read_values(tmp_path)
    assert table["ff_hot", 3]["code_found"] == 13
    assert table["tt", 6]["err_pct"] == 15.0


def test_read_values_fails_on_a_tank_that_is_not_whole(tmp_path):
    run = tmp_path / "tt_tank_3.5"
    run.mkdir()
    (run / "run.log").write_text("code_found = 13\nerr_pct = 3\nsettle_pct = 0\ntank_tau_us = 40\n")
    with pytest.raises(RecordError, match="names no corner and tank"):
        read_values(tmp_path)


def test_a_stopped_run_is_written_with_its_error_and_counted_as_a_miss(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "tt_tank_5" / "run.log").write_text(
        "code_found = 12\nzero_vsense = 0.91\ndoAnalyses: TRAN:  Timestep too small; time = 1.007e-06\n"
        "tran simulation(s) aborted\nsettle_pct = \n")
    text, misses = markdown(read_values(tmp_path), "make ripple-codes")
    assert "| tt | 2 uH | 25 mOhm | 80 | 1 | 12 | run failed: doAnalyses: TRAN:  Timestep too small; time = 1.007e-06 | none | no |" in text
    assert "tt 2 uH 25 mOhm: run failed" in misses
    # the other tanks keep their own rows
    assert "| tt | 4 uH | 25 mOhm | 160 | 1 | 16 | 15.00 | 3.960 | no |" in text
