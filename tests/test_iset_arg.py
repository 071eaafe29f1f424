"""Tests of tools/iset_arg.py, the check of ISET for the make targets."""
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import iset_arg  # noqa: E402

TOOL = os.path.join(os.path.dirname(__file__), "..", "tools", "iset_arg.py")


@pytest.mark.parametrize("text, value", [("10u", 10e-6), ("1u", 1e-6),
                                         ("4.7u", 4.7e-6), ("5e-6", 5e-6),
                                         ("2000n", 2e-6), ("0.005m", 5e-6),
                                         ("10U", 10e-6), ("10uA", 10e-6),
                                         ("2.2UA", 2.2e-6), ("1000N", 1e-6)])
def test_known_values(text, value):
    assert iset_arg.parse(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["0.5u", "11u", "20u", "10m", "10M", "1",
                                  "0", "", "abc", "10 u", "-5u", "u",
                                  "10meg", "10uV"])
def test_rejected(text):
    with pytest.raises(ValueError):
        iset_arg.parse(text)


def test_command_line_exit_codes():
    ok = subprocess.run([sys.executable, TOOL, "4.7uA"], capture_output=True,
                        text=True)
    assert ok.returncode == 0 and ok.stderr == "" and ok.stdout == "4.7e-06\n"
    bad = subprocess.run([sys.executable, TOOL, "11u"], capture_output=True,
                         text=True)
    assert bad.returncode == 2 and "outside 1u to 10u" in bad.stderr
    usage = subprocess.run([sys.executable, TOOL], capture_output=True)
    assert usage.returncode == 2
