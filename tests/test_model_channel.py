"""Tests of model/jasmine_channel.sv: one pulse of the sequencer into the
model (Icarus) with the parameter files in tests/cases/."""
import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SOURCES = [os.path.join(ROOT, f) for f in
           ("rtl/jasmine_seq.sv", "model/jasmine_channel.sv", "model/jasmine_pulse_tb.sv")]

@pytest.fixture(scope="module")
def builds(tmp_path_factory):
    work = tmp_path_factory.mktemp("model")
    out = {}
    for range_hi in (1, 0):
        vvp = work / f"pulse_{range_hi}.vvp"
        subprocess.run(["iverilog", "-g2012", "-P", f"jasmine_pulse_tb.RANGE_HI={range_hi}",
                        "-o", str(vvp), *SOURCES], check=True, timeout=120)
        out[range_hi] = vvp
    return out


def read_figures(text):
    return dict((m.group(1), float(m.group(2))) for m in
                re.finditer(r"^(\w+) = (\S+)$", text, re.M))


def pulse(builds, params, range_hi=1, iset=10e-6, vdd=3.3):
    result = subprocess.run(["vvp", "-n", str(builds[range_hi]),
                             f"+params={os.path.join(CASES, params)}", f"+iset={iset}",
                             f"+vdd={vdd}"],
                            capture_output=True, text=True, timeout=120)
    return result, read_figures(result.stdout)


def bench(tmp_path, top, *plusargs):
    vvp = tmp_path / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), SOURCES[1],
                    os.path.join(CASES, f"{top}.sv")], check=True, timeout=120)
    result = subprocess.run(["vvp", "-n", str(vvp), *plusargs],
                            capture_output=True, text=True, timeout=120)
    return result, read_figures(result.stdout)


def test_mirror_term(builds):
    # 10 uA * 1.01 * 20 kOhm / 200 Ohm
    result, f = pulse(builds, "model_params_ideal.txt")
    assert result.returncode == 0, result.stdout
    assert f["i_cath_ua"] == pytest.approx(1010, abs=0.01)
    assert f["i_anod_ua"] == pytest.approx(1010, abs=0.01)
    assert f["err_pct"] == pytest.approx(1.0, abs=1e-3)
    assert f["imbalance_pct"] < 1e-3
    assert f["droop_uv_1ms"] == 0


def test_mirror_between_its_two_points(builds):
    # M = ratio + i_offset / ISET through 1.02 at 1 uA and 1.002 at 10 uA:
    # i_offset 20 nA, ratio 1.000, so M = 1.004 at 5 uA
    _, f = pulse(builds, "model_params_mirror.txt", iset=5e-6)
    assert f["i_cath_ua"] == pytest.approx(5 * 1.004 * 100, abs=0.01)
    assert f["err_pct"] == pytest.approx(0.4, abs=1e-3)


def test_offset_and_range(builds):
    # (200 mV + 2 mV) / 190 Ohm on the high range, / 2 kOhm on the low range;
    # err against 10 uA * 20 kOhm / 200 Ohm and / 2 kOhm
    _, f = pulse(builds, "model_params_offset.txt", 1)
    assert f["i_cath_ua"] == pytest.approx(0.202 / 190 * 1e6, abs=0.01)
    assert f["err_pct"] == pytest.approx((0.202 / 190 / 1e-3 - 1) * 100, abs=1e-3)
    _, f = pulse(builds, "model_params_offset.txt", 0)
    assert f["i_anod_ua"] == pytest.approx(101, abs=0.001)
    assert f["err_pct"] == pytest.approx(1.0, abs=1e-3)


def test_each_phase_takes_its_own_offset(builds):
    # (200 mV - 1 mV) / 200 Ohm cathodic, (200 mV + 1 mV) / 200 Ohm anodic;
    # net charge 10 uA * 100 us over the cathodic 99.5 nC
    _, f = pulse(builds, "model_params_phase_offsets.txt")
    assert f["i_cath_ua"] == pytest.approx(995, abs=0.01)
    assert f["i_anod_ua"] == pytest.approx(1005, abs=0.01)
    assert f["err_pct"] == pytest.approx(0.5, abs=1e-3)
    assert f["imbalance_pct"] == pytest.approx(1.005, abs=0.01)


