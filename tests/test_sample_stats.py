# ==============================================================================
# test_sample_stats.py -- spread of a row's figure over its mismatch samples
# ==============================================================================

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import sample_stats  # noqa: E402  (the tools folder first)

CASES = ROOT / "tests" / "cases"


def test_known_samples():
    corners = sample_stats.sample_values(CASES / "stats_known.csv", "sense_mismatch")
    assert corners == {"ff_cold": {1: 1.0, 2: 3.0, 3: 2.0, 4: 6.0}, "ss_hot": {1: 0.5, 2: 0.25}}
    mean, deviation, worst, figure = sample_stats.summary(corners["ff_cold"])
    assert mean == pytest.approx(3.0)
    assert deviation == pytest.approx(2.160247, rel=1e-6)
    assert (worst, figure) == (4, 6.0)


def test_worst_found_in_either_order():
    corners = sample_stats.sample_values(CASES / "stats_worst_first.csv", "sense_mismatch")
    assert sample_stats.summary(corners["tt"])[2:] == (1, 6.0)
    assert sample_stats.summary(sample_stats.sample_values(CASES / "stats_known.csv", "sense_mismatch")
                                ["ss_hot"])[2:] == (1, 0.5)


@pytest.mark.parametrize("row", ["sense_typical", "sense_mismatch_corners"])
def test_too_few_samples_fail(row):
    with pytest.raises(ValueError):
        sample_stats.sample_values(CASES / "stats_known.csv", row)


@pytest.mark.parametrize("case", ["stats_garbled.csv", "stats_no_value.csv", "no_such_file.csv"])
def test_bad_input_fails(case):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "sample_stats.py"), str(CASES / case),
                             "sense_mismatch"], capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""


def test_prints_summary():
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "sample_stats.py"),
                             str(CASES / "stats_known.csv"), "sense_mismatch"], capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.splitlines() == [
        "sense_mismatch at ff_cold: 4 samples, mean 3.000, standard deviation 2.160, worst 6.000 in sample 4",
        "sense_mismatch at ss_hot: 2 samples, mean 0.375, standard deviation 0.177, worst 0.500 in sample 1"]
