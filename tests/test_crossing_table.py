"""Tests of tools/crossing_table.py on the files in tests/cases/."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOOL = os.path.join(ROOT, "tools", "crossing_table.py")
CONFIG = "tests/cases/crossing_config.toml"
sys.path.insert(0, os.path.join(ROOT, "tools"))
import crossing_table as ct  # noqa: E402


def run_cli(*args):
    return subprocess.run([sys.executable, TOOL, *args], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def cells(stdout, row):
    line = [ln for ln in stdout.splitlines() if ln.startswith(f"| {row} |")][0]
    return [c.strip() for c in line.strip("|").split("|")]


@pytest.mark.parametrize("values", ["tests/cases/crossing_values.csv",
                                    "tests/cases/crossing_values_reversed.csv"])
def test_worst_at_each_corner_in_both_orders(values):
    run = run_cli(CONFIG, values)
    assert run.returncode == 0, run.stderr
    header = cells(run.stdout, "row")
    tt, sf = header.index("tt"), header.index("sf_hot")
    err, pm = cells(run.stdout, "err"), cells(run.stdout, "pm")
    window = cells(run.stdout, "window")
    assert (err[1], err[tt], err[sf]) == ("<= 2", "0.3", "2.5 (missed)")
    assert (pm[1], pm[tt], pm[sf]) == (">= 50", "60", "45 (missed)")
    assert (window[1], window[tt], window[sf]) == ("9.9 to 10.1", "10.05",
                                                   "9.8 (missed)")
    assert cells(run.stdout, "stretch_err")[sf] == "0.7 (stretch, missed)"


def test_two_sided_limit_picks_the_nearer_side():
    spec = {"min": 9.9, "max": 10.1}
    assert ct.worst(spec, [10.0, 10.08, 9.95]) == (10.08, True)
    assert ct.worst(spec, [9.95, 10.0, 10.08]) == (10.08, True)
    assert ct.worst(spec, [10.2, 9.7]) == (9.7, False)


@pytest.mark.parametrize("args, message", [
    ([CONFIG, "tests/cases/missing.csv"], "cannot read"),
    ([CONFIG, "tests/cases/mismatch_garbled.csv"], "not a values.csv row"),
    ([CONFIG, "tests/cases/mismatch_text_value.csv"], "not a number"),
    ([CONFIG, "tests/cases/mismatch_known.csv"], "row hi_error is not in"),
    (["tests/cases/garbled.dat", "tests/cases/crossing_values.csv"], "not TOML"),
    (["tests/cases/missing.toml", "tests/cases/crossing_values.csv"], "cannot read"),
])
def test_bad_input_fails(args, message):
    run = run_cli(*args)
    assert run.returncode == 1 and message in run.stderr and not run.stdout


def test_usage():
    assert run_cli(CONFIG).returncode == 2
