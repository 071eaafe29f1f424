"""Tests of tools/jasmine_measure.py on the files in tests/cases/.

pulse_a.dat and pulse_b.dat are piecewise linear with a sample at every
corner, so their answers are exact sums of trapezoids, written out below from
the cases' parameters (units: us, mA, nC; uA for supply currents).
"""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
TOOL = os.path.join(ROOT, "tools", "jasmine_measure.py")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import jasmine_measure as jm  # noqa: E402

FIGURES = ["err_pct", "i_cath_ua", "i_anod_ua", "settle_us",
           "settle_loop_us", "imbalance_pct", "iq_ua", "e_min_v", "e_max_v",
           "e_lo_margin_v", "qstart_cath_nc", "qstart_anod_nc", "interphase_us",
           "gap_i_max_ua", "qpre_nc"]
EDGE = 0.01      # us, the cases' 10 ns edges
INOM = 1.0       # mA


def case(name):
    return os.path.join(CASES, name)


def run_cli(*args):
    return subprocess.run([sys.executable, TOOL, *args], capture_output=True,
                          text=True, timeout=60)


def phase(tr, peak, tf, i0, i1, length=100.0):
    """Hand figures of one phase whose |ie| is 0 at its start, peak after tr,
    i0 after tf more, then a straight line to i1 at its end (mA, us)."""
    ts = tr + tf
    drift = (i1 - i0) / (length - ts)

    def at(x):                      # |ie| x us into the droop
        return i0 + drift * (x - ts)
    rise = peak * tr / 2 + (peak + i0) / 2 * tf
    mean = (at(10) + i1) / 2        # mean from start + 10 us to the end
    final = (at(length - 1) + i1) / 2   # mean of the last 1 us
    return {
        "mean": mean,
        "err": abs(mean - INOM) / INOM * 100,
        # last exit from final +- 1%: on the way down from the peak
        "settle": tr + tf * (peak - 1.01 * final) / (peak - i0),
        "qstart": INOM * 10 - (rise + (i0 + at(10)) / 2 * (10 - ts)),
        "charge": rise + (i0 + i1) / 2 * (length - ts),
        "end": i1,
    }


def drive(tr, peak, tf, i0, i1):
    """Settling of the driver's current of the same shape, from the
    pre-phase's start (104 us to the phase end), up to the hand-over 4 us
    later."""
    return min(phase(tr, peak, tf, i0, i1, length=104.0)["settle"], 4.0)


def interphase(cath, anod_tr, anod_peak, gap=10.0, tail=0.2):
    """Hand figure of the interphase (us): c1 to a0 (gap), less the
    cathodic current's ramp from its end value to half of it over tail's
    share, plus the anodic rise to half of its peak."""
    return gap - tail * (1 - 0.5 / cath["end"]) + anod_tr * 0.5 / anod_peak


def net_charge(cath, anod, i_pc, i_pa, after_a1=0.0):
    """Integral of ie from pc0 to s0 (nC): the pre-phases' flat 3 us and two
    0.5 us ramps, the phases, the cathodic current's 0.2 us ramp to zero in
    the gap, and what flows from a1 to s0."""
    return (i_pc * 3.5 - cath["charge"] - cath["end"] * 0.2 / 2
            + i_pa * 3.5 + anod["charge"] + after_a1)


# pulse_a.dat: cathodic worse, idle supply above phase supply, net negative.
A_CATH = phase(1.0, 1.050, 1.0, 1.012, 1.008)
A_ANOD = phase(0.5, 1.030, 0.5, 0.997, 0.995)
A_DRV = (drive(1.0, 1.040, 1.6, 1.003, 1.002),     # cathodic, 2.211
         drive(0.3, 1.020, 0.4, 0.996, 0.995))     # anodic, 0.548
