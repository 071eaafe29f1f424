"""tools/check_tools.sh names each missing or mismatched tool once."""
import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "tools", "check_tools.sh")


def check(path):
    return subprocess.run(["bash", SCRIPT], cwd=ROOT, capture_output=True, text=True,
                          timeout=120, env=dict(os.environ, PATH=path))


def bin_without(tmp_path, left_out):
    """A folder of links to every command of the PATH's folders but left_out."""
    folder = tmp_path / "bin"
    folder.mkdir()
    for directory in os.environ["PATH"].split(os.pathsep):
        if not os.path.isdir(directory):
            continue
        for name in os.listdir(directory):
            target = os.path.join(directory, name)
            if name != left_out and not (folder / name).exists() and os.access(target, os.X_OK):
                (folder / name).symlink_to(target)
    return str(folder)


def test_this_machine_passes():
    result = check(os.environ["PATH"])
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""


def test_missing_simulator_is_named_once(tmp_path):
    result = check(bin_without(tmp_path, "ngspice"))
    assert result.returncode == 2
    assert result.stderr.count("ngspice") == 1
    assert "error: ngspice is not installed" in result.stderr


def test_other_icarus_first_on_path(tmp_path):
    fake = tmp_path / "fake"
    fake.mkdir()
    (fake / "iverilog").write_text("#!/bin/sh\necho 'Icarus Verilog version 12.0 (stable) ()'\n")
    (fake / "iverilog").chmod(0o755)
    result = check(f"{fake}{os.pathsep}{os.environ['PATH']}")
    assert result.returncode == 2
    assert f"{fake}/iverilog is Icarus 12.0 (stable)" in result.stderr
    assert result.stderr.count("error:") == 1


def test_missing_kit(tmp_path):
    result = subprocess.run(["bash", SCRIPT], cwd=ROOT, capture_output=True, text=True,
                            timeout=120, env=dict(os.environ, PDK_ROOT=str(tmp_path / "nokit")))
    assert result.returncode == 2
    assert "the kit ihp-sg13g2 is not under $PDK_ROOT" in result.stderr
