"""The bridge's guard rings, read from the GDS that layout/hbridge.py writes: each switch's active
area is enclosed by a closed ring of its own tie and, outside it, by one of the other tie, each
wired to its rail."""
import os

import klayout.db as db
import pytest

import layout_scripts


ACTIV, GATPOLY, PSD, NWELL, CONT = (1, 0), (5, 0), (14, 0), (31, 0), (6, 0)
WIRING = [((8, 0), (8, 25)), ((19, 0), None), ((10, 0), (10, 25)), ((29, 0), None), ((30, 0), (30, 25))]
# a switch's active area; the drivers' largest is under 5 um2
SWITCH_AREA = 20.0


def write(module, folder):
    d = module.draw_hbridge()
    path = str(folder / "hbridge.gds")
    d.layout.write(path)
    return path


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def switches(layout, cell):
    """{name: (active box, tie kind)}: SP1, SN1 left of the axis, SP2, SN2 right of it."""
    activ, gates, well = (region(layout, cell, layer) for layer in (ACTIV, GATPOLY, NWELL))
    found = {}
    for polygon in activ.interacting(gates).each():
        if polygon.area() * layout.dbu ** 2 < SWITCH_AREA:
            continue
        box = polygon.bbox()
        top = not (db.Region(polygon) & well).is_empty()
        name = ("SP" if top else "SN") + ("1" if box.center().x < 0 else "2")
        if name in found:
            raise AssertionError(f"two switches drawn as {name}")
        found[name] = (box, "ntap" if top else "ptap")
    return found


def ties(layout, cell):
    activ, psd, well = (region(layout, cell, layer) for layer in (ACTIV, PSD, NWELL))
    return {"ptap": (activ & psd) - well, "ntap": (activ & well) - psd}


def nets(layout, cell, tie):
    """The tie wired up through Metal3, each net named by the port labels it carries."""
    index = layout.layer(200, 0)
    cell.shapes(index).insert(tie)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    conductors = [l2n.make_layer(index, "tie")]
    contact = l2n.make_layer(layout.find_layer(*CONT), "cont")
    conductors.append(contact)
    for k, (layer, text) in enumerate(WIRING):
        shapes = l2n.make_layer(layout.find_layer(*layer), f"wiring{k}")
        conductors.append(shapes)
        if text is not None and layout.find_layer(*text) is not None:
            label = l2n.make_text_layer(layout.find_layer(*text), f"label{k}")
            l2n.connect(shapes, label)
    for a, b in zip(conductors, conductors[1:]):
        l2n.connect(a)
        l2n.connect(a, b)
    l2n.connect(conductors[-1])
    l2n.extract_netlist()
    return l2n, conductors[0]


def rings(path):
    """{switch: {"inner": ring, "outer": ring}}, each ring (closed, its net, the switches inside
    it): the inner ring is the nearest closed ring of the switch's own tie around it, the outer
    one the nearest of the other tie (ntap in an N-well around an NMOS, ptap around a PMOS's
    well)."""
    layout = db.Layout()
    layout.read(path)
    cell = layout.top_cell()
    found = switches(layout, cell)
    by_kind = ties(layout, cell)
    wired = {kind: nets(layout, cell, tie) for kind, tie in by_kind.items()}
    other = {"ptap": "ntap", "ntap": "ptap"}
    result = {}
    for name, (box, own) in found.items():
        result[name] = {}
        for which, kind in (("inner", own), ("outer", other[own])):
            best = (False, None, [])
            area = None
            for polygon in by_kind[kind].each():
                for k in range(polygon.holes()):
                    hole = db.Polygon(list(polygon.each_point_hole(k)))
                    if (db.Region(box) - db.Region(hole)).count():
                        continue
                    if area is not None and hole.area() >= area:
                        continue
                    area = hole.area()
                    inside = [o for o, (b, _) in found.items() if not (db.Region(b) - db.Region(hole)).count()]
                    l2n, layer = wired[kind]
                    outer = polygon.bbox().to_dtype(layout.dbu)
                    probe = l2n.probe_net(layer, db.DPoint(outer.left + 0.5, outer.center().y))
                    best = (True, probe.name if probe is not None else None, inside)
            result[name][which] = best
    return result


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return rings(write(layout_scripts.block("hbridge"), tmp_path_factory.mktemp("hbridge")))


def test_four_switches(drawn):
    assert sorted(drawn) == ["SN1", "SN2", "SP1", "SP2"]


@pytest.mark.parametrize("name, net", [("SP1", "vdd"), ("SP2", "vdd"), ("SN1", "vss"), ("SN2", "vss")])
def test_ring(drawn, name, net):
    closed, tied, inside = drawn[name]["inner"]
    assert closed, f"{name} has no closed ring of its tie"
    assert inside == [name], f"{name}'s ring holds {inside}"
    assert tied == net


@pytest.mark.parametrize("name, net", [("SP1", "vss"), ("SP2", "vss"), ("SN1", "vdd"), ("SN2", "vdd")])
def test_outer_ring(drawn, name, net):
    closed, tied, inside = drawn[name]["outer"]
    assert closed, f"{name} has no closed ring of the other tie around its own"
    assert inside == [name], f"{name}'s outer ring holds {inside}"
    assert tied == net


def test_open_ring_fails(tmp_path):
    found = rings(write(layout_scripts.block("hbridge", tmp_path, "layout_ring_open.patch"), tmp_path))
    assert [name for name, r in sorted(found.items()) if not r["inner"][0]] == ["SP1", "SP2"]
    assert all(r["outer"][0] for r in found.values())


def test_missing_outer_ring_fails(tmp_path):
    found = rings(write(layout_scripts.block("hbridge", tmp_path, "layout_outer_ring_missing.patch"), tmp_path))
    assert [name for name, r in sorted(found.items()) if not r["outer"][0]] == ["SN1", "SN2"]
    assert all(r["inner"][0] for r in found.values())
