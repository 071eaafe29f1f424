"""Tests of the parameters of flow/run.sh and tools/flow_report.py that the four-channel flow uses."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN = os.path.join(ROOT, "flow", "run.sh")
TOOL = os.path.join(ROOT, "tools", "flow_report.py")
sys.path.insert(0, os.path.join(ROOT, "tests"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import flow_report as fr  # noqa: E402
from test_flow_report import run_folder  # noqa: E402


def config_value(config, name):
    run = subprocess.run(["make", "-s", "--no-print-directory", "-f", config,
                          "--eval", "print-%: ; @echo $($*)", f"print-{name}"],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    return run.stdout.strip()


def run_flow(*args):
    env = dict(os.environ, FLOW_HOME="/nonexistent/flow", PDK_ROOT="/nonexistent/pdk")
    return subprocess.run(["bash", RUN, *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def move_to_design(folder, design):
    """The cases' run folder with its reports under another design's name."""
    for kind in ("reports", "logs"):
        base = folder / kind / "ihp-sg13g2"
        (base / "jasmine_seq").rename(base / design)


# --- the configurations as run.sh reads them

def test_configurations_name_their_designs():
    assert config_value("flow/config.mk", "DESIGN_NICKNAME") == "jasmine_seq"
    assert config_value("flow/seq4/config.mk", "DESIGN_NICKNAME") == "jasmine_seq4"
    assert config_value("flow/config.mk", "SDC_FILE") == os.path.join(ROOT, "flow", "jasmine_seq.sdc")
    assert config_value("flow/seq4/config.mk", "SDC_FILE") == os.path.join(ROOT, "flow", "seq4", "jasmine_seq4.sdc")


def test_seq4_configuration_keeps_the_shared_settings():
    for name in ("CORNERS", "SLOW_LIB_FILES", "FAST_LIB_FILES", "CTS_CLUSTER_SIZE",
                 "HOLD_SLACK_MARGIN", "MAKE_TRACKS", "FASTROUTE_TCL", "OR_SEED"):
        assert config_value("flow/seq4/config.mk", name) == config_value("flow/config.mk", name)
    files = config_value("flow/seq4/config.mk", "VERILOG_FILES").split()
    assert [Path(f).name for f in files] == ["jasmine_seq.sv", "jasmine_seq4.sv"]


# --- run.sh refuses what it cannot run, before it empties any folder

@pytest.mark.parametrize("args", [["--bogus"], ["--config"], ["--work"], ["--png"],
                                  ["--config", "flow/config.mk", "extra"]])
def test_run_usage(args):
    run = run_flow(*args)
    assert run.returncode == 2
    assert "flow/run.sh" in run.stderr or "needs a path" in run.stderr


@pytest.mark.parametrize("work", ["/tmp/flow_run", "build", "flow"])
def test_run_folder_outside_build(work):
    run = run_flow("--work", work)
    assert run.returncode == 2
    assert "not under" in run.stderr


def test_run_missing_configuration():
    run = run_flow("--config", "tests/cases/nokit.mk", "--work", "build/flow/test_missing")
    assert run.returncode == 2
    assert "no configuration" in run.stderr


def test_run_configuration_without_design(tmp_path):
    run = run_flow("--config", "tests/cases/flow_config_unnamed.mk", "--work", "build/flow/test_unnamed")
    assert run.returncode == 1
    assert "sets no DESIGN_NICKNAME" in run.stderr
    assert not Path(ROOT, "build", "flow", "test_unnamed").exists()


# --- flow_report.py on another design's folder

def test_report_reads_the_named_design(tmp_path):
    move_to_design(run_folder(tmp_path), "jasmine_seq4")
    figures = fr.figures(tmp_path, "jasmine_seq4")
    assert figures["setup_slack_ns"] == 9.070
    assert figures["hold_slack_ns"] == 0.111
    with pytest.raises(fr.ReportError):
        fr.figures(tmp_path)


def test_report_cli_design(tmp_path):
    move_to_design(run_folder(tmp_path), "jasmine_seq4")
    run = subprocess.run([sys.executable, TOOL, "--design", "jasmine_seq4", str(tmp_path)],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert printed["setup_slack_ns"] == "9.070"
    assert printed["hold_slack_ns"] == "0.111"
    assert int(printed["violations"]) == fr.figures(tmp_path, "jasmine_seq4")["violations"]
    run = subprocess.run([sys.executable, TOOL, str(tmp_path)],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 1
    assert "jasmine_seq" in run.stderr


@pytest.mark.parametrize("args", [["--design"], ["--design", "jasmine_seq4"],
                                  ["--design", "jasmine_seq4", "a", "b"], ["--other", "x", "y"]])
def test_report_cli_usage(args):
    run = subprocess.run([sys.executable, TOOL, *args], capture_output=True, text=True, timeout=60)
    assert run.returncode == 2
    assert "usage" in run.stderr


@pytest.mark.parametrize("design", ["../jasmine_seq", "jasmine seq4", "", "a/b"])
def test_report_refuses_a_path_as_design(tmp_path, design):
    with pytest.raises(fr.ReportError):
        fr.figures(run_folder(tmp_path), design)