A_NET = net_charge(A_CATH, A_ANOD, i_pc=0.020, i_pa=-0.010)
PULSE_A = {
    "err_pct": max(A_CATH["err"], A_ANOD["err"]),        # cathodic, 0.984
    "i_cath_ua": A_CATH["mean"] * 1e3,
    "i_anod_ua": A_ANOD["mean"] * 1e3,
    "settle_us": max(A_CATH["settle"], A_ANOD["settle"]),  # cathodic, 1.839
    "settle_loop_us": max(A_DRV),                         # cathodic
    "imbalance_pct": abs(A_NET) / A_CATH["charge"] * 100,  # net < 0
    # idle 155 uA with 50 uA more over 1 of the last 5 us before pc0;
    # the cathodic second half has 135 uA above |ie|
    "iq_ua": max(155 + 50 * 1 / 5, 135),                  # idle, 165
    "e_min_v": -0.25,     # e2 at 29.9 us
    "e_max_v": 3.41,      # e2, in idle
    "e_lo_margin_v": -0.12 + 0.3,   # e1 in the short; 29.9 us is too early
    "qstart_cath_nc": A_CATH["qstart"],
    "qstart_anod_nc": A_ANOD["qstart"],
    "interphase_us": interphase(A_CATH, 0.5, 1.030),       # 10.142
    "gap_i_max_ua": 10,   # the pre-anodic phase's -10 uA
    # pre-cathodic: INOM from pc0 + 10 ns (a 10 ns ramp) to c0; both
    # pre-phases at the idle 155 uA, 10 uA under the idle mean of 165
    "qpre_nc": INOM * (4 - 0.015) - 0.010 * 4 * 2,
}

# pulse_b.dat: anodic worse, phase supply above idle, net positive, and the
# short starts (p2 falls) 1 us after n2 falls: ie jumps from 1.012 mA to
# -0.3 mA over 10 ns at a1, then ramps to 0 in 4 us.
B_CATH = phase(0.5, 1.020, 0.5, 0.997, 0.995)
B_ANOD = phase(1.5, 1.060, 1.5, 1.015, 1.012)
B_DRV = (drive(0.4, 1.030, 0.3, 0.998, 0.997),     # cathodic, 0.616
         drive(1.5, 1.060, 3.5, 1.004, 1.003))     # anodic, 4.436 capped at 4
B_SHORT_AT_S0 = -0.3 * (1 - (1 - EDGE) / 4)
B_AFTER_A1 = ((1.012 - 0.3) / 2 * EDGE
              + (-0.3 + B_SHORT_AT_S0) / 2 * (1 - EDGE))
B_NET = net_charge(B_CATH, B_ANOD, i_pc=-0.015, i_pa=0.025,
                   after_a1=B_AFTER_A1)
PULSE_B = {
    "err_pct": max(B_CATH["err"], B_ANOD["err"]),        # anodic, 1.339
    "i_cath_ua": B_CATH["mean"] * 1e3,
    "i_anod_ua": B_ANOD["mean"] * 1e3,
    "settle_us": max(B_CATH["settle"], B_ANOD["settle"]),  # anodic, 2.762
    # anodic: not settled by the hand-over at pa0 + 4 us, so the whole
    # pre-phase
    "settle_loop_us": max(B_DRV),
    "imbalance_pct": abs(B_NET) / B_CATH["charge"] * 100,  # net > 0
    "iq_ua": max(105, 175),                               # phase, 175
    "e_min_v": -0.29,     # e2 at 3 us, at power-up
    "e_max_v": 3.52,      # e1, in the anodic phase
    "e_lo_margin_v": -0.26 + 0.3,   # e1 at 30.5 us
    "qstart_cath_nc": B_CATH["qstart"],
    "qstart_anod_nc": B_ANOD["qstart"],
    "interphase_us": interphase(B_CATH, 1.5, 1.060),       # 10.608
    "gap_i_max_ua": 25,   # the pre-anodic phase's 25 uA
    "qpre_nc": INOM * (4 - 0.015),                        # idle flat at 105
}

