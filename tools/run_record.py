#!/usr/bin/env python3
"""The commit behind the sign-off runs in build/signoff, written by `make test` and read by the datasheet."""
import hashlib
import json
import os
import subprocess
import sys

RECORD = "record.json"


class RecordError(Exception):
    """A record that is missing, garbled or does not match its runs."""


def checkout(root="."):
    """(commit, has_changes) of the checkout at root."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root,
                                capture_output=True, text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                cwd=root, capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as e:
        raise RecordError(f"git cannot name the commit of {os.path.abspath(root)}: {e}") from None
    return commit, bool(status.strip())


def report_digest(folder, name):
    path = os.path.join(folder, name, "report.json")
    try:
        with open(path, "rb") as f:
            return hashlib.sha256(f.read()).hexdigest()
    except OSError:
        raise RecordError(f"{path} is missing: run `make test` first") from None


def write(folder, names, root="."):
    commit, changes = checkout(root)
    record = {"commit": commit, "changes": changes,
              "runs": {name: report_digest(folder, name) for name in names}}
    with open(os.path.join(folder, RECORD), "w") as f:
        json.dump(record, f, indent=1)
    return record


def check(folder, names, root="."):
    """The record's commit words, once its commit is the checkout's and each
    run's report is the one that `make test` left."""
    path = os.path.join(folder, RECORD)
    try:
        with open(path) as f:
            record = json.load(f)
        commit, changes, runs = record["commit"], record["changes"], record["runs"]
    except OSError:
        raise RecordError(f"{path} is missing: run `make test` first") from None
    except (ValueError, KeyError, TypeError):
        raise RecordError(f"{path} is garbled: run `make test` again") from None
    head, head_changes = checkout(root)
    if commit != head:
        raise RecordError(f"the runs in {folder} are of commit {commit}, the checkout is {head}: "
                          "run `make test` again")
    if changes or head_changes:
        raise RecordError(f"the runs in {folder} or the checkout have uncommitted changes: "
                          "commit them and run `make test` again")
    for name in names:
        if name not in runs:
            raise RecordError(f"{path} has no run of {name}: run `make test` again")
        if report_digest(folder, name) != runs[name]:
            raise RecordError(f"{folder}/{name} was run again after `make test`: "
                              "run `make test` again")
    return commit


def main(argv):
    if len(argv) < 4 or argv[1] not in ("write", "check"):
        print("usage: run_record.py write|check FOLDER NAME...", file=sys.stderr)
        return 2
    try:
        if argv[1] == "write":
            write(argv[2], argv[3:])
        else:
            print(check(argv[2], argv[3:]))
    except RecordError as e:
        print(f"run record: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
