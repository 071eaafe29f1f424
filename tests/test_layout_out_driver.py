"""The drawn out_driver: the force and sense pieces of r2hi and r2lo from the GDS that layout/out_driver.py
writes, and the kit's LU.b and wide-metal rules on it."""
import os
import sys

import klayout.db as db
import pytest

import layout_scripts

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import layout_match as lm  # noqa: E402
import layout_rules as lr  # noqa: E402

CELL = "out_driver"
JOINED = ["r2hi", "r2lo"]


def draw(folder, patch=None):
    """Writes the block's GDS from a copy of the scripts in folder, patched if asked."""
    module = layout_scripts.block("out_driver", folder, patch)
    path = str(folder / "out_driver.gds")
    module.draw_out_driver().layout.write(path)
    return path


class Pieces:
    """Nets of the flattened cell's metal and vias, and the labels on them."""

    def __init__(self, path, cell_name):
        layout, top = lr.load(path, cell_name)
        layout.flatten(top.cell_index(), -1, True)
        self.dbu = layout.dbu
        self.edge = top.dbbox()
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.regions = {}
        for spec in lm.METALS + lm.CUTS:
            index = layout.find_layer(*spec)
            if index is None:
                index = layout.layer(*spec)
            self.regions[spec] = self.l2n.make_layer(index, f"l{spec[0]}_{spec[1]}")
        for spec in lm.METALS:
            self.l2n.connect(self.regions[spec])
        for k, cut in enumerate(lm.CUTS):
            self.l2n.connect(self.regions[cut])
            self.l2n.connect(self.regions[lm.METALS[k]], self.regions[cut])
            self.l2n.connect(self.regions[cut], self.regions[lm.METALS[k + 1]])
        self.l2n.extract_netlist()
        self.labels = []
        for spec in lm.METALS:
            index = layout.find_layer(spec[0], 25)
            if index is None:
                continue
            for shape in top.shapes(index).each():
                if shape.is_text():
                    self.labels.append((shape.text.string, spec, shape.dtext.x, shape.dtext.y))

    def of(self, port):
        """The nets under each label of port, with the box of each net's metal."""
        found = []
        for text, spec, x, y in self.labels:
            if text != port:
                continue
            net = self.l2n.probe_net(self.regions[spec], db.DPoint(x, y))
            if net is None:
                raise ValueError(f"label {port} at ({x:.3f}, {y:.3f}) stands on no metal")
            metal = db.Region()
            for layer in lm.METALS:
                metal += self.l2n.shapes_of_net(net, self.regions[layer], True)
            found.append((net.cluster_id, metal.bbox().to_dtype(self.dbu)))
        if not found:
            raise ValueError(f"no label {port}")
        return found


def reaches_edge(box, edge):
    eps = 1e-6
    return (box.left - edge.left < eps or edge.right - box.right < eps
            or box.bottom - edge.bottom < eps or edge.top - box.top < eps)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return Pieces(draw(tmp_path_factory.mktemp("drawn")), CELL)


# --- force and sense pieces: two of each joined port, apart, each at the edge

@pytest.mark.parametrize("port", JOINED)
def test_force_and_sense_apart(drawn, port):
    pieces = drawn.of(port)
    assert len(pieces) == 2
    (first, first_box), (second, second_box) = pieces
    assert first != second
    assert reaches_edge(first_box, drawn.edge) and reaches_edge(second_box, drawn.edge)


def test_other_ports_in_one_piece(drawn):
    ports = {text for text, _, _, _ in drawn.labels}
    assert ports == {"vdd", "vss", "amp", "sink", "r2hi", "r2lo", "sense", "drv", "drvb", "rng", "rngb"}
    for port in ports - set(JOINED):
        assert len(drawn.of(port)) == 1, port


def test_joined_pieces_fail(tmp_path):
    pieces = Pieces(draw(tmp_path, "layout_driver_kelvin_join.patch"), CELL)
    (first, _), (second, _) = pieces.of("r2hi")
    assert first == second
    (first, _), (second, _) = pieces.of("r2lo")
    assert first != second


def test_missing_label_fails(drawn):
    with pytest.raises(ValueError):
        drawn.of("nolabel")


def test_missing_or_garbled_layout_fails(tmp_path):
    with pytest.raises(lr.LayoutError):
        Pieces(str(tmp_path / "none.gds"), CELL)
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(lr.LayoutError):
        Pieces(str(garbled), CELL)