def test_droop_raises_the_later_phase(builds):
    # 10 V/s from azs falling: the cathodic window (phase start + 10 us to its
    # end) is centred 60 us after the hold, the anodic one 170 us after it
    _, f = pulse(builds, "model_params_droop.txt")
    assert f["i_cath_ua"] == pytest.approx((0.2 + 10 * 60e-6) / 200 * 1e6, abs=0.02)
    assert f["i_anod_ua"] == pytest.approx((0.2 + 10 * 170e-6) / 200 * 1e6, abs=0.02)
    assert f["err_pct"] == pytest.approx(0.85, abs=0.01)
    assert f["droop_uv_1ms"] == pytest.approx(1e4)
    # net charge of opposite phases: (1008.5 - 1003) / 1003 of a phase
    assert f["imbalance_pct"] == pytest.approx(0.55, abs=0.02)


def test_compliance_limits_the_current(builds):
    # 2.0 V less 1 V of Cdl at the phase end leaves 1 V for 1 kOhm and the
    # path's 0.5 V / 1 mA: 0.67 mA
    _, f = pulse(builds, "model_params_compliance.txt", vdd=2.0)
    assert 700 < f["i_cath_ua"] < 950
    assert f["err_pct"] > 5
    # Cdl enters the anodic phase charged the other way, which helps it
    assert f["i_anod_ua"] == pytest.approx(1000, abs=0.01)


@pytest.mark.parametrize("params, message", [
    ("model_params_unknown.txt", "unknown parameter 'crossover'"),
    ("model_params_missing.txt", "parameter 'droop_v_s' is missing"),
    ("model_params_garbled.txt", "'1e1x2' is not a number for loop_gain"),
    ("model_params_twice.txt", "'r1_ohm' given twice"),
    ("model_params_extra.txt", "want 'name value'"),
    ("model_params_zero.txt", "must be positive"),
    ("no_such_params.txt", "cannot open parameter file"),
])
def test_bad_parameter_file_is_fatal(builds, params, message):
    result, f = pulse(builds, params)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert "err_pct" not in f


def test_hold_only_where_azs_falls_from_1(tmp_path):
    # 200 mV + 2 mV of raw offset over 200 Ohm until the first auto-zero, 200 mV after it
    result, f = bench(tmp_path, "model_hold_tb", f"+params={os.path.join(CASES, 'model_params_raw_offset.txt')}")
    assert result.returncode == 0, result.stdout + result.stderr
    assert f["before_autozero_ua"] == pytest.approx(1010, abs=0.01)
    assert f["after_autozero_ua"] == pytest.approx(1000, abs=0.01)


# 200 mV * 1.002 over 200 Ohm, 200 mV over 400 Ohm, in both orders
@pytest.mark.parametrize("file_a, file_b, i_a, i_b", [
    ("model_params_mirror.txt", "model_params_r2hi_400.txt", 1002, 500),
    ("model_params_r2hi_400.txt", "model_params_mirror.txt", 500, 1002)])
def test_two_instances_read_two_parameter_files(tmp_path, file_a, file_b, i_a, i_b):
    result, f = bench(tmp_path, "model_two_channels_tb",
                      f"+params_a={os.path.join(CASES, file_a)}",
                      f"+params_b={os.path.join(CASES, file_b)}")
    assert result.returncode == 0, result.stdout + result.stderr
    assert f["i_a_ua"] == pytest.approx(i_a, abs=0.01)
    assert f["i_b_ua"] == pytest.approx(i_b, abs=0.01)


def test_instance_without_its_parameter_file_is_fatal(tmp_path):
    result, f = bench(tmp_path, "model_two_channels_tb",
                      f"+params_a={os.path.join(CASES, 'model_params_mirror.txt')}",
                      f"+params={os.path.join(CASES, 'model_params_r2hi_400.txt')}")
    assert result.returncode != 0
    assert "channel_b" in result.stdout + result.stderr
    assert "give +params_b=FILE" in result.stdout + result.stderr
    assert not f


@pytest.mark.parametrize("plusargs, message", [
    (["+vdd=3.3"], "give +iset=A"),
    (["+iset=10e-6"], "give +vdd=V"),
])
def test_pulse_without_iset_or_vdd_is_fatal(builds, plusargs, message):
    result = subprocess.run(["vvp", "-n", str(builds[1]),
                             f"+params={os.path.join(CASES, 'model_params_ideal.txt')}", *plusargs],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert "err_pct" not in read_figures(result.stdout)
