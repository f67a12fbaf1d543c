# ==============================================================================
# test_sim_time.py -- summed simulation time of each testbench
# ==============================================================================

import os
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))
import sim_time  # noqa: E402  (the tools folder first)


def make_run(folder, start_name, end_name, seconds):
    folder.mkdir(parents=True)
    (folder / start_name).write_text("start\n", encoding="utf-8")
    (folder / end_name).write_text("end\n", encoding="utf-8")
    os.utime(folder / start_name, (1000.0, 1000.0))
    os.utime(folder / end_name, (1000.0 + seconds, 1000.0 + seconds))


def test_sums_deck_and_command_runs(tmp_path):
    make_run(tmp_path / "spec" / "sense" / "tt", "run.sp", "run.log", 120)
    make_run(tmp_path / "spec" / "sense" / "tt_sample_1", "run.sp", "run.log", 60)
    make_run(tmp_path / "spec" / "model" / "tt", "command.log.cmd", "command.log", 30)
    times = sim_time.bench_times(tmp_path)
    assert times == {"model": [30.0], "sense": [120.0, 60.0]}


def test_table_orders_by_time_and_totals(tmp_path):
    table, total, longest = sim_time.build_table([("mudsense", {"iq": [60.0], "testmux": [600.0, 1200.0]})])
    assert total == pytest.approx(31.0)
    assert longest == pytest.approx(20.0)
    assert table.index("testmux") < table.index("iq")
    assert "     - 30.0" in table and "     - 1.0" in table


def test_unfinished_run_fails(tmp_path):
    folder = tmp_path / "spec" / "step" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("deck\n", encoding="utf-8")
    with pytest.raises(ValueError, match="no finished run"):
        sim_time.bench_times(tmp_path)


def test_log_older_than_deck_fails(tmp_path):
    make_run(tmp_path / "spec" / "step" / "tt", "run.sp", "run.log", -5)
    with pytest.raises(ValueError, match="ends before"):
        sim_time.bench_times(tmp_path)


def test_missing_spec_folder_fails(tmp_path):
    with pytest.raises(ValueError, match="no spec folder"):
        sim_time.bench_times(tmp_path)


def test_datasheet_without_markers_fails(tmp_path):
    make_run(tmp_path / "run" / "spec" / "iq" / "tt", "run.sp", "run.log", 10)
    sheet = tmp_path / "datasheet.rst"
    sheet.write_text("no markers here\n", encoding="utf-8")
    assert sim_time.main([str(tmp_path / "run"), "--datasheet", str(sheet)]) == 1


def test_writes_between_markers(tmp_path):
    make_run(tmp_path / "mudsense" / "spec" / "iq" / "tt", "run.sp", "run.log", 90)
    sheet = tmp_path / "datasheet.rst"
    sheet.write_text(f"before\n{sim_time.BEGIN}\nstale table\n{sim_time.END}\nafter\n", encoding="utf-8")
    assert sim_time.main([str(tmp_path / "mudsense"), "--datasheet", str(sheet)]) == 0
    text = sheet.read_text(encoding="utf-8")
    assert "stale table" not in text and "``mudsense``" in text and "1.5" in text and text.endswith("after\n")


def test_fault_reruns_count_apart(tmp_path):
    make_run(tmp_path / "spec" / "model" / "tt", "command.log.cmd", "command.log", 30)
    make_run(tmp_path / "faults" / "cascode" / "run" / "spec" / "model" / "tt", "command.log.cmd", "command.log", 40)
    times = sim_time.bench_times(tmp_path)
    assert times == {"model": [30.0], "model, fault cascode": [40.0]}


def test_fault_without_rerun_fails(tmp_path):
    make_run(tmp_path / "spec" / "model" / "tt", "command.log.cmd", "command.log", 30)
    (tmp_path / "faults" / "cascode").mkdir(parents=True)
    with pytest.raises(ValueError, match="no rerun"):
        sim_time.bench_times(tmp_path)


def test_fault_caught_without_simulation_adds_nothing(tmp_path):
    make_run(tmp_path / "spec" / "core" / "tt", "run.sp", "run.log", 30)
    (tmp_path / "faults" / "crossed" / "run").mkdir(parents=True)
    assert sim_time.bench_times(tmp_path) == {"core": [30.0]}
