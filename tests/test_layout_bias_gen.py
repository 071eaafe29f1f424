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


def unguarded_ends(d, path, group):
    """Units of group that end their row in the GDS (layout_match.unguarded_ends)."""
    layout = db.Layout()
    layout.read(path)
    return lm.unguarded_ends(d.units, lm.device_boxes(layout, layout.cell("bias_gen")), group)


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
