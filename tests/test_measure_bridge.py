"""Tests of tools/jasmine_measure.py bridge on the files in tests/cases/.

The switch currents of bridge_a.dat and bridge_b.dat move in 1 ns ramps
(tests/cases/make_cases.py, BRIDGE_A and BRIDGE_B), so a switch crosses 1% of
inom (10 uA) a known share into its ramp: 0.01 ns into a ramp to 1 mA,
0.1 ns into one to 0.1 mA and 0.2 ns into one to 0.05 mA, and as much before
the end of a ramp down. Times are in ns after the edge named.
"""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
TOOL = os.path.join(ROOT, "tools", "jasmine_measure.py")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import jasmine_measure as jm  # noqa: E402

FIGURES = ["tb_overlap_ns", "mbb_cath_ns", "mbb_anod_ns", "bbm_gap_ns",
           "order_viol_ns"]


def up(start, peak):
    return start + 0.01 / peak


def down(start, peak):
    return start + 1 - 0.01 / peak


KNOWN = {
    "bridge_a.dat": {
        # SN1's blip at the short (0.2-1.8), all before SP1 stops at 1.99;
        # SN2's at c1 (1.2-2.8) while SP2 stops at 1.99 reads 0.79
        "tb_overlap_ns": down(1, 0.05) - up(0, 0.05),
        "mbb_cath_ns": down(14, 1) - up(8, 1),
        "mbb_anod_ns": down(14, 1) - up(7, 1),
        "bbm_gap_ns": up(8, 0.1) - down(0, 1),
        # SN1 starts at 5.01, SP2's blip lasts to 9.8
        "order_viol_ns": 0,
    },
    "bridge_b.dat": {
        # SN2's blip at c1 (0.2-1.8) while SP2 stops at 1.49; SN1's at the
        # short (1.2-2.8) while SP1 stops at 1.99 reads 0.79
        "tb_overlap_ns": down(0.5, 1) - up(0, 0.05),
        "mbb_cath_ns": down(9, 1) - up(6, 1),
        # SP2 stops before SP1 starts
        "mbb_anod_ns": down(10, 1) - up(12, 1),
        "bbm_gap_ns": up(20, 0.1) - down(0, 1),
        "order_viol_ns": up(5, 1) - down(3, 0.05),
    },
}


@pytest.mark.parametrize("name", sorted(KNOWN))
def test_known_answers(name):
    got = jm.bridge(jm.read_wrdata(os.path.join(CASES, name),
                                   jm.BRIDGE_COLUMNS))
    assert list(got) == FIGURES
    for figure in FIGURES:
        assert got[figure] == pytest.approx(KNOWN[name][figure], abs=1e-6), \
            figure


def test_the_cases_differ():
    """Each figure differs between the cases, and the worst overlap is in
    another window in each, above a smaller one."""
    a, b = KNOWN["bridge_a.dat"], KNOWN["bridge_b.dat"]
    for figure in FIGURES:
        assert abs(a[figure] - b[figure]) > 0.2, figure
    assert a["tb_overlap_ns"] > 0.79 + 0.5 and b["tb_overlap_ns"] > 0.79 + 0.3
    assert b["mbb_anod_ns"] < 0 < b["order_viol_ns"]


@pytest.mark.parametrize("name", sorted(KNOWN))
def test_command(name):
    run = subprocess.run([sys.executable, TOOL, "bridge",
                          os.path.join(CASES, name)],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0 and run.stderr == ""
    lines = [line.split(" = ") for line in run.stdout.splitlines()]
    assert [line[0] for line in lines] == FIGURES
    for figure, value in lines:
        assert float(value) == pytest.approx(KNOWN[name][figure], abs=1e-5)


BAD = [
    ("bridge_sp1_stuck.dat", "SP1 still conducts 300 ns after c0"),
    ("bridge_quiet_short.dat", "SP2 never conducts within 300 ns of s0"),
    ("bridge_no_isn2.dat", "missing column(s) isn2"),
    ("pulse_a.dat", "missing column(s) isp1, isp2, isn1, isn2"),
    ("garbled.dat", "non-numeric"),
]


@pytest.mark.parametrize("name, message", BAD, ids=[b[0] for b in BAD])
def test_bad_input_fails(name, message):
    path = os.path.join(CASES, name)
    with pytest.raises(jm.MeasureError) as err:
        jm.bridge(jm.read_wrdata(path, jm.BRIDGE_COLUMNS))
    assert message in str(err.value)
    run = subprocess.run([sys.executable, TOOL, "bridge", path],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 1 and run.stdout == ""
    assert message in run.stderr
