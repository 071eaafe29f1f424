"""Matching checks of a drawn core: unit centroids, rppd sizes in its extracted netlist, Kelvin straps."""
import math
import os
import re

import klayout.db as db

import layout_rules


class MatchError(Exception):
    pass


# --- centroids

def centroids(units, group):
    """Centroid of each member of group from units [(group, member, x, y)]."""
    sums = {}
    for g, member, x, y in units:
        if g == group:
            n, sx, sy = sums.get(member, (0, 0.0, 0.0))
            sums[member] = (n + 1, sx + x, sy + y)
    if len(sums) < 2:
        raise MatchError(f"group {group} has {len(sums)} member(s), need two or more")
    return {member: (sx / n, sy / n) for member, (n, sx, sy) in sums.items()}


def unit_pitch(units, group):
    """Smallest spacing between two units of group along x or y."""
    xs = sorted({round(x, 6) for g, _, x, _ in units if g == group})
    ys = sorted({round(y, 6) for g, _, _, y in units if g == group})
    steps = [b - a for axis in (xs, ys) for a, b in zip(axis, axis[1:])]
    if not steps:
        raise MatchError(f"group {group} has its units at one point")
    return min(steps)


def centroid_offset(units, group):
    """Largest distance between two members' centroids, in units of the group's pitch."""
    points = list(centroids(units, group).values())
    worst = max(math.dist(a, b) for k, a in enumerate(points) for b in points[k + 1:])
    return worst / unit_pitch(units, group)


def drawn_centres(layout, cell):
    """Centres of the device areas of cell's instances: Activ for a MOS, PolyRes for a resistor."""
    return [(box.center().x, box.center().y) for box in device_boxes(layout, cell)]


# --- end dummies

def device_boxes(layout, cell):
    """Boxes of the device areas of cell's instances: Activ for a MOS, PolyRes for a resistor."""
    boxes = []
    for number in (1, 128):
        index = layout.find_layer(number, 0)
        if index is None:
            continue
        for inst in cell.each_inst():
            region = db.Region(layout.cell(inst.cell_index).begin_shapes_rec(index))
            for polygon in region.each_merged():
                boxes.append(polygon.bbox().transformed(inst.trans).to_dtype(layout.dbu))
    return boxes


def unguarded_ends(units, boxes, group):
    """Units of group that end their row in the drawing: in each row of the group's units, the
    devices of the units' size sorted along x, whose first and last must be dummies."""
    mine = [(x, y) for g, _, x, y in units if g == group]
    if not mine:
        raise MatchError(f"group {group} has no units")
    found = []
    for y in sorted({round(y, 3) for _, y in mine}):
        xs = [x for x, uy in mine if abs(uy - y) < 1e-3]
        row = [b for b in boxes if abs(b.center().y - y) < 1e-3]
        units_drawn = [b for b in row if any(abs(b.center().x - x) < 1e-3 for x in xs)]
        if len(units_drawn) != len(xs):
            raise MatchError(f"group {group}: {len(xs)} units recorded at y = {y} um, "
                             f"{len(units_drawn)} drawn there")
        size = (round(units_drawn[0].width(), 3), round(units_drawn[0].height(), 3))
        alike = sorted((b for b in row if (round(b.width(), 3), round(b.height(), 3)) == size),
                       key=lambda b: b.center().x)
        for end in (alike[0], alike[-1]):
            if end in units_drawn:
                found.append((round(end.center().x, 3), y))
    return found


# --- rppd sizes

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnum]?)", text.lower())
    if not found:
        raise MatchError(f"not a value: {text}")
    return float(found.group(1)) * SCALE[found.group(2)]


def read_lines(path):
    if not os.path.isfile(path):
        raise MatchError(f"{path}: no such file")
    lines = []
    with open(path) as f:
        for line in f:
            line = line.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.startswith("*"):
                lines.append(line.strip())
    return lines


def devices(words):
    """(name, nets, model, params) of an X line."""
    params = dict(w.lower().split("=", 1) for w in words if "=" in w)
    plain = [w for w in words if "=" not in w]
    return plain[0], [n.lower() for n in plain[1:-1]], plain[-1].lower(), params


def schematic_rppd(path, top):
    """The rppd instances of subcircuit top, flattened: [(path, nets, w, l)], instance paths and
    nets named as signoff's extraction names them (x1/n becomes x1_n)."""
    subckts = {}

    def load(path):
        current = None
        for line in read_lines(path):
            words = line.split()
            key = words[0].lower()
            if key == ".include":
                load(os.path.join(os.path.dirname(path), words[1].strip("\"'")))
            elif key == ".subckt":
                current = subckts.setdefault(words[1].lower(), ([n.lower() for n in words[2:]], []))
            elif key == ".ends":
                current = None
            elif current is not None and key.startswith("x"):
                current[1].append(devices(words))

    load(path)
    if top.lower() not in subckts:
        raise MatchError(f"{path}: no subcircuit {top}")
    found = []

    def walk(name, nets, prefix):
        ports, body = subckts[name]
        names = dict(zip(ports, nets))
        for inst, inst_nets, model, params in body:
            mapped = [names.get(n, prefix + n) for n in inst_nets]
            if model in subckts:
                walk(model, mapped, prefix + inst.lower() + "_")
            elif model == "rppd":
                if "w" not in params or "l" not in params:
                    raise MatchError(f"{path}: {inst}: rppd without w and l")
                found.append((prefix + inst.lower(), mapped, value(params["w"]), value(params["l"])))

    walk(top.lower(), subckts[top.lower()][0], "")
    return found


