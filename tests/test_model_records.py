"""Tests of tools/model_records.py's reading of runs."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOOL = os.path.join(ROOT, "tools", "model_records.py")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import model_records  # noqa: E402


def test_figures_grouped_by_pulse():
    text = ("since_hold_us = 1\nerr_pct = 0.5\nnoise line\nsince_hold_us = 2e3\n"
            "err_pct = 0.25\n")
    groups = model_records.pulses(model_records.re_figures(text), "since_hold_us")
    assert groups == [{"since_hold_us": 1, "err_pct": 0.5},
                      {"since_hold_us": 2000, "err_pct": 0.25}]


def test_run_without_parameter_files_fails(tmp_path):
    doc = tmp_path / "model.md"
    doc.write_text("# Model\n\n## Records\n")
    result = subprocess.run([sys.executable, TOOL, str(tmp_path / "no_run"), str(doc)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "no single parameter file of corner tt" in result.stderr
    assert doc.read_text() == "# Model\n\n## Records\n"


def test_supplies_of_the_corners():
    assert model_records.supplies() == {"tt": 3.3, "ss_cold": 3.0, "ff_hot": 3.6}


def test_corner_without_supply_fails():
    with pytest.raises(model_records.RecordError, match="no vdd of corner ff_hot"):
        model_records.supplies(os.path.join(ROOT, "tests", "cases", "model_corners_no_ff_vdd.toml"))
