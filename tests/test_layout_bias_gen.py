"""The drawn bias generator's matching: centroids and end dummies of its mirror rows, from the GDS
that layout/bias_gen.py writes."""
import os
import sys

import klayout.db as db
import pytest

import layout_scripts

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import layout_match as lm  # noqa: E402

CENTROID_TOLERANCE = 0.05
GROUPS = {"nmirror": {"MN0": 2, "MN1": 2, "MN2": 1}, "pmirror": {"MP1": 4, "MP3": 2}}


def draw(folder, patch=None):
    """Draws a copy of the script (and the core's, which it imports) in folder, patched if asked,
    and returns the drawing and its GDS."""
    d = layout_scripts.block("bias_gen", folder, patch).draw_bias_gen()
    path = str(folder / "bias_gen.gds")
    d.layout.write(path)
    return d, path


def devices(path):
    """Activ boxes of the top cell's MOS instances (a tie's Activ is 1 um wide)."""
    layout = db.Layout()
    layout.read(path)
    top = layout.cell("bias_gen")
    index = layout.find_layer(1, 0)
    boxes = []
    for inst in top.each_inst():
        region = db.Region(layout.cell(inst.cell_index).begin_shapes_rec(index))
        for polygon in region.each_merged():
            box = polygon.bbox().transformed(inst.trans).to_dtype(layout.dbu)
            if abs(box.width() - 1.0) > 1e-3:
                boxes.append(box)
    return boxes


def unguarded_ends(d, path, group):
    """Units of group that end their row: no device of their size beside them on the outer side."""
    units = [(x, y) for g, _, x, y in d.units if g == group]
    found = []
    boxes = devices(path)
    for y in sorted({round(y, 3) for _, y in units}):
        mine = [b for b in boxes if abs(b.center().y - y) < 1e-3]
        unit_boxes = [b for b in mine if any(abs(b.center().x - ux) < 1e-3 for ux, uy in units if abs(uy - y) < 1e-3)]
        size = (round(unit_boxes[0].width(), 3), round(unit_boxes[0].height(), 3))
        row = sorted((b for b in mine if (round(b.width(), 3), round(b.height(), 3)) == size),
                     key=lambda b: b.center().x)
        for end in (row[0], row[-1]):
            if end in unit_boxes:
                found.append((round(end.center().x, 3), y))
    return found


@pytest.fixture(scope="module")
def drawing(tmp_path_factory):
    return draw(tmp_path_factory.mktemp("bias_gen"))


@pytest.mark.parametrize("group", GROUPS)
def test_centroids(drawing, group):
    d, _ = drawing
    assert lm.centroid_offset(d.units, group) <= CENTROID_TOLERANCE


def test_members(drawing):
    d, _ = drawing
    for group, members in GROUPS.items():
        count = {}
        for g, member, _, _ in d.units:
            if g == group:
                count[member] = count.get(member, 0) + 1
        assert count == members


@pytest.mark.parametrize("group", GROUPS)
def test_units_drawn_where_recorded(drawing, group):
    d, path = drawing
    layout = db.Layout()
    layout.read(path)
    centres = lm.drawn_centres(layout, layout.cell("bias_gen"))
    for g, member, x, y in d.units:
        if g == group:
            assert any(abs(x - cx) < 1e-3 and abs(y - cy) < 1e-3 for cx, cy in centres), (member, x, y)


@pytest.mark.parametrize("group", GROUPS)
def test_rows_end_in_dummies(drawing, group):
    d, path = drawing
    assert unguarded_ends(d, path, group) == []


def test_swapped_units_fail(tmp_path):
    d, _ = draw(tmp_path, "layout_bias_swap.patch")
    assert lm.centroid_offset(d.units, "nmirror") > CENTROID_TOLERANCE
    assert lm.centroid_offset(d.units, "pmirror") <= CENTROID_TOLERANCE


def test_dropped_dummy_fails(tmp_path):
    d, path = draw(tmp_path, "layout_bias_no_dummy.patch")
    assert unguarded_ends(d, path, "pmirror") != []
    assert unguarded_ends(d, path, "nmirror") == []
