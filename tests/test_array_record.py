"""Tests of tools/array_record.py on the values.csv tables and the sample
runs' post.log files in tests/cases/."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
TOOL = os.path.join(ROOT, "tools", "array_record.py")
CONFIG = "signoff/array.toml"


def run(corners, samples, config=CONFIG):
    return subprocess.run([sys.executable, TOOL, config,
                           os.path.join(CASES, corners),
                           os.path.join(CASES, samples)],
                          capture_output=True, text=True, timeout=60, cwd=ROOT)


def test_known_tables():
    result = run("array_record_corners.csv", "array_samples")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "| row | limit | unit | tt | ss_cold | ff_hot |"
    assert "| array_quiescent | <= 350 | uA | 303 | 290 | 330 |" in lines
    assert "| array_crosstalk | <= 0.1 | % | 0.004 | 0.2 (missed) | 0.006 |" \
        in lines
    # worst first (error), worst last (imbalance); sample sigma; err_pct0
    # beside err_pct is not taken for it
    assert "| array_error | tt | 4 | 0.45 | 0.3416 | 0.9 | 1.475 | <= 2 | % |" \
        in lines
    assert ("| array_imbalance | tt | 4 | 0.0275 | 0.01708 | 0.05 | 0.07873 "
            "| <= 1 | % |") in lines
    assert ("| array_quiescent | tt | 4 | 301.2 | 8.539 | 310 | 326.9 "
            "| <= 350 | uA |") in lines
    assert ("| array_crosstalk | tt | 4 | 0.0035 | 0.001291 | 0.005 | 0.007373 "
            "| <= 0.1 | % |") in lines


@pytest.mark.parametrize("corners, samples, message", [
    ("array_record_no_crosstalk.csv", "array_samples",
     "no value of array_crosstalk"),
    ("array_record_corners.csv", "array_samples_garbled",
     "err_pct = '0.3x' is not a number"),
    ("array_record_corners.csv", "array_samples_twice",
     "crosstalk_pct printed 2 times, not once"),
    ("array_record_corners.csv", "array_samples_no_crosstalk",
     "no sample run of array_crosstalk"),
    ("array_record_corners.csv", "no_such_folder", "no sample run of"),
    ("no_such.csv", "array_samples", "cannot read"),
    ("array_record_corners_sampled.csv", "array_samples",
     "line 14: 'tt sample 1' is a mismatch sample"),
])
def test_bad_input_fails(corners, samples, message):
    result = run(corners, samples)
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""


def test_rows_missing_from_the_configuration(tmp_path):
    config = tmp_path / "bare.toml"
    config.write_text('[[spec]]\nname = "array_error"\nfigure = "a.b"\nmax = 2\n')
    result = run("array_record_corners.csv", "array_samples", str(config))
    assert result.returncode == 1
    assert "no row array_imbalance, array_quiescent, array_crosstalk" \
        in result.stderr


def test_usage():
    result = subprocess.run([sys.executable, TOOL, CONFIG], capture_output=True,
                            text=True, timeout=60, cwd=ROOT)
    assert result.returncode == 2