# ngspice_pulse.dat: a source x through tau = 0.5 us; x steps to -0.985 mA
# (cathodic) and 1.005 mA (anodic) 0.5 ns after each hand-over's control
# midpoint (1 ns source edges), for 20 us each; pc0 = 6, c0 = 8, c1 = 28,
# pa0 = 30, a0 = 32, a1 = s0 = 52 us. The filter keeps charge: the integral
# of its output is that of x less tau times its output at the window's end.
TAU = 0.5
ON = 20 - 0.0005                    # us of x inside each phase window
NG_QC = 0.985 * (ON - TAU * (1 - math.exp(-ON / TAU)))
NG_NET = -0.985 * 20 + 1.005 * ON - TAU * 1.005
NGSPICE = {
    "err_pct": max(abs(0.985 - 1), abs(1.005 - 1)) * 100,   # cathodic, low
    "i_cath_ua": 985.0,
    "i_anod_ua": 1005.0,
    "settle_us": TAU * math.log(100) + 0.0005,
    # the driver's current steps 0.5 ns after pc0 through 0.4 us
    "settle_loop_us": 0.4 * math.log(100) + 0.0005,
    "imbalance_pct": abs(NG_NET) / NG_QC * 100,
    # idle 125 + 5 uA; phase: 20 uA more while n1 is high, 125 + 20 + 5
    "iq_ua": max(130, 150),
    "e_min_v": 1.65 - 1.005,
    "e_max_v": 1.65 + 1.005,
    "e_lo_margin_v": 1.65 - 1.005 + 0.3,
    "qstart_cath_nc": INOM * 10 - 0.985 * (10 - 0.0005 - TAU),
    "qstart_anod_nc": INOM * 10 - 1.005 * (10 - 0.0005 - TAU),
    # the RC's decay to half and its rise to half, 4 us apart
    "interphase_us": 4 + TAU * (math.log(1.005 / 0.505) - math.log(0.985 / 0.5)),
    # the cathodic decay 0.5 us after it crossed half: 0.5 mA * exp(-1)
    "gap_i_max_ua": 500 * math.exp(-0.5 / TAU),
    # 20 uA with n1 high over the 2 us pre-cathodic phase, and the cathodic
    # decay (from c1 + 0.5 ns) over the 2 us pre-anodic phase
    "qpre_nc": 0.020 * 2 + 0.985 * TAU * (math.exp(-1.9995 / TAU)
                                          - math.exp(-3.9995 / TAU)),
}
# ngspice's own integration at its 0.1 us steps moves the settling time by
# about 0.2%; the cathodic tail left at a0 (-0.33 uA) adds 0.17 pC to the
# anodic start-up charge; the window ends halfway through n1's edge take
# 2.5 nA off the phase supply; crossings and the interphase window's start
# interpolated between those steps move the interphase by 1.6 ns and its
# current by 0.3%.
NGSPICE_REL = {"settle_us": 5e-3, "settle_loop_us": 5e-3, "imbalance_pct": 1e-3,
               "qstart_anod_nc": 1e-3, "iq_ua": 1e-4, "interphase_us": 1e-3,
               "gap_i_max_ua": 5e-3, "qpre_nc": 5e-3}

KNOWN = [("pulse_a.dat", PULSE_A), ("pulse_b.dat", PULSE_B),
         ("ngspice_pulse.dat", NGSPICE)]


def tolerance(name, figure):
    if name == "ngspice_pulse.dat":
        return NGSPICE_REL.get(figure, 1e-4)
    return 1e-5


@pytest.mark.parametrize("name,expected", KNOWN, ids=[k[0] for k in KNOWN])
def test_known_answers(name, expected):
    got = jm.channel(jm.read_wrdata(case(name)))
    assert list(got) == FIGURES
    for figure in FIGURES:
        assert got[figure] == pytest.approx(
            expected[figure], rel=tolerance(name, figure)), figure


@pytest.mark.parametrize("name,expected", KNOWN, ids=[k[0] for k in KNOWN])
def test_known_answers_command(name, expected):
    run = run_cli("channel", case(name))
    assert run.returncode == 0, run.stderr
    assert run.stderr == ""
    lines = [ln.split(" = ") for ln in run.stdout.splitlines()]
    assert [ln[0] for ln in lines] == FIGURES
    for figure, value in lines:
        assert float(value) == pytest.approx(
            expected[figure], rel=max(tolerance(name, figure), 1e-5)), figure