def extracted_rppd(path):
    """The rppd devices of an extracted netlist: [(name, nets, w, l)]."""
    found = []
    for line in read_lines(path):
        words = line.split()
        if not words[0].lower().startswith("x") or "rppd" not in [w.lower() for w in words]:
            continue
        name, nets, model, params = devices(words)
        if model != "rppd" or len(nets) != 3:
            raise MatchError(f"{path}: cannot read the rppd line: {line}")
        if "w" not in params or "l" not in params:
            raise MatchError(f"{path}: rppd without w and l: {line}")
        found.append((name, nets, value(params["w"]), value(params["l"])))
    if not found:
        raise MatchError(f"{path}: no rppd device")
    return found


def same(a, b):
    return abs(a - b) <= 1e-9


def array_sizes(extracted, schematic, top, array):
    """Compares the rppd units of instance array of top in the extracted netlist, the array's
    dummies included, with the schematic's unit, and any other rppd with its own schematic
    instance (found by its two ends' nets). Returns the problems: empty when each has the
    schematic's w and l and as many units of the array are not shorted as the schematic has."""
    expected = schematic_rppd(schematic, top)
    prefix = array.lower() + "_"
    units = [(w, l) for path, nets, w, l in expected if path.startswith(prefix)]
    if not units:
        raise MatchError(f"{schematic}: no rppd in {array}")
    if len(set(units)) != 1:
        raise MatchError(f"{schematic}: the units of {array} differ in size: {sorted(set(units))}")
    w0, l0 = units[0]
    others = {frozenset(nets[:2]): (path, w, l) for path, nets, w, l in expected
              if not path.startswith(prefix)}
    problems = []
    count = 0
    for name, nets, w, l in extracted_rppd(extracted):
        path, w1, l1 = others.get(frozenset(nets[:2]), (f"a unit of {array}", w0, l0))
        if not (same(w, w1) and same(l, l1)):
            problems.append(f"{name} ({nets[0]}, {nets[1]}): w={w * 1e6:g}u l={l * 1e6:g}u, "
                            f"{path} w={w1 * 1e6:g}u l={l1 * 1e6:g}u")
        if frozenset(nets[:2]) not in others and nets[0] != nets[1]:
            count += 1
    if count != len(units):
        problems.append(f"{count} units of {array} that are not shorted, schematic {len(units)}")
    return problems


# --- Kelvin straps

METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)]
CUTS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0)]
POLYRES = (128, 0)


class Wiring:
    """Nets of the metal and vias drawn in cell itself, its instances left out, and the terminals
    of its resistor instances (their Metal1) as separate pads."""

    def __init__(self, path, cell_name):
        try:
            source, top = layout_rules.load(path, cell_name)
        except layout_rules.LayoutError as e:
            raise MatchError(f"{path}: {e}") from None
        self.dbu = source.dbu
        self.pads = []
        m1 = source.find_layer(*METALS[0])
        poly = source.find_layer(*POLYRES)
        for inst in top.each_inst():
            child = source.cell(inst.cell_index)
            if poly is None or m1 is None or db.Region(child.begin_shapes_rec(poly)).is_empty():
                continue
            for polygon in db.Region(child.begin_shapes_rec(m1)).each_merged():
                self.pads.append(polygon.bbox().transformed(inst.cplx_trans))

        self.layout = db.Layout()
        self.layout.dbu = source.dbu
        flat = self.layout.create_cell(cell_name)
        self.layers = {}
        for spec in METALS + CUTS:
            index = source.find_layer(*spec)
            target = self.layout.layer(*spec)
            if index is not None:
                flat.shapes(target).insert(top.shapes(index))
            self.layers[spec] = target
        if all(flat.shapes(self.layers[spec]).is_empty() for spec in METALS):
            raise MatchError(f"{path}: cell {cell_name} draws no metal of its own")
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, flat, []))
        self.regions = {spec: self.l2n.make_layer(self.layers[spec], f"{spec[0]}_{spec[1]}")
                        for spec in METALS + CUTS}
        for spec in METALS:
            self.l2n.connect(self.regions[spec])
        for k, cut in enumerate(CUTS):
            self.l2n.connect(self.regions[cut])
            self.l2n.connect(self.regions[METALS[k]], self.regions[cut])
            self.l2n.connect(self.regions[cut], self.regions[METALS[k + 1]])
        self.l2n.extract_netlist()

    def net_at(self, spec, x, y):
        net = self.l2n.probe_net(self.regions[spec], db.DPoint(x, y))
        if net is None:
            raise MatchError(f"no metal of layer {spec[0]}/{spec[1]} at ({x:.3f}, {y:.3f})")
        return net

    def pads_of(self, net):
        """The pads that the net's Metal1 or Via1 touches, as DBoxes."""
        touching = db.Region()
        for spec in (METALS[0], CUTS[0]):
            touching += self.l2n.shapes_of_net(net, self.regions[spec], True)
        touching.merge()
        return [pad.to_dtype(self.dbu) for pad in self.pads
                if not touching.interacting(db.Region(pad)).is_empty()]


def kelvin(wiring, sense, force):
    """sense and force are (layer, x, y) points on two straps. Returns the pads that the sense
    strap's net touches and whether the two straps are one net in the drawn metal."""
    sense_net = wiring.net_at(*sense)
    force_net = wiring.net_at(*force)
    return wiring.pads_of(sense_net), sense_net.cluster_id == force_net.cluster_id
