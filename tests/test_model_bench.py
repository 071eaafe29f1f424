"""Tests of the deck assembly and the log checks in tools/model_bench.py."""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
DECKS = os.path.join(CASES, "model_deck")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import model_bench  # noqa: E402


def test_includes_inlined_and_supplied_cells_dropped():
    lines = model_bench.flatten(os.path.join(DECKS, "top.sp"), {"amp"})
    text = "\n".join(lines)
    assert ".subckt kept in out" in text and "R1 in out 2k" in text
    assert ".subckt amp" not in text and "1k" not in text
    assert "XA a b amp" in text
    assert not any(line.split()[:1] == [".include"] for line in lines)
    assert not any(line.strip().lower() == ".end" for line in lines)


def test_supplied_cells_read_from_netlist():
    assert model_bench.subckt_names(".SUBCKT Core a b\n.ends\n.subckt amp x\n") == {"core", "amp"}


@pytest.mark.parametrize("deck, message", [
    ("missing.sp", "include parts/absent.sp not found"),
    ("loop.sp", "included from itself"),
    ("no_such_deck.sp", "cannot read"),
])
def test_bad_deck_fails(deck, message):
    with pytest.raises(model_bench.BenchError, match=message):
        model_bench.flatten(os.path.join(DECKS, deck), set())


def test_missing_figure_fails(tmp_path):
    log = tmp_path / "model.log"
    log.write_text("i_cath_ua = 1000\nerr_pct = 0.5\n")
    assert model_bench.figures(log, ("err_pct",)) == {"err_pct": 0.5}
    with pytest.raises(model_bench.BenchError, match="no figure i_anod_ua"):
        model_bench.figures(log, ("err_pct", "i_anod_ua"))


def test_garbled_figure_fails(tmp_path):
    log = tmp_path / "channel_figures.log"
    log.write_text("err_pct = 0.0x5\n")
    with pytest.raises(model_bench.model_fit.FitError, match="not a number for err_pct"):
        model_bench.figures(log, ("err_pct",))


def channel_inputs(work):
    work.mkdir(parents=True)
    header = work / "header.spice"
    header.write_text("* Header of the Corner\n")
    netlist = work / "cells.spice"
    netlist.write_text(".subckt core vdd vss\n.ends core\n")
    return header, netlist


def test_deck_in_upper_case_folder_names_the_build_ngspice_opens(tmp_path):
    work = tmp_path / "Model-Check" / "Run"
    header, netlist = channel_inputs(work)
    vvp = work / "jasmine_seq_bench.vvp"
    vvp.write_text("")
    deck = model_bench.write_deck("channel", "channel_hi", work, header, netlist, vvp)

    # ngspice lowercases the deck, quoted strings included, and runs in work
    read = deck.read_text().lower()
    builds = re.findall(r'sim_args\s*=\s*\[\s*"([^"]+)"', read)
    assert builds == ["jasmine_seq_bench.vvp"]
    assert (work / builds[0]).is_file()
    assert f".include {netlist}" in deck.read_text()


@pytest.mark.parametrize("build", ["Jasmine_Seq_Bench.vvp", "../jasmine_seq_bench.vvp"])
def test_build_ngspice_cannot_open_fails(tmp_path, build):
    work = tmp_path / "run"
    header, netlist = channel_inputs(work)
    with pytest.raises(model_bench.BenchError, match="lower-case name"):
        model_bench.write_deck("channel", "channel_hi", work, header, netlist, work / build)


@pytest.mark.parametrize("log, message", [
    ("model_ngspice_lowercased.log", "Unable to open input file"),
    ("model_ngspice_mismatched.log", "mismatched XSPICE/co-simulator input counts"),
])
def test_cosimulator_that_never_started_fails(log, message):
    text = Path(CASES, log).read_text()
    with pytest.raises(model_bench.BenchError, match=re.escape(message)):
        model_bench.check_log("channel_hi", text, log)


def test_clean_log_passes():
    model_bench.check_log("channel_hi", Path(CASES, "model_ngspice_clean.log").read_text(),
                          "model_ngspice_clean.log")


def currents(cathodic, anodic):
    return {"i_cath_ua": cathodic, "i_anod_ua": anodic}


@pytest.mark.parametrize("model, transistor, full_scale, agree", [
    # model 0.4 % low, transistors 0.4 % high
    (currents(996, 996), currents(1004, 1004), 1e-3, 0.8),
    (currents(1004, 1004), currents(996, 996), 1e-3, 0.8),
    # the worse phase, either way round
    (currents(1000, 1003), currents(1001, 1000), 1e-3, 0.3),
    (currents(1003, 1000), currents(1000, 1001), 1e-3, 0.3),
    # low range at ISET 1 uA against its 100 uA full scale
    (currents(10.2, 10.0), currents(10.0, 10.1), 100e-6, 0.2),
])
def test_agreement_on_phase_currents(model, transistor, full_scale, agree):
    assert model_bench.agreement(model, transistor, full_scale) == pytest.approx(agree, abs=1e-9)


@pytest.mark.parametrize("model, transistor", [
    ({"i_cath_ua": 1000}, currents(1000, 1000)),
    (currents(-1000, 1000), currents(1000, 1000)),
    (currents(1000, 1000), currents(1000, 0)),
])
def test_agreement_without_two_positive_phases_fails(model, transistor):
    with pytest.raises(model_bench.BenchError, match="no positive"):
        model_bench.agreement(model, transistor, 1e-3)


def test_channel_decks_set_range_and_iset():
    assert model_bench.deck_setting("channel_hi") == (1, pytest.approx(10e-6))
    assert model_bench.deck_setting("channel_lo") == (0, pytest.approx(1e-6))


def test_deck_without_setting_fails():
    with pytest.raises(model_bench.BenchError, match="no .param rhi"):
        model_bench.deck_setting("model_offset")


def test_unknown_argument_fails():
    run = subprocess.run([sys.executable, "tools/model_bench.py", "--transistors-only"], cwd=ROOT,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 1
    assert "unknown arguments --transistors-only" in run.stderr
