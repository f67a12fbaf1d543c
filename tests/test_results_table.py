# ==============================================================================
# test_results_table.py -- printed figures for the datasheet table
# ==============================================================================

import sys
import pathlib

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))
import results_table  # noqa: E402  (the tools folder first)


def write_logs(spec, bench, values, log_name="run.log"):
    for folder, lines in values.items():
        path = spec / bench / folder
        path.mkdir(parents=True)
        (path / log_name).write_text("".join(f"{line}\n" for line in lines), encoding="utf-8")


def test_printed_figures_by_corner_and_load(tmp_path):
    write_logs(tmp_path, "loop", {
        "tt_iload_0.2m": ["ugf_mhz = 0.52", "pm_deg = 78"],
        "tt_iload_20m": ["ugf_mhz = 0.91"],
        "ss_cold_iload_0.2m": ["ugf_mhz = 0.40"],
        "tt_sample_3": ["ugf_mhz = 9.9"],
    })
    found = results_table.printed_figures(tmp_path, "loop", "ugf_mhz")
    assert found == {"tt": [0.52, 0.91], "ss_cold": [0.40]}


def test_command_log_read_too(tmp_path):
    write_logs(tmp_path, "model", {"ff_hot": ["dr_db = 76.1"]}, log_name="command.log")
    assert results_table.printed_figures(tmp_path, "model", "dr_db") == {"ff_hot": [76.1]}


def test_garbled_figure_fails(tmp_path):
    write_logs(tmp_path, "step", {"tt": ["sense_settle_us = fast"]})
    with pytest.raises(ValueError, match="unparsed line"):
        results_table.printed_figures(tmp_path, "step", "sense_settle_us")


def test_missing_corner_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(results_table, "FURTHER", [("step", "sense_settle_us", "settling", "us")])
    write_logs(tmp_path, "step", {corner: ["sense_settle_us = 1.5"]
                                  for corner in ["tt", "ss_cold", "ss_hot", "ff_cold"]})
    with pytest.raises(ValueError, match="not printed at ff_hot"):
        results_table.build_further_table(tmp_path)


def test_range_over_corners_in_any_order(tmp_path, monkeypatch):
    monkeypatch.setattr(results_table, "FURTHER", [("step", "sense_settle_us", "settling", "us")])
    values = {"tt": 1.6, "ss_cold": 2.9, "ss_hot": 1.2, "ff_cold": 2.0, "ff_hot": 1.4}
    write_logs(tmp_path, "step", {corner: [f"sense_settle_us = {value}"] for corner, value in values.items()})
    table = results_table.build_further_table(tmp_path)
    assert "     - 1.2 to 2.9" in table
    assert "     - 1.6\n" in table
