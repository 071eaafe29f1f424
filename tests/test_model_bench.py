"""Tests of the deck assembly in tools/model_bench.py."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "tests", "cases", "model_deck")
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
