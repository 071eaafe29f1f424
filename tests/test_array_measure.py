"""Tests of tools/array_measure.py on the files in tests/cases/.

The cases are written by tests/cases/make_array_cases.py from the parameters
there; their answers below are exact sums of trapezoids (units: us, mA, nC,
uA for supply currents).
"""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
TOOL = os.path.join(ROOT, "tools", "array_measure.py")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import array_measure as am  # noqa: E402
from jasmine_measure import MeasureError, read_wrdata  # noqa: E402

EDGE = 0.01      # us
PHASE = 100.0    # us
WINDOW = 90.0    # us, the error window from phase start + 10 us


def case(name):
    return os.path.join(CASES, name)


def figures(bench, name):
    return am.BENCHES[bench](read_wrdata(case(name), am.COLUMNS))


def run_cli(*args):
    return subprocess.run([sys.executable, TOOL, *args], capture_output=True,
                          text=True, timeout=60)


def error_pct(i_cath, i_anod):
    """The worse phase's error of one channel: the anodic current ramps
    down over the window's last 10 ns."""
    anod = i_anod * (1 - EDGE / 2 / WINDOW)
    return max(abs(i_cath - 1), abs(anod - 1)) * 100


def imbalance_pct(i_cath, i_anod):
    """Net charge from the pre-cathodic start to the anodic end over the
    cathodic charge from the hand-over to n1's fall."""
    net = i_anod * (PHASE - EDGE) - i_cath * PHASE
    return abs(net) / (i_cath * (PHASE - EDGE / 2)) * 100


TOGETHER = {
    "array_together_a.dat": ([(1.001, 1.001), (1.006, 1.004), (1.000, 0.995),
                              (0.998, 0.999)], 310.0, 290.0),
    "array_together_b.dat": ([(1.006, 0.996), (1.002, 1.001), (0.999, 1.000),
                              (1.000, 0.991)], 280.0, 330.0),
}


@pytest.mark.parametrize("name", sorted(TOGETHER))
def test_together_known_answers(name):
    currents, idle, excess = TOGETHER[name]
    got = figures("together", name)
    errors = [error_pct(*c) for c in currents]
    imbalances = [imbalance_pct(*c) for c in currents]
    for k in range(4):
        assert got[f"err_pct{k}"] == pytest.approx(errors[k], abs=1e-6)
        assert got[f"imbalance_pct{k}"] == pytest.approx(imbalances[k],
                                                         abs=1e-6)
    assert got["err_pct"] == pytest.approx(max(errors), abs=1e-6)
    assert got["imbalance_pct"] == pytest.approx(max(imbalances), abs=1e-6)
    assert got["iq_idle_ua"] == pytest.approx(idle, abs=1e-6)
    assert got["iq_phase_ua"] == pytest.approx(excess, abs=1e-6)
    assert got["iq_ua"] == pytest.approx(max(idle, excess), abs=1e-6)


def test_together_picks_each_worst_both_ways():
    a = figures("together", "array_together_a.dat")
    b = figures("together", "array_together_b.dat")
    assert a["err_pct"] == a["err_pct1"] > a["err_pct3"]
    assert b["err_pct"] == b["err_pct3"] > b["err_pct1"]
    assert a["imbalance_pct"] == a["imbalance_pct2"] > a["imbalance_pct0"]
    assert b["imbalance_pct"] == b["imbalance_pct0"] > b["imbalance_pct2"]
    assert a["iq_ua"] == a["iq_idle_ua"] > a["iq_phase_ua"]
    assert b["iq_ua"] == b["iq_phase_ua"] > b["iq_idle_ua"]


CROSSTALK = {
    "array_crosstalk_a.dat": (1.0000, 1.0008),
    "array_crosstalk_b.dat": (1.0010, 0.9995),
}


@pytest.mark.parametrize("name", sorted(CROSSTALK))
def test_crosstalk_known_answers(name):
    i_ref, i = CROSSTALK[name]
    got = figures("crosstalk", name)
    assert got["q_ref_nc"] == pytest.approx(i_ref * PHASE, abs=1e-6)
    assert got["q_nc"] == pytest.approx(i * PHASE, abs=1e-6)
    assert got["crosstalk_pct"] == pytest.approx(abs(i - i_ref) / i_ref * 100,
                                                 abs=1e-6)


def test_crosstalk_takes_aggressors_within_their_tolerance():
    near = figures("crosstalk", "array_near_aggressor.dat")
    a = figures("crosstalk", "array_crosstalk_a.dat")
    assert near["crosstalk_pct"] == pytest.approx(a["crosstalk_pct"], abs=1e-9)


def test_crosstalk_is_a_magnitude_both_ways():
    a = figures("crosstalk", "array_crosstalk_a.dat")
    b = figures("crosstalk", "array_crosstalk_b.dat")
    assert a["q_nc"] > a["q_ref_nc"] and b["q_nc"] < b["q_ref_nc"]
    assert a["crosstalk_pct"] > 0 and b["crosstalk_pct"] > 0


BAD = [
    ("together", "array_apart.dat", "do not overlap"),
    ("together", "array_no_anodic.dat", "channel 2: no pre-anodic phase"),
    ("together", "array_no_idd.dat", "missing column(s) idd"),
    ("together", "garbled.dat", "line 6: non-numeric field"),
    ("crosstalk", "array_one_pulse.dat", "1 cathodic phases, not two"),
    ("crosstalk", "array_early.dat", "channel 2 switches at 80.000 us"),
    ("crosstalk", "array_late.dat",
     "no other channel ends and starts a phase inside channel 0's second"),
    ("crosstalk", "array_idle_aggressor.dat",
     "channel 3 does not switch from channel 0's hold at 319.000 us"),
    ("crosstalk", "array_no_hold.dat",
     "no other channel enters a pre-phase at channel 0's hold (319.000 us)"),
    ("crosstalk", "array_no_handover.dat",
     "no other channel enters a pre-phase at channel 0's hand-over (324.000 us)"),
    ("crosstalk", "array_together_a.dat", "1 cathodic phases, not two"),
    ("crosstalk", "empty.dat", "empty file"),
    ("crosstalk", "array_dead_aggressor.dat",
     "channel 2's cathodic current from 328.000 us is 0 mA, not within 2 %"),
    ("crosstalk", "array_open_aggressor.dat",
     "channel 2's cathodic current from 328.000 us is 0 mA, not within 2 %"),
    ("crosstalk", "array_weak_aggressor.dat",
     "channel 3's cathodic current from 294.000 us is 0.97 mA, not within 2 %"),
]


@pytest.mark.parametrize("bench, name, message", BAD)
def test_bad_input_raises(bench, name, message):
    with pytest.raises(MeasureError, match=message.replace("(", r"\(")
                       .replace(")", r"\)")):
        figures(bench, name)


@pytest.mark.parametrize("bench, name, message", BAD)
def test_bad_input_fails_the_command(bench, name, message):
    result = run_cli(bench, case(name))
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""


def test_command_prints_figures():
    result = run_cli("crosstalk", case("array_crosstalk_a.dat"))
    assert result.returncode == 0
    assert "crosstalk_pct = 0.08\n" in result.stdout


@pytest.mark.parametrize("args", [(), ("together",), ("channel", "x.dat"),
                                  ("together", "a", "b")])
def test_usage(args):
    assert run_cli(*args).returncode == 2


def test_missing_file_fails():
    result = run_cli("together", case("no_such_file.dat"))
    assert result.returncode == 1
    assert "cannot read" in result.stderr
