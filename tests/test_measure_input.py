"""Input checks of tools/jasmine_measure.py, on altered copies of pulse_a.dat."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PULSE = os.path.join(ROOT, "tests", "cases", "pulse_a.dat")
TOOL = os.path.join(ROOT, "tools", "jasmine_measure.py")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import jasmine_measure as jm  # noqa: E402


def altered(tmp_path, column, row, value):
    """pulse_a.dat with one field of the named column's last copy replaced."""
    lines = open(PULSE).read().splitlines()
    header = lines[1].split()
    k = len(header) - 1 - header[::-1].index(column)
    index = range(2, len(lines))[row]
    fields = lines[index].split()
    fields[k] = value
    lines[index] = " ".join(fields)
    path = tmp_path / "altered.dat"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def fails(path, message):
    with pytest.raises(jm.MeasureError, match=message):
        jm.channel(jm.read_wrdata(path))
    run = subprocess.run([sys.executable, TOOL, "channel", path],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 1 and run.stdout == "" and message in run.stderr


def test_the_unaltered_copy_passes(tmp_path):
    path = altered(tmp_path, "inom", 5, "1.000000e-03")
    assert jm.channel(jm.read_wrdata(path))["err_pct"] > 0


def test_binary_file(tmp_path):
    path = tmp_path / "binary.dat"
    path.write_bytes(bytes(range(256)) * 4)
    fails(str(path), "not a text file")


def test_nul_byte(tmp_path):
    path = tmp_path / "nul.dat"
    path.write_bytes(open(PULSE, "rb").read().replace(b" ie ", b" i\0e ", 1))
    fails(str(path), "not a text file")


def test_repeated_column_with_other_values(tmp_path):
    fails(altered(tmp_path, "time", 5, "9.0e-06"), "'time' appears twice")


@pytest.mark.parametrize("row, value", [(5, "2.000000e-03"),
                                        (-1, "9.990000e-04")])
def test_nominal_current_not_constant(tmp_path, row, value):
    fails(altered(tmp_path, "inom", row, value), "inom is not one positive")


def test_nominal_current_not_positive(tmp_path):
    path = tmp_path / "zero.dat"
    text = open(PULSE).read().replace("1.000000e-03    \n", "0.000000e+00    \n")
    path.write_text(text)
    fails(str(path), "inom is not one positive")


def without_column(tmp_path, column, scale=None):
    """pulse_a.dat with a column dropped, or scaled when scale is given."""
    lines = [ln.split() for ln in open(PULSE).read().splitlines()[1:]]
    k = lines[0].index(column)
    for fields in lines[1:]:
        if scale is None:
            del fields[k]
        else:
            fields[k] = f"{float(fields[k]) * scale:.6e}"
    if scale is None:
        del lines[0][k]
    path = tmp_path / "column.dat"
    path.write_text("".join(" ".join(f) + "\n" for f in lines))
    return str(path)


def test_no_driver_current(tmp_path):
    fails(without_column(tmp_path, "idrv"), "idrv; header")


def test_driver_current_of_the_wrong_sign(tmp_path):
    fails(without_column(tmp_path, "idrv", scale=-1),
          "idrv is not positive at the cathodic end")


def test_driver_current_scaled_keeps_its_settling(tmp_path):
    """The band is relative to the phase-end value: a scaled copy settles
    at the same time."""
    w = jm.read_wrdata(PULSE)
    scaled = jm.read_wrdata(without_column(tmp_path, "idrv", scale=3))
    assert jm.channel(scaled)["settle_loop_us"] == pytest.approx(
        jm.channel(w)["settle_loop_us"], rel=1e-5)
