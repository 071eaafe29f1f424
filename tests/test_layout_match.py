"""Tests of tools/layout_match.py on the cases in tests/cases/ and on small layouts built here."""
import json
import os
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCHEMATIC = os.path.join(ROOT, "cells", "core.sp")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import layout_match as lm  # noqa: E402

with open(os.path.join(CASES, "centroid_cases.json")) as f:
    CENTROIDS = json.load(f)


def case(name):
    return os.path.join(CASES, name)


# --- centroids

@pytest.mark.parametrize("name", ["abba", "aabb", "abab", "cross", "stacked", "three", "three_swapped"])
def test_centroid_known_answer_in_both_orders(name):
    units = CENTROIDS[name]["units"]
    for order in (units, units[::-1]):
        assert lm.centroid_offset(order, "g") == pytest.approx(CENTROIDS[name]["offset"], abs=1e-12)
        assert lm.unit_pitch(order, "g") == pytest.approx(CENTROIDS[name]["pitch"], abs=1e-12)


def test_centroid_other_groups_left_out():
    units = CENTROIDS["three"]["units"]
    assert lm.centroids(units, "h") == {"A": (100, 0), "B": (101, 0)}
    assert lm.centroids(units, "g")["C"] == pytest.approx((2.5, 0))


@pytest.mark.parametrize("name", ["one_member", "one_point"])
def test_centroid_refuses_a_group_it_cannot_judge(name):
    with pytest.raises(lm.MatchError):
        lm.centroid_offset(CENTROIDS[name]["units"], "g")


def test_centroid_refuses_a_missing_group():
    with pytest.raises(lm.MatchError):
        lm.centroid_offset(CENTROIDS["abba"]["units"], "nogroup")


# --- rppd sizes against the schematic

def sizes(name):
    return lm.array_sizes(case(name), SCHEMATIC, "core", "Xres")


@pytest.mark.parametrize("name", ["rppd_good.spice", "rppd_continued.spice"])
def test_rppd_sizes_good(name):
    assert sizes(name) == []


@pytest.mark.parametrize("name, unit, text", [
    ("rppd_long_unit.spice", "X3", "l=32.994u, a unit of Xres w=4u l=30.55u"),
    ("rppd_narrow_dummy.spice", "X24", "w=3.8u l=30.55u, a unit of Xres"),
    ("rppd_rz_long.spice", "X26", "l=31u, xamp_xgm_xrz w=1u l=30u"),
])
def test_rppd_sizes_one_unit_off(name, unit, text):
    problems = sizes(name)
    assert len(problems) == 1
    assert problems[0].startswith(unit + " ") and text in problems[0]


def test_rppd_sizes_unit_missing():
    assert sizes("rppd_unit_missing.spice") == ["23 units of Xres that are not shorted, schematic 24"]


@pytest.mark.parametrize("name", ["rppd_no_length.spice", "rppd_bad_value.spice", "rppd_none.spice",
                                  "rppd_nofile.spice", "empty.dat"])
def test_rppd_sizes_refuse_what_they_cannot_read(name):
    with pytest.raises(lm.MatchError):
        sizes(name)


def test_rppd_schematic_units():
    found = lm.schematic_rppd(SCHEMATIC, "core")
    units = [(w, l) for path, nets, w, l in found if path.startswith("xres_")]
    assert len(units) == 24 and set(units) == {(4e-6, 30.55e-6)}
    assert [(p, n[:2]) for p, n, w, l in found if not p.startswith("xres_")] == \
        [("xamp_xgm_xrz", ["xamp_xgm_o1", "xamp_xgm_ccz"])]


def test_rppd_schematic_missing_subcircuit():
    with pytest.raises(lm.MatchError):
        lm.schematic_rppd(SCHEMATIC, "nocell")


# --- Kelvin straps

M1, V1, M2, V2, M3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)