def test_the_cases_pick_each_worst_both_ways():
    """The known answers must exercise both orders of each worst."""
    assert A_CATH["err"] > A_ANOD["err"] and B_ANOD["err"] > B_CATH["err"]
    assert A_CATH["settle"] > A_ANOD["settle"]
    assert B_ANOD["settle"] > B_CATH["settle"]
    assert A_DRV[0] > 2 * A_DRV[1] and B_DRV[1] > 2 * B_DRV[0]
    assert B_DRV[1] == 4.0   # not settled by the anodic hand-over
    assert A_NET < 0 < B_NET
    assert NGSPICE["err_pct"] == pytest.approx(1.5)   # the worse is below
    # both phases' figures differ, so a swap of phases shows
    for a, b in ((A_CATH, A_ANOD), (B_CATH, B_ANOD)):
        for key in ("mean", "qstart"):
            assert abs(a[key] - b[key]) > 1e-3


def test_edges_of_pulse_a():
    w = jm.read_wrdata(case("pulse_a.dat"))
    e = jm.phases(w)
    us = {k: round(v * 1e6, 6) for k, v in e.items()}
    assert us == {"pc0": 20, "c0": 24, "c1": 124, "pa0": 130, "a0": 134,
                  "a1": 234, "s0": 234}


def test_edges_of_pulse_b():
    """p1 falls 2 ns after p2 rises at the anodic start: the start is p2's
    edge; the short starts 1 us after n2 falls."""
    e = jm.phases(jm.read_wrdata(case("pulse_b.dat")))
    us = {k: round(v * 1e6, 6) for k, v in e.items()}
    assert us == {"pc0": 20, "c0": 24, "c1": 124, "pa0": 130, "a0": 134,
                  "a1": 234, "s0": 235}


def test_unsettled_phase_counts_whole():
    """unsettled.dat is pulse_a with a cathodic |ie| of 0 -> 1.0 mA in 1 us,
    flat to 0.2 us before the end, then up to 1.1 mA: its phase-end mean is
    1.0 + 0.1 * 0.2 / 2 = 1.01 mA, the end is 9% above it, so it never
    settles and counts the whole 100 us."""
    got = jm.channel(jm.read_wrdata(case("unsettled.dat")))
    assert got["settle_us"] == pytest.approx(100, rel=1e-9)
    assert got["qstart_cath_nc"] == pytest.approx(INOM * 10 - (1.0 / 2 + 9),
                                                  rel=1e-5)


def test_ringing_loop_reads_its_last_swing_before_the_hand_over():
    """loop_ringing.dat is pulse_a with the driver's current ringing +-3%
    about 1 mA in a 1 us triangle from pa0 + 1 us to the anodic end, which
    is also its phase-end mean. Its last exit before the hand-over at
    pa0 + 4 us is on the swing up from -3% at pa0 + 3.75 us, a third of the
    way to +3%."""
    got = jm.channel(jm.read_wrdata(case("loop_ringing.dat")))
    assert got["settle_loop_us"] == pytest.approx(3.75 + 0.5 / 3, rel=1e-6)
    assert got["settle_us"] == pytest.approx(PULSE_A["settle_us"], rel=1e-6)


@pytest.mark.parametrize("name, settle", [
    # 3.8 us after pc0, down from 1.05 mA through 1.01 mA in 2 ns
    ("loop_spike_before.dat", 3.8 + 0.002 * (1.05 - 1.01) / 0.05),
    # after the hand-over: only the rise to 0.99 mA in 1 us counts
    ("loop_spike_after.dat", 0.99)])
def test_loop_window_ends_at_the_hand_over(name, settle):
    got = jm.channel(jm.read_wrdata(case(name)))
    assert got["settle_loop_us"] == pytest.approx(settle, rel=1e-6)


