"""The drawn core's matching: centroids from layout/core.py's own placement, end dummies and Kelvin
straps from the GDS it writes, and the rppd units of the extracted netlist
(build/extracted/core.spice)."""
import os
import sys

import klayout.db as db
import pytest

import layout_scripts

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
EXTRACTED = os.path.join(ROOT, "build", "extracted", "core.spice")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import layout_match as lm  # noqa: E402

# Centroids of matched groups agree within this fraction of the group's unit pitch; swapping two
# neighbouring units of a group moves them a fifth of a pitch apart or more.
CENTROID_TOLERANCE = 0.05
GROUPS = ["res", "mirror", "gm1", "sinks", "loads"]
LAYER = {"Metal4": (50, 0), "Metal5": (67, 0)}



@pytest.fixture(scope="module")
def drawing(tmp_path_factory):
    core = layout_scripts.block("core")
    d = core.draw_core()
    path = str(tmp_path_factory.mktemp("core") / "core.gds")
    d.layout.write(path)
    return d, path


# --- centroids

@pytest.mark.parametrize("group", GROUPS)
def test_centroids(drawing, group):
    d, _ = drawing
    assert lm.centroid_offset(d.units, group) <= CENTROID_TOLERANCE


def test_centroid_members(drawing):
    d, _ = drawing
    members = {group: sorted(lm.centroids(d.units, group)) for group in GROUPS}
    assert members == {"res": ["R1", "R2hi", "R2lo"], "mirror": ["MP1", "MP2"], "gm1": ["M1A", "M1B"],
                       "sinks": ["MNFA", "MNFB"], "loads": ["MPLA", "MPLB"]}
    count = {(g, m): 0 for g, m, _, _ in d.units}
    for g, m, _, _ in d.units:
        count[g, m] += 1
    assert [count["res", m] for m in ("R1", "R2hi", "R2lo")] == [10, 10, 4]
    assert [count[g, m] for g, m in (("mirror", "MP1"), ("mirror", "MP2"), ("gm1", "M1A"), ("gm1", "M1B"))] == [4] * 4


def test_units_are_drawn_where_recorded(drawing):
    d, path = drawing
    layout = db.Layout()
    layout.read(path)
    centres = lm.drawn_centres(layout, layout.cell("core"))
    for group, member, x, y in d.units:
        if group in GROUPS:
            assert any(abs(x - cx) < 1e-3 and abs(y - cy) < 1e-3 for cx, cy in centres), (group, member, x, y)


@pytest.mark.parametrize("group", GROUPS)
def test_rows_end_in_dummies(drawing, group):
    d, path = drawing
    layout = db.Layout()
    layout.read(path)
    assert lm.unguarded_ends(d.units, lm.device_boxes(layout, layout.cell("core")), group) == []


def test_dropped_mirror_dummies_fail(tmp_path):
    d = layout_scripts.block("core", tmp_path, "layout_core_no_dummy.patch").draw_core()
    path = str(tmp_path / "core.gds")
    d.layout.write(path)
    layout = db.Layout()
    layout.read(path)
    boxes = lm.device_boxes(layout, layout.cell("core"))
    assert len(lm.unguarded_ends(d.units, boxes, "mirror")) == 4
    for group in GROUPS:
        if group != "mirror":
            assert lm.unguarded_ends(d.units, boxes, group) == []


def test_swapped_units_fail(tmp_path):
    d = layout_scripts.block("core", tmp_path, "layout_centroid_swap.patch").draw_core()
    assert lm.centroid_offset(d.units, "res") > CENTROID_TOLERANCE
    for group in GROUPS[1:]:
        assert lm.centroid_offset(d.units, group) <= CENTROID_TOLERANCE


# --- Kelvin straps: each sense strap touches its units' own pads and no force metal

def point(d, key):
    layer, box = d.straps[key]
    return LAYER[layer], box.center().x, box.center().y


def pads(d, member, side, positions=None):
    return sorted((round(box.left, 3), round(box.bottom, 3)) for m, p, s, box in d.pads
                  if m == member and s == side and (positions is None or p in positions))


@pytest.mark.parametrize("sense, force", [("r2hi.sense", "r2hi.force"), ("rgnd.sense", "rgnd"),
                                          ("r2lo.sense", "r2lo.force")])
def test_kelvin(drawing, sense, force):
    d, path = drawing
    wiring = lm.Wiring(path, "core")
    touched, joined = lm.kelvin(wiring, point(d, sense), point(d, force))
    touched = sorted((round(box.left, 3), round(box.bottom, 3)) for box in touched)
    r1 = [p for m, p, s, box in d.pads if m == "R1" and s == "bottom"]
    r2lo = sorted({p for m, p, s, box in d.pads if m == "R2lo"})
    expected = {"r2hi.sense": pads(d, "R2hi", "top"),
                "rgnd.sense": sorted(pads(d, "R2hi", "bottom") + pads(d, "R1", "bottom", [max(r1)])),
                "r2lo.sense": pads(d, "R2lo", "bottom", [r2lo[0], r2lo[-1]])}[sense]
    assert touched == expected
    assert not joined


# --- the extracted array: every rppd unit, dummies included, has the schematic's w and l

def test_array_units_extracted():
    assert os.path.isfile(EXTRACTED), f"{EXTRACTED} is missing: run `make extract`"
    assert lm.array_sizes(EXTRACTED, os.path.join(ROOT, "cells", "core.sp"), "core", "Xres") == []
