"""Argument checks of `make channel`, `mismatch`, `array` and `block`, with a stand-in signoff that
echoes its call and makes the folder that --out names."""
import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.fixture
def echo_path(tmp_path):
    stand_in = tmp_path / "signoff"
    stand_in.write_text('#!/bin/bash\necho "signoff $*"\n'
                        'for ((i = 1; i < $#; i++)); do\n'
                        '  [[ ${!i} == --out ]] && j=$((i + 1)) && mkdir -p "${!j}"\n'
                        'done\nexit 0\n')
    stand_in.chmod(0o755)
    return f"{tmp_path}:{os.environ['PATH']}"


def make(echo_path, *args):
    env = dict(os.environ, PATH=echo_path)
    return subprocess.run(["make", "-s", "--no-print-directory", *args],
                          cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=120)


@pytest.mark.parametrize("args, message", [
    (["channel", "RANGE=mid"], "RANGE=mid"),
    (["channel", "CORNER=sf"], "CORNER=sf"),
    (["channel", "CORNER=ss_cold"], "CORNER=ss_cold"),
    (["channel", "ISET=20u"], "outside 1u to 10u"),
    (["channel", "ISET=ten"], "is not a current"),
    (["mismatch", "RANGE=x"], "RANGE=x"),
    (["mismatch", "SAMPLES=0"], "SAMPLES=0"),
    (["mismatch", "SAMPLES=12.5"], "SAMPLES=12.5"),
    (["mismatch", "SAMPLES=1000"], "SAMPLES=1000"),
    (["mismatch", "CORNER=hot"], "CORNER=hot"),
    (["mismatch", "ISET=0.5u"], "outside 1u to 10u"),
    (["array", "CORNER=fs"], "CORNER=fs"),
    (["block", "BLOCK=levelshift"], "BLOCK=levelshift: use one of bias_gen core hbridge out_driver"),
    (["block"], "BLOCK=: use one of"),
])
def test_bad_argument_stops_before_signoff(echo_path, args, message):
    run = make(echo_path, *args)
    assert run.returncode != 0
    assert message in run.stderr
    assert "signoff" not in run.stdout


def test_channel_passes_its_arguments(echo_path):
    run = make(echo_path, "channel", "RANGE=lo", "CORNER=ff", "ISET=4.7uA")
    assert run.returncode == 0, run.stderr
    assert ("signoff sim signoff/jasmine.toml channel_lo --corner ff_hot "
            "--samples 0 --at iset=4.7e-06") in run.stdout


def test_channel_keeps_the_last_good_run(echo_path):
    run = make(echo_path, "channel", "RANGE=lo")
    assert run.returncode == 0, run.stderr
    assert "--out build/runs/channel_lo.new" in run.stdout
    assert os.path.isdir(os.path.join(ROOT, "build", "runs", "channel_lo"))
    assert not os.path.exists(os.path.join(ROOT, "build", "runs", "channel_lo.new"))


def test_failed_channel_run_leaves_the_last_good_one(tmp_path):
    failing = tmp_path / "signoff"
    failing.write_text('#!/bin/sh\necho "signoff: ngspice failed" >&2\nexit 1\n')
    failing.chmod(0o755)
    kept = os.path.join(ROOT, "build", "runs", "channel_lo")
    os.makedirs(kept, exist_ok=True)
    with open(os.path.join(kept, "marker"), "w") as f:
        f.write("last good run\n")
    run = make(f"{tmp_path}:{os.environ['PATH']}", "channel", "RANGE=lo")
    assert run.returncode != 0
    with open(os.path.join(kept, "marker")) as f:
        assert f.read() == "last good run\n"


def test_array_and_block_pass_their_arguments(echo_path):
    run = make(echo_path, "array", "CORNER=ss")
    assert run.returncode == 0, run.stderr
    assert "signoff sim signoff/array.toml array_together --corner ss_cold --samples 0" in run.stdout
    run = make(echo_path, "block", "BLOCK=hbridge")
    assert run.returncode == 0, run.stderr
    assert "signoff run signoff/hbridge.toml" in run.stdout


def test_channel_defaults(echo_path):
    run = make(echo_path, "channel")
    assert ("channel_hi --corner tt --samples 0 --at iset=1e-05"
            in run.stdout)
    run = make(echo_path, "channel", "RANGE=lo")
    assert "channel_lo --corner tt --samples 0 --at iset=1e-06" in run.stdout


def test_mismatch_corners_and_samples(echo_path):
    run = make(echo_path, "mismatch", "SAMPLES=3")
    corners = [ln.split("--corner ")[1].split()[0]
               for ln in run.stdout.splitlines() if "signoff sim" in ln]
    assert corners == ["tt", "ss_cold", "ff_hot"]
    assert run.stdout.count("--samples 3 ") == 3
    run = make(echo_path, "mismatch", "RANGE=lo", "CORNER=ss", "SAMPLES=100")
    assert ("channel_lo --corner ss_cold --samples 100 --at iset=1e-06"
            in run.stdout)
    assert run.stdout.count("signoff sim") == 1
