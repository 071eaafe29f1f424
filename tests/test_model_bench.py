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
