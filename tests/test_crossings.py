# ==============================================================================
# test_crossings.py -- crossings results and datasheet on small runs
# ==============================================================================

import json
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path("tests") / "cases"
TOOL = ROOT / "tools" / "crossings.py"


def crossings(*arguments):
    return subprocess.run([sys.executable, str(TOOL), *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


def collect(case, benches, results):
    return crossings("collect", CASES / case / "config.toml", CASES / case / "runs", results,
                     "--benches", benches)


def collect_and_write(case, benches, tmp_path):
    results = tmp_path / "results.json"
    done = collect(case, benches, results)
    assert done.returncode == 0, done.stderr
    document = tmp_path / "crossings.rst"
    done = crossings("doc", results, document)
    assert done.returncode == 0, done.stderr
    return json.loads(results.read_text()), document.read_text(), done.stdout


# known runs

def test_known_runs_give_known_datasheet(tmp_path):
    results, document, summary = collect_and_write("crossings_known", "testmux ccii", tmp_path)
    expected = (ROOT / CASES / "crossings_known.rst").read_text()
    assert document == expected
    assert summary.strip() == "crossings: 4 runs, 2 met, 2 missed, 0 failed"


def test_known_runs_keep_every_figure_and_verdict(tmp_path):
    results, _, _ = collect_and_write("crossings_known", "testmux ccii", tmp_path)
    runs = {(run["crossing"], run["bench"]): run for run in results["runs"]}
    assert len(runs) == 4

    ccii = runs["ff_hot_2v4", "ccii"]
    assert ccii["status"] == "missed"
    assert [point["point"] for point in ccii["points"]] == ["iload=0.2m", "iload=20m"]
    assert ccii["points"][0]["figures"] == [["peaking_db", "2.9"], ["bandwidth_khz", "1502.1"]]
    row = ccii["rows"][0]
    assert (row["name"], row["figure"], row["value"], row["unit"], row["limit"], row["point"]) == \
        ("sense_stability", "ccii.peaking_db", "2.9", "dB", "at most 2.3", "iload=0.2m")
    assert runs["sf_cold_2v4", "testmux"]["status"] == "met"


def test_extracted_cell_is_named_in_the_datasheet(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(ROOT / CASES / "crossings_known" / "runs", runs)
    for crossing in ("ff_hot_2v4", "sf_cold_2v4"):
        for bench in ("testmux", "ccii"):
            point = runs / crossing / bench / "spec" / bench / "point"
            point.mkdir(parents=True)
            (point / "cells.spice").write_text("* sense_core, extracted by Magic\n"
                                               ".subckt sense_core VIN VSS\n.ends sense_core\n")
    results = tmp_path / "results.json"
    done = crossings("collect", CASES / "crossings_known" / "config.toml", runs, results,
                     "--benches", "testmux ccii")
    assert done.returncode == 0, done.stderr
    assert all(run["extracted"] == ["sense_core"] for run in json.loads(results.read_text())["runs"])
    document = tmp_path / "crossings.rst"
    done = crossings("doc", results, document)
    assert done.returncode == 0, done.stderr
    text = " ".join(document.read_text().split())
    assert "on the schematic (transistor level) with sense_core simulated from its extracted layout" in text


# crashes

def test_crashed_and_silent_benches_are_failures(tmp_path):
    results, document, summary = collect_and_write("crossings_crash", "startup testmux", tmp_path)
    runs = {run["bench"]: run for run in results["runs"]}
    assert runs["startup"]["status"] == "failed"
    assert any("timestep too small" in problem for problem in runs["startup"]["problems"])
    assert runs["testmux"]["status"] == "failed"
    assert "no figure printed" in runs["testmux"]["problems"]
    assert "signoff exited 139" in runs["testmux"]["problems"]

    findings = document.split("3. Misses and failures", 1)[1]
    assert "- ``startup`` at ss_cold_3v6 failed:" in findings
    assert "- ``testmux`` at ss_cold_3v6 failed: no figure printed" in findings
    assert summary.strip() == "crossings: 2 runs, 0 met, 0 missed, 2 failed"


def collect_one_log(tmp_path, bench, log):
    """Collect one bench's run at ss_cold_3v6 from the given log, exit status 0."""
    runs = tmp_path / "runs" / "ss_cold_3v6"
    runs.mkdir(parents=True)
    (runs / f"{bench}.log").write_text(log)
    (runs / f"{bench}.rc").write_text("0\n")
    results = tmp_path / "results.json"
    done = crossings("collect", CASES / "crossings_crash" / "config.toml", tmp_path / "runs", results,
                     "--benches", bench)
    assert done.returncode == 0, done.stderr
    return json.loads(results.read_text())["runs"][0]


def test_unread_line_fails_the_run(tmp_path):
    run = collect_one_log(tmp_path, "testmux",
                          "testmux ss_cold_3v6: delta_pct_fs=9e-05\n"
                          "row test_mode, met on the schematic: 9e-05 % FS (at most 0.5) at ss_cold_3v6\n"
                          "Traceback (most recent call last):\n")
    assert run["status"] == "failed"
    assert run["problems"] == ["line 3: unparsed line 'Traceback (most recent call last):'"]


def test_measure_that_may_fail_reads_none(tmp_path):
    run = collect_one_log(tmp_path, "clamp",
                          "clamp ss_cold_3v6 push=13m: f180=none, t180=none, pm_deg=75.5\n"
                          "row clamp_phase_margin, met on the schematic: 75.5 deg (at least 45) "
                          "at ss_cold_3v6 push=13m\n")
    assert run["status"] == "met"
    assert run["points"][0]["figures"] == [["f180", "none"], ["t180", "none"], ["pm_deg", "75.5"]]


def test_figure_printed_more_than_once_keeps_its_range(tmp_path):
    run = collect_one_log(tmp_path, "ilim",
                          "ilim ss_cold_3v6: limit_ma=34.796..35.16, vout_22ma_err_pct=0.086707\n"
                          "row current_limit, met on the schematic: 34.796 mA (at least 25, at most 60) "
                          "at ss_cold_3v6; 3 values from 34.796 to 35.16\n")
    assert run["status"] == "met"
    assert run["points"][0]["figures"] == [["limit_ma", "34.796..35.16"], ["vout_22ma_err_pct", "0.086707"]]


def test_broken_range_fails_the_run(tmp_path):
    run = collect_one_log(tmp_path, "ilim",
                          "ilim ss_cold_3v6: limit_ma=34.796..35.16..36\n"
                          "row current_limit, met on the schematic: 34.796 mA (at least 25, at most 60) "
                          "at ss_cold_3v6\n")
    assert run["status"] == "failed"


def test_word_in_place_of_a_figure_fails_the_run(tmp_path):
    run = collect_one_log(tmp_path, "clamp",
                          "clamp ss_cold_3v6 push=13m: pm_deg=75.5, t180=unknown\n"
                          "row clamp_phase_margin, met on the schematic: 75.5 deg (at least 45) "
                          "at ss_cold_3v6 push=13m\n")
    assert run["status"] == "failed"


# missing and garbled results

def test_missing_run_stops_with_its_path(tmp_path):
    done = collect("crossings_missing", "release", tmp_path / "results.json")
    assert done.returncode == 1
    assert "crossings_missing/runs/tt_rc_high/release.rc: missing" in done.stderr
    assert not (tmp_path / "results.json").exists()


def test_garbled_exit_status_stops_with_its_path(tmp_path):
    done = collect("crossings_garbled_exit", "reg", tmp_path / "results.json")
    assert done.returncode == 1
    assert "reg.rc: garbled exit status 'Killed'" in done.stderr


def test_garbled_results_file_stops(tmp_path):
    document = tmp_path / "crossings.rst"
    done = crossings("doc", CASES / "crossings_garbled.json", document)
    assert done.returncode == 1
    assert "crossings_garbled.json: garbled, line 3" in done.stderr
    assert not document.exists()


def test_results_file_without_a_run_stops(tmp_path):
    results, _, _ = collect_and_write("crossings_known", "testmux ccii", tmp_path)
    results["runs"].pop()
    trimmed = tmp_path / "trimmed.json"
    trimmed.write_text(json.dumps(results))
    done = crossings("doc", trimmed, tmp_path / "again.rst")
    assert done.returncode == 1
    assert "no result for ccii at ff_hot_2v4" in done.stderr
