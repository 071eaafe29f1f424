"""Tests of the run record that ties build/signoff to a commit, and of the datasheet's input check."""
import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import run_record  # noqa: E402


def git(repo, *args):
    return subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@example.invalid",
                           *args], cwd=repo, check=True, capture_output=True,
                          text=True).stdout.strip()


@pytest.fixture
def checkout(tmp_path):
    repo = tmp_path / "Checkout"
    repo.mkdir()
    git(repo, "init", "-q")
    (repo / "cell.sp").write_text("* cell\n")
    git(repo, "add", "cell.sp")
    git(repo, "commit", "-qm", "first")
    for name, verdict in (("jasmine", "PASS"), ("core", "OPEN")):
        (repo / "build" / "signoff" / name).mkdir(parents=True)
        (repo / "build" / "signoff" / name / "report.json").write_text(
            json.dumps({"verdict": verdict}))
    return repo


def test_record_names_the_commit_and_is_accepted(checkout):
    folder = str(checkout / "build" / "signoff")
    record = run_record.write(folder, ["jasmine", "core"], root=checkout)
    assert record["commit"] == git(checkout, "rev-parse", "--short", "HEAD")
    assert record["changes"] is False
    assert run_record.check(folder, ["core", "jasmine"], root=checkout) == record["commit"]


def test_a_later_commit_is_refused(checkout):
    folder = str(checkout / "build" / "signoff")
    run_record.write(folder, ["jasmine", "core"], root=checkout)
    (checkout / "cell.sp").write_text("* cell, changed\n")
    with pytest.raises(run_record.RecordError, match="uncommitted changes"):
        run_record.check(folder, ["jasmine"], root=checkout)
    git(checkout, "commit", "-qam", "second")
    with pytest.raises(run_record.RecordError, match="the checkout is"):
        run_record.check(folder, ["jasmine"], root=checkout)


def test_runs_made_with_changes_are_refused(checkout):
    folder = str(checkout / "build" / "signoff")
    (checkout / "cell.sp").write_text("* cell, changed\n")
    assert run_record.write(folder, ["jasmine"], root=checkout)["changes"] is True
    git(checkout, "checkout", "-q", "cell.sp")
    with pytest.raises(run_record.RecordError, match="uncommitted changes"):
        run_record.check(folder, ["jasmine"], root=checkout)


def test_a_run_repeated_after_the_record_is_refused(checkout):
    folder = checkout / "build" / "signoff"
    run_record.write(str(folder), ["jasmine", "core"], root=checkout)
    (folder / "core" / "report.json").write_text(json.dumps({"verdict": "FAIL"}))
    assert run_record.check(str(folder), ["jasmine"], root=checkout)
    with pytest.raises(run_record.RecordError, match="core was run again"):
        run_record.check(str(folder), ["jasmine", "core"], root=checkout)


def test_missing_garbled_or_incomplete_record_fails(checkout):
    folder = checkout / "build" / "signoff"
    with pytest.raises(run_record.RecordError, match="missing: run `make test` first"):
        run_record.check(str(folder), ["jasmine"], root=checkout)
    (folder / "record.json").write_text('{"commit": "abc"')
    with pytest.raises(run_record.RecordError, match="garbled"):
        run_record.check(str(folder), ["jasmine"], root=checkout)
    run_record.write(str(folder), ["jasmine"], root=checkout)
    with pytest.raises(run_record.RecordError, match="no run of core"):
        run_record.check(str(folder), ["jasmine", "core"], root=checkout)
    with pytest.raises(run_record.RecordError, match="report.json is missing"):
        run_record.write(str(folder), ["absent"], root=checkout)


def test_datasheet_names_the_missing_step(tmp_path):
    run = subprocess.run([sys.executable, "tools/datasheet.py", "--check",
                          "--array", str(tmp_path / "signoff" / "array"),
                          str(tmp_path / "signoff" / "jasmine"), str(tmp_path / "signoff" / "core")],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 1
    assert "record.json is missing: run `make test` first" in run.stderr


def test_make_datasheet_checks_before_it_simulates():
    run = subprocess.run(["make", "-n", "--no-print-directory", "datasheet"], cwd=ROOT,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    check = next(i for i, ln in enumerate(lines) if "datasheet.py --check" in ln)
    simulate = next(i for i, ln in enumerate(lines) if ln.startswith("signoff sim"))
    assert check < simulate
