"""Tests of tools/flow_report.py on the report excerpts in tests/cases/."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = Path(ROOT, "tests", "cases")
TOOL = os.path.join(ROOT, "tools", "flow_report.py")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import flow_report as fr  # noqa: E402


def text(name):
    return (CASES / name).read_text(encoding="utf-8")


def run_folder(folder, slow="flow_sta_a.log", fast="flow_sta_b.log",
               route_drc="flow_route_drc_clean.rpt",
               route_metrics="flow_route_metrics_clean.json",
               drc="flow_drc.lyrdb", final="flow_final_metrics.json"):
    """A run folder of flow/run.sh built from the cases; None leaves a file out."""
    reports = folder / "reports" / fr.PLATFORM_PATH
    logs = folder / "logs" / fr.PLATFORM_PATH
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    places = {
        folder / "sta_slow.log": slow,
        folder / "sta_fast.log": fast,
        reports / "5_route_drc.rpt": route_drc,
        logs / "5_2_route.json": route_metrics,
        reports / "6_drc.lyrdb": drc,
        logs / "6_report.json": final,
    }
    for place, name in places.items():
        if name is not None:
            shutil.copy(CASES / name, place)
    return folder


def run_cli(folder):
    return subprocess.run([sys.executable, TOOL, str(folder)],
                          capture_output=True, text=True, timeout=60)


def printed(result):
    return dict(line.split(" = ") for line in result.stdout.splitlines())


# --- timing logs

def test_slacks_known():
    assert fr.worst_slacks(text("flow_sta_a.log")) == (9.070, 0.265)
    assert fr.worst_slacks(text("flow_sta_negative.log")) == (-0.412, -0.030)


@pytest.mark.parametrize("name", ["flow_sta_inf.log", "flow_sta_truncated.log",
                                  "flow_sta_twice.log", "empty.dat"])
def test_slacks_unreadable(name):
    with pytest.raises(fr.ReportError):
        fr.worst_slacks(text(name))


# a's setup and b's hold are the worse, so each order takes one from each corner
@pytest.mark.parametrize("slow, fast", [("flow_sta_a.log", "flow_sta_b.log"),
                                        ("flow_sta_b.log", "flow_sta_a.log")])
def test_worst_over_corners(tmp_path, slow, fast):
    figures = fr.figures(run_folder(tmp_path, slow=slow, fast=fast))
    assert figures["setup_slack_ns"] == 9.070
    assert figures["hold_slack_ns"] == 0.111
    assert figures["setup_slack_slow_ns"] == fr.worst_slacks(text(slow))[0]
    assert figures["hold_slack_fast_ns"] == fr.worst_slacks(text(fast))[1]


# --- routing and DRC reports

def test_route_drc_count():
    assert fr.route_drc_count(text("flow_route_drc.rpt")) == 3
    assert fr.route_drc_count(text("flow_route_drc_clean.rpt")) == 0


@pytest.mark.parametrize("name", ["flow_route_drc_garbled.rpt", "flow_sta_a.log"])
def test_route_drc_garbled(name):
    with pytest.raises(fr.ReportError):
        fr.route_drc_count(text(name))


def test_route_metrics():
    assert fr.route_metrics(text("flow_route_metrics_clean.json")) == (0, 0)
    assert fr.route_metrics(text("flow_route_metrics_faults.json")) == (3, 2)


@pytest.mark.parametrize("name", ["flow_route_metrics_no_antenna.json",
                                  "flow_drc_truncated.lyrdb"])
def test_route_metrics_unreadable(name):
    with pytest.raises(fr.ReportError):
        fr.route_metrics(text(name))


def test_drc_database_splits_density():
    assert fr.drc_database(text("flow_drc.lyrdb")) == (1, 2)


@pytest.mark.parametrize("name", ["flow_drc_truncated.lyrdb", "flow_final_metrics.json"])
def test_drc_database_unreadable(name):
    with pytest.raises(fr.ReportError):
        fr.drc_database(text(name))


# --- the whole report

def test_cli_known(tmp_path):
    folder = run_folder(tmp_path, route_drc="flow_route_drc.rpt",
                        route_metrics="flow_route_metrics_faults.json")
    result = run_cli(folder)
    assert result.returncode == 0, result.stderr
    figures = printed(result)
    assert figures["setup_slack_ns"] == "9.070"
    assert figures["hold_slack_ns"] == "0.111"
    # 3 routing, 2 antenna and 1 KLayout violation; density apart
    assert figures["violations"] == "6"
    assert figures["drc_density_violations"] == "2"
    assert figures["cell_count"] == "182"


def test_cli_route_counts_disagree(tmp_path):
    folder = run_folder(tmp_path, route_drc="flow_route_drc.rpt")
    result = run_cli(folder)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("left_out", ["slow", "fast", "route_drc", "route_metrics",
                                      "drc", "final"])
def test_cli_missing_report(tmp_path, left_out):
    result = run_cli(run_folder(tmp_path, **{left_out: None}))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "flow_report:" in result.stderr


def test_cli_garbled_timing(tmp_path):
    result = run_cli(run_folder(tmp_path, fast="flow_sta_inf.log"))
    assert result.returncode != 0
    assert result.stdout == ""
