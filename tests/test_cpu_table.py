# ----------------------------------------------------------------------------
# test_cpu_table.py  Core time by bench from run folders
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import cpu_table  # noqa: E402
from cpu_table import TableError  # noqa: E402

START = 1_700_000_000.0


def stamped(path, offset):
    """A small file last changed offset seconds after START."""
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"{path.name}\n")
    os.utime(path, (START + offset, START + offset))


def run_folder(spec, bench, run, seconds, extra=()):
    """A run folder whose first file is written at START and last changed seconds later."""
    folder = spec / bench / run
    folder.mkdir(parents=True)
    stamped(folder / "cells.spice", 0.0)
    stamped(folder / "run.log", seconds)
    for name, offset in extra:
        stamped(folder / name, offset)
    return folder


def test_run_time_is_first_to_last_file(tmp_path):
    folder = run_folder(tmp_path, "lane", "tt", 600.0, extra=[("model/latch.log", 120.0)])
    assert cpu_table.run_seconds(folder) == pytest.approx(600.0)


def test_a_file_deep_in_the_folder_ends_the_run(tmp_path):
    folder = run_folder(tmp_path, "lane", "tt", 100.0, extra=[("model/train.txt", 900.0)])
    assert cpu_table.run_seconds(folder) == pytest.approx(900.0)


def test_bench_totals_and_longest_run(tmp_path):
    run_folder(tmp_path, "offset", "tt_sample_1", 30.0)
    run_folder(tmp_path, "offset", "tt_sample_2", 50.0)
    run_folder(tmp_path, "lane", "tt", 900.0)
    run_folder(tmp_path, "lane", "ss", 1200.0)
    rows = cpu_table.summary(cpu_table.bench_runs(tmp_path))
    assert rows[0] == ("lane", 2, pytest.approx(2100.0), "ss", pytest.approx(1200.0))
    assert rows[1] == ("offset", 2, pytest.approx(80.0), "tt_sample_2", pytest.approx(50.0))


def test_longest_run_in_either_order(tmp_path):
    run_folder(tmp_path / "a", "pair", "tt", 70.0)
    run_folder(tmp_path / "a", "pair", "ss", 40.0)
    run_folder(tmp_path / "b", "pair", "tt", 40.0)
    run_folder(tmp_path / "b", "pair", "ss", 70.0)
    assert cpu_table.summary(cpu_table.bench_runs(tmp_path / "a"))[0][3:] == ("tt", pytest.approx(70.0))
    assert cpu_table.summary(cpu_table.bench_runs(tmp_path / "b"))[0][3:] == ("ss", pytest.approx(70.0))


def test_table_in_minutes_with_samples_named_once(tmp_path):
    run_folder(tmp_path / "etalon" / "spec", "offset", "tt_sample_1", 60.0)
    run_folder(tmp_path / "etalon" / "spec", "offset", "tt_sample_2", 120.0)
    run_folder(tmp_path / "pair" / "spec", "pair", "ss", 30.0)
    text = cpu_table.markdown([("etalon", cpu_table.bench_runs(tmp_path / "etalon" / "spec")),
                               ("eqlatch_pair", cpu_table.bench_runs(tmp_path / "pair" / "spec"))])
    assert "| etalon | offset | 2 | tt samples | 3.0 | 2.0 (tt_sample_2) |" in text
    assert "| eqlatch_pair | pair | 1 | ss | 0.5 | 0.5 (ss) |" in text
    assert text.splitlines()[-1] == "| all | | | | 3.5 | |"


def test_missing_spec_folder_fails(tmp_path):
    with pytest.raises(TableError, match="spec folder"):
        cpu_table.bench_runs(tmp_path / "none")


def test_empty_bench_or_run_fails(tmp_path):
    (tmp_path / "lane").mkdir()
    with pytest.raises(TableError, match="holds no run"):
        cpu_table.bench_runs(tmp_path)
    (tmp_path / "lane" / "tt").mkdir()
    with pytest.raises(TableError, match="time is unknown"):
        cpu_table.bench_runs(tmp_path)


