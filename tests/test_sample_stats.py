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
    values = sample_stats.sample_values(CASES / "stats_known.csv", "sense_mismatch")
    assert values == {1: 1.0, 2: 3.0, 3: 2.0, 4: 6.0}
    mean, deviation, worst, figure = sample_stats.summary(values)
    assert mean == pytest.approx(3.0)
    assert deviation == pytest.approx(2.160247, rel=1e-6)
    assert (worst, figure) == (4, 6.0)


def test_worst_found_in_either_order():
    values = sample_stats.sample_values(CASES / "stats_worst_first.csv", "sense_mismatch")
    assert sample_stats.summary(values)[2:] == (1, 6.0)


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
    assert result.stdout.strip() == ("sense_mismatch: 4 samples, mean 3.000, standard deviation 2.160, "
                                     "worst 6.000 in sample 4")