# Cases built on pulse_a: (interphase_us, gap_i_max_ua).
INTERPHASE = [
    # a 10 us gap state before the 4 us pre-anodic one
    ("interphase_long.dat", interphase(A_CATH, 0.5, 1.030, gap=14), 10),
    # a 2 us gap state
    ("interphase_short.dat", interphase(A_CATH, 0.5, 1.030, gap=6), 10),
    # the cathodic current falls over 3 us: it crosses half 1.512 us after
    # c1, and 0.5 us later it is still 0.5 - 0.5 * 1.008 / 3 mA
    ("slow_tail.dat", interphase(A_CATH, 0.5, 1.030, tail=3),
     (0.5 - 0.5 * A_CATH["end"] / 3) * 1e3),
    # +410 then -302 uA; the -450 uA 0.4 us after c1 is inside the settling
    # window (the cathodic end is 0.1 us after c1)
    ("gap_spike_a.dat", PULSE_A["interphase_us"], 410),
    # +302 then -450 uA
    ("gap_spike_b.dat", PULSE_A["interphase_us"], 450),
]


@pytest.mark.parametrize("name,interval,peak", INTERPHASE,
                         ids=[c[0] for c in INTERPHASE])
def test_interphase(name, interval, peak):
    got = jm.channel(jm.read_wrdata(case(name)))
    assert got["interphase_us"] == pytest.approx(interval, rel=1e-5)
    assert got["gap_i_max_ua"] == pytest.approx(peak, rel=1e-5)


def test_interphase_cases_differ():
    """Each case is told apart from pulse_a and from the others."""
    values = [PULSE_A["interphase_us"]] + [c[1] for c in INTERPHASE[:3]]
    assert min(abs(a - b) for i, a in enumerate(values)
               for b in values[i + 1:]) > 1
    assert PULSE_A["interphase_us"] != pytest.approx(10, abs=0.1)


def test_interphase_order_checks():
    """Direct calls: an anodic crossing that comes before the cathodic end,
    and a cathodic end too close to the anodic hand-over, both fail."""
    us, ma = 1e-6, 1e-3
    t = np.array([0, 0.1, 2, 2.1, 20, 20.1, 40]) * us
    ie = np.array([0, 1, 1, -1, -1, 0.3, 0.3]) * ma
    with pytest.raises(jm.MeasureError, match="before the cathodic current "
                       "ends"):
        jm.interphase(t, ie, INOM * ma, {"c0": 0.0, "a0": 25 * us})
    t = np.array([0, 29.7, 29.8, 30, 30.1, 40]) * us
    ie = np.array([-1, -1, 0, 0, 1, 1]) * ma
    with pytest.raises(jm.MeasureError, match="less than 0.5 us before the "
                       "anodic hand-over"):
        jm.interphase(t, ie, INOM * ma, {"c0": 0.0, "a0": 30 * us})


BAD = [
    ("does_not_exist.dat", "cannot read"),
    ("empty.dat", "empty file"),
    ("header_only.dat", "no data rows"),
    ("missing_column.dat", "missing column(s) inom"),
    ("truncated.dat", "truncated"),
    ("garbled.dat", "non-numeric"),
    ("nan.dat", "NaN"),
    ("time_backwards.dat", "time goes backwards"),
    ("no_anodic.dat", "n2 never rises"),
    ("swapped_sign.dat", "wrong sign"),
    ("no_prephase.dat", "p1 never rises"),
    ("skewed_no_prephase.dat", "pre-cathodic phase lasts 0.002 us"),
    ("n1_drop.dat", "n1 falls at 21.000 us, before the cathodic hand-over"),
    ("short_phase.dat", "not more than 10 us"),
    ("no_short.dat", "p2 never falls"),
    ("weak_anodic.dat", "ie never rises through half of inom"),
]


@pytest.mark.parametrize("name,message", BAD, ids=[b[0] for b in BAD])
def test_bad_input_raises(name, message):
    with pytest.raises(jm.MeasureError) as err:
        jm.channel(jm.read_wrdata(case(name)))
    assert message in str(err.value)


@pytest.mark.parametrize("name,message", BAD, ids=[b[0] for b in BAD])
def test_bad_input_fails_the_command(name, message):
    run = run_cli("channel", case(name))
    assert run.returncode != 0
    assert run.stdout == ""
    assert message in run.stderr


@pytest.mark.parametrize("args", [[], ["channel"], ["offset", "x.dat"],
                                  ["channel", "a.dat", "b.dat"]])
def test_usage(args):
    run = run_cli(*args)
    assert run.returncode != 0
    assert run.stdout == ""
    assert "usage" in run.stderr