def kelvin_layout(folder, bridge=False, sense_to=(0, 1)):
    """Two resistor cells with a Metal1 pad each at y 0; a force strap on Metal2 at y 5 and a
    sense strap on Metal3 at y 10, each reaching the pads by its own Metal1 spur and vias."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    res = layout.create_cell("res")
    res.shapes(layout.layer(128, 0)).insert(db.DBox(0, 0.5, 4, 30))
    res.shapes(layout.layer(*M1)).insert(db.DBox(0, 0, 4, 0.3))
    for k in range(2):
        top.insert(db.DCellInstArray(res.cell_index(), db.DTrans(db.DVector(10 * k, 0))))

    def put(spec, box):
        top.shapes(layout.layer(*spec)).insert(db.DBox(*box))

    put(M2, (0, 4.7, 14, 5.3))
    put(M3, (0, 9.7, 14, 10.3))
    for k in range(2):
        x = 10 * k
        put(M1, (x + 0.2, 0.0, x + 1.0, 5.2))
        put(V1, (x + 0.5, 4.9, x + 0.7, 5.1))
        if k in sense_to:
            put(M1, (x + 3.0, 0.0, x + 3.8, 10.2))
            put(V1, (x + 3.3, 9.9, x + 3.5, 10.1))
            put(M2, (x + 3.1, 9.8, x + 3.7, 10.2))
            put(V2, (x + 3.3, 9.9, x + 3.5, 10.1))
    if bridge:
        put(M2, (13.0, 4.7, 13.6, 10.3))
        put(V2, (13.2, 9.9, 13.4, 10.1))
    path = str(folder / "kelvin.gds")
    layout.write(path)
    return path


def check(path):
    wiring = lm.Wiring(path, "top")
    return lm.kelvin(wiring, (M3, 7.0, 10.0), (M2, 7.0, 5.0))


def test_kelvin_apart(tmp_path):
    pads, joined = check(kelvin_layout(tmp_path))
    assert sorted((p.left, p.bottom) for p in pads) == [(0, 0), (10, 0)]
    assert not joined


def test_kelvin_bridged(tmp_path):
    assert check(kelvin_layout(tmp_path, bridge=True))[1]


def test_kelvin_one_pad_missed(tmp_path):
    pads, joined = check(kelvin_layout(tmp_path, sense_to=(1,)))
    assert [(p.left, p.bottom) for p in pads] == [(10, 0)] and not joined


def test_kelvin_no_metal_at_the_point(tmp_path):
    wiring = lm.Wiring(kelvin_layout(tmp_path), "top")
    with pytest.raises(lm.MatchError):
        lm.kelvin(wiring, (M3, 7.0, 20.0), (M2, 7.0, 5.0))


@pytest.mark.parametrize("cell", ["top", "nocell"])
def test_kelvin_refuses_a_missing_layout_or_cell(tmp_path, cell):
    with pytest.raises(lm.MatchError):
        lm.Wiring(str(tmp_path / "missing.gds") if cell == "top" else kelvin_layout(tmp_path), cell)


def test_kelvin_refuses_a_garbled_layout(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout\n" * 10)
    with pytest.raises(lm.MatchError):
        lm.Wiring(str(path), "top")


def test_end_dummies_on_boxes():
    boxes = [db.DBox(x, 0, x + 2, 4) for x in (0, 3, 6, 9)] + [db.DBox(12, 0, 13, 4)]
    units = [("g", "A", 4, 2), ("g", "B", 7, 2)]
    assert lm.unguarded_ends(units, boxes, "g") == []
    assert lm.unguarded_ends([("g", "A", 1, 2), ("g", "B", 4, 2)], boxes, "g") == [(1.0, 2)]
    assert lm.unguarded_ends([("g", "A", 7, 2), ("g", "B", 10, 2)], boxes, "g") == [(10.0, 2)]
    with pytest.raises(lm.MatchError, match="group h has no units"):
        lm.unguarded_ends(units, boxes, "h")
    with pytest.raises(lm.MatchError, match="2 units recorded at y = 2 um, 1 drawn there"):
        lm.unguarded_ends([("g", "A", 4, 2), ("g", "B", 5, 2)], boxes, "g")
