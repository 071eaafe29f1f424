"""Tests of tools/mismatch_stats.py on the files in tests/cases/."""
import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
TOOL = os.path.join(ROOT, "tools", "mismatch_stats.py")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import mismatch_stats as ms  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def run_cli(*args):
    return subprocess.run([sys.executable, TOOL, *args], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


# 0.1 0.2 0.3 0.4: mean 0.25, sample sigma sqrt(0.05/3)
SIGMA = math.sqrt(0.05 / 3)


@pytest.mark.parametrize("name", ["mismatch_known.csv",
                                  "mismatch_reversed.csv"])
def test_known_answer_in_both_orders(name):
    samples = ms.read_samples(case(name))
    mean, sigma, worst, three = ms.stats(
        samples[("hi_error", "tt", "%", "schematic")])
    assert mean == pytest.approx(0.25, rel=1e-12)
    assert sigma == pytest.approx(SIGMA, rel=1e-12)
    assert worst == pytest.approx(0.4, rel=1e-12)
    assert three == pytest.approx(0.25 + 3 * SIGMA, rel=1e-12)


def test_rows_and_corners_kept_apart():
    samples = ms.read_samples(case("mismatch_known.csv"))
    assert set(samples) == {("hi_error", "tt", "%", "schematic"),
                            ("offset_residual", "ff_hot", "uV", "extracted")}
    mean, sigma, worst, _ = ms.stats(
        samples[("offset_residual", "ff_hot", "uV", "extracted")])
    assert (mean, worst) == (5.0, 8.0)
    assert sigma == pytest.approx(math.sqrt(18), rel=1e-12)


def test_table_from_the_command():
    out = run_cli(case("mismatch_known.csv"))
    assert out.returncode == 0
    line = [ln for ln in out.stdout.splitlines() if "| hi_error |" in ln][0]
    assert "| 4 | 0.25 | 0.1291 | 0.4 | 0.6373 | 2 | % |" in line


@pytest.mark.parametrize("name, message", [
    ("missing.csv", "cannot read"),
    ("mismatch_garbled.csv", "not a values.csv row"),
    ("mismatch_text_value.csv", "not a number"),
    ("mismatch_no_samples.csv", "no sample"),
    ("garbled.dat", "not a values.csv"),
])
def test_bad_input_fails(name, message):
    with pytest.raises(ms.StatsError, match=message):
        ms.read_samples(case(name))
    out = run_cli(case(name))
    assert out.returncode == 1 and message in out.stderr and not out.stdout


def test_one_sample_has_no_sigma():
    with pytest.raises(ms.StatsError):
        ms.stats([1.0])


def test_usage():
    assert run_cli().returncode == 2