def test_garbled_argument_fails(tmp_path, capsys):
    assert cpu_table.main(["etalon"]) == 1
    assert "LABEL=FOLDER" in capsys.readouterr().err
    run_folder(tmp_path / "spec", "term", "tt", 2.0)
    assert cpu_table.main([f"etalon={tmp_path}"]) == 0
    assert "| etalon | term | 1 | tt |" in capsys.readouterr().out


def fault_folder(root, name, seconds):
    folder = root / "faults" / name
    stamped(folder / "patch.log.cmd", 0.0)
    stamped(folder / "run.log", seconds)
    # files copied into the fault's run keep older times, which must not count
    stamped(folder / "run" / "spec" / "old.log", -5000.0)


def test_fault_time_is_its_own_logs(tmp_path):
    fault_folder(tmp_path, "ctle_cap_outputs", 420.0)
    assert cpu_table.fault_runs(tmp_path / "faults") == {
        "fault ctle_cap_outputs": [("ctle_cap_outputs", pytest.approx(420.0))]}
    assert cpu_table.fault_runs(tmp_path / "none") == {}


def test_fault_without_its_logs_fails(tmp_path):
    (tmp_path / "faults" / "lms_tap2_sign").mkdir(parents=True)
    with pytest.raises(TableError, match="lms_tap2_sign"):
        cpu_table.fault_runs(tmp_path / "faults")


def test_faults_join_their_configuration(tmp_path, capsys):
    run_folder(tmp_path / "spec", "model", "tt", 300.0)
    fault_folder(tmp_path, "ctle_cap_outputs", 120.0)
    assert cpu_table.main([f"etalon={tmp_path}"]) == 0
    out = capsys.readouterr().out
    assert "| etalon | fault ctle_cap_outputs | 1 | ctle_cap_outputs | 2.0 |" in out
    assert out.splitlines()[-1] == "| all | | | | 7.0 | |"


def test_wall_bound_known_answer():
    benches = {"lane": [("tt", 600.0), ("ss", 600.0)], "offset": [("tt_sample_1", 60.0)] * 10,
               "fault model": [("model", 300.0)], "fault logic": [("logic", 100.0)]}
    # rows 1800 s on 2 cores plus half the longest row, then faults 400 s plus half of 300 s
    assert cpu_table.wall_bound(benches, 2) == pytest.approx(900 + 300 + 200 + 150)
    assert cpu_table.wall_bound(benches, 1) == pytest.approx(1800 + 400)
    assert cpu_table.wall_bound(benches, 8) < cpu_table.wall_bound(benches, 2)
    with pytest.raises(TableError):
        cpu_table.wall_bound(benches, 0)


def test_bound_printed_per_core_count(tmp_path, capsys):
    run_folder(tmp_path / "spec", "lane", "tt", 600.0)
    run_folder(tmp_path / "spec", "lane", "ss", 600.0)
    assert cpu_table.main([f"etalon={tmp_path}", "--cores", "2"]) == 0
    assert "On 2 cores at most 15.0 min (etalon 15.0)" in capsys.readouterr().out


def test_clean_copy_runs_of_fault_commands_count(tmp_path):
    fault_folder(tmp_path, "ctle_cap_outputs", 360.0)
    stamped(tmp_path / "faults" / "clean-3ecab9e8.log.cmd", 0.0)
    stamped(tmp_path / "faults" / "clean-3ecab9e8.log", 390.0)
    runs = cpu_table.fault_runs(tmp_path / "faults")
    assert runs["fault clean copy"] == [("clean-3ecab9e8", pytest.approx(390.0))]
    assert runs["fault ctle_cap_outputs"] == [("ctle_cap_outputs", pytest.approx(360.0))]


def test_clean_copy_and_its_fault_bound_as_a_chain():
    benches = {"lane": [("tt", 100.0)], "fault clean copy": [("clean-1", 400.0)],
               "fault model": [("model", 380.0)], "fault logic": [("logic", 60.0)]}
    # faults: 840 s on 2 cores plus half the 780 s chain
    assert cpu_table.wall_bound(benches, 2) == pytest.approx(50 + 50 + 420 + 390)
