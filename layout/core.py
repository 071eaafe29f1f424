"""The jasmine-stim core (loop_amp, input_mirror, res_array) drawn with the kit's PCells."""
import argparse
import os
import sys

tech = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
sys.path += [tech + "/python", tech + "/python/pycell4klayout-api/source/python"]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# wire widths and pitches (um)
STUB_W = 0.3
STUB_PITCH = 0.6
TRACK_W = 0.4
TRACK_PITCH = 0.9
RAIL_W = 2.0
PAD = 0.38
GRID = 0.005
GAP = 1.0
WELL_GAP = 2.2
REACH = 4.0

# stub metals below and above the channel
LOW, HIGH = 3, 5


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    def __init__(self, name="core"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {k: self.layout.layer(*v) for k, v in LAYERS.items()}
        self.requests = []
        self.zones = []
        self.pairs = []
        self.taken = {LOW: [], HIGH: []}
        self.stubs = []
        self.ends = {}
        self.tracks = {}
        self.units = []
        self.pads = []
        self.straps = {}

    # --- shapes
    def box(self, layer, x1, y1, x2, y2, cell=None):
        cell = cell or self.top
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        cell.shapes(self.index[layer]).insert(box)

    def wire(self, layer, x1, y1, x2, y2, width, cell=None):
        """Straight wire from (x1, y1) to (x2, y2), square ends half a width past both points."""
        h = width / 2
        if y1 == y2:
            self.box(layer, min(x1, x2) - h, y1 - h, max(x1, x2) + h, y1 + h, cell)
        elif x1 == x2:
            self.box(layer, x1 - h, min(y1, y2) - h, x1 + h, max(y1, y2) + h, cell)
        else:
            raise ValueError("wire must be horizontal or vertical")

    def stack(self, x, y, low, high, cell=None, pads=True):
        """Via stack from metal level low to high (1 = Metal1 ... 6 = TopMetal1) at (x, y)."""
        for level in range(low, high):
            cut = CUTS[level - 1]
            size = 0.42 if cut == "TopVia1" else 0.19
            self.box(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2, cell)
        for level in range(low, high + 1):
            if level == low and not pads:
                continue
            if level == 6:
                half = 0.9
            elif level == 5 and high == 6:
                half = 0.5
            else:
                half = PAD / 2
            self.box(METALS[level - 1], x - half, y - half, x + half, y + half, cell)

    def array(self, x1, y1, x2, y2, low, high):
        """Metal boxes from level low to high over (x1, y1)-(x2, y2), joined by cut arrays."""
        for level in range(low, high + 1):
            self.box(METALS[level - 1], x1, y1, x2, y2)
        for level in range(low, high):
            nx = max(1, int((x2 - x1 - 0.1 - 0.19) / 0.48) + 1)
            ny = max(1, int((y2 - y1 - 0.1 - 0.19) / 0.48) + 1)
            x0 = snap((x1 + x2) / 2 - (nx - 1) * 0.48 / 2)
            y0 = snap((y1 + y2) / 2 - (ny - 1) * 0.48 / 2)
            for i in range(nx):
                for j in range(ny):
                    xc, yc = x0 + i * 0.48, y0 + j * 0.48
                    self.box(CUTS[level - 1], xc - 0.095, yc - 0.095, xc + 0.095, yc + 0.095)

    def label(self, layer, x, y, text):
        index = self.layout.layer(LAYERS[layer][0], 25)
        self.top.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def pcell(self, name, params):
        cell = self.layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
        if cell is None:
            raise RuntimeError(f"PCell {name} not found in SG13_dev")
        return cell

    def shapes_of(self, cell, layer):
        region = db.Region(cell.begin_shapes_rec(self.index[layer]))
        return sorted((p.bbox().to_dtype(self.layout.dbu) for p in region.each_merged()),
                      key=lambda b: (b.left, b.bottom))

    # --- stubs to the channel
    def request(self, level, x1, x2, terminals, right=False):
        """Stubs on metal level from terminals [(net, y, bar metal)], in order at free places
        between x1 and x2 a stub pitch apart, from the left or the right. A terminal without a bar
        metal is a guard stub that starts at y."""
        self.requests.append((level, x1, x2, terminals, right))

    def free_x(self, level, x1, x2, net, fixed, right, own_only=False):
        """The first place in scan direction: a stub of net's own, which the terminal joins, or an x a
        stub pitch from every other stub on level. Only fixed places enter a kept-out zone."""
        eps = 1e-6

        def kept_out(x):
            return not fixed and any(z1 + eps < x < z2 - eps for z1, z2 in self.zones)

        own = [t for t, other in self.taken[level]
               if other == net and x1 - eps <= t <= x2 + eps and not kept_out(t)]
        choices = own
        if not own_only:
            x = snap(x2 if right else x1)
            while x1 - eps <= x <= x2 + eps:
                near = [t for t, _ in self.taken[level] if abs(t - x) < STUB_PITCH - eps]
                zone = [z for z in self.zones if z[0] + eps < x < z[1] - eps] if not fixed else []
                if not near and not zone:
                    choices = choices + [x]
                    break
                if right:
                    x = snap(min(near + [z[0] for z in zone]) - (STUB_PITCH if near else 0))
                else:
                    x = snap(max(near + [z[1] for z in zone]) + (STUB_PITCH if near else 0))
        if not choices:
            return None
        return max(choices) if right else min(choices)

    def place_stubs(self):
        # fixed places first, then the narrowest ranges
        for level, x1, x2, terminals, right in sorted(self.requests, key=lambda r: r[2] - r[1]):
            fixed = x2 - x1 < 1e-6
            x = x2 if right else x1
            for net, y, low in terminals:
                lo, hi = (x1, x) if right else (x, x2)
                found = self.free_x(level, lo, hi, net, fixed, right)
                if found is None:
                    # a stub of the same net may also be joined out of order
                    found = self.free_x(level, x1, x2, net, fixed, right, own_only=True)
                if found is None:
                    held = sorted(t for t in self.taken[level] if x1 - 1 < t[0] < x2 + 1)
                    raise ValueError(f"no room for a Metal{level} stub of {net} between {x1:.2f} and "
                                     f"{x2:.2f}, near {held}")
                x = found
                if low is None:
                    pass
                elif low > level:
                    self.stack(x, y, level, low)
                else:
                    self.stack(x, y, low, level, pads=False)
                    self.box(METALS[low - 1], x - PAD / 2, y - 0.15, x + PAD / 2, y + 0.15)
                self.taken[level].append((x, net))
                self.stubs.append((net, x, y, level))
                x += -STUB_PITCH if right else STUB_PITCH

    # --- the channel: Metal4 tracks between a vss rail below and a vdd rail above
    def route(self, y0, count, bundle, ports, apart=()):
        """Assigns each net a track, nets whose spans do not overlap sharing one; the bundle's
        nets run between vss shields, and no pair in apart on neighbouring tracks. Returns the
        channel's top edge."""
        spans = {}
        for net, x, y, level in self.stubs:
            spans.setdefault(net, []).append(x)
        for net, xs in self.ends.items():
            spans.setdefault(net, []).extend(xs)
        y_vss = y0 + RAIL_W / 2
        first = y0 + RAIL_W + 0.5 + TRACK_W / 2
        y_vdd = first + (count - 1) * TRACK_PITCH + TRACK_W / 2 + 0.5 + RAIL_W / 2
        occupied = [[] for _ in range(count)]

        def free(track, left, right):
            return all(right + 1.0 < a or left - 1.0 > b for a, b in occupied[track])

        # held nodes next to the vss rail, each between vss: rail, net, shield, net, shield;
        # the shields join the rail at the bundle's left end
        xs = [x for net in bundle for x in spans[net]]
        jumpers = []
        x = min(xs) - 2 * STUB_PITCH
        for k in range(len(bundle)):
            x = self.free_x(LOW, x, x + 20, None, False, False)
            self.taken[LOW].append((x, "vss"))
            jumpers.append(x)
            x += STUB_PITCH
        left, right = min(jumpers), max(xs)
        names = [part for net in bundle for part in (net, "shield")]
        for k, name in enumerate(names):
            occupied[k].append((left, right))
            y = first + k * TRACK_PITCH
            if name == "shield":
                x = jumpers[k // 2]
                self.wire("Metal4", x, y, right, y, TRACK_W)
                self.wire("Metal3", x, y_vss, x, y, STUB_W)
                self.stack(x, y, 3, 4)
                self.stack(x, y_vss, 3, 4)
            else:
                self.tracks[name] = y
                self.wire("Metal4", left, y, right, y, TRACK_W)

        # a hold switch's gate track runs beside neither of the switch's other sides' tracks,
        # whose couplings to it then stay equal
        apart = {frozenset((a, b)) for a, b in apart}
        owner = {}

        def beside(k, net, left, right):
            for j in (k - 1, k + 1):
                for other, (a, b) in owner.get(j, []):
                    if frozenset((net, other)) in apart and not (right + 1.0 < a or left - 1.0 > b):
                        return True
            return False

        # nets with a neighbour rule first, then the rest by their left ends
        ruled = {net for pair in apart for net in pair}
        others = sorted(((net not in ruled, min(xs), max(xs), net) for net, xs in spans.items()
                         if net not in bundle and net not in ("vss", "vdd")))
        others = [item[1:] for item in others]
        for left, right, net in others:
            for k in range(count):
                if free(k, left, right) and not beside(k, net, left, right):
                    occupied[k].append((left, right))
                    owner.setdefault(k, []).append((net, (left, right)))
                    self.tracks[net] = first + k * TRACK_PITCH
                    break
            else:
                raise ValueError(f"channel full: {net} needs a track ({count} now)")
            y = self.tracks[net]
            self.wire("Metal4", left, y, right, y, TRACK_W)
        self.tracks["vss"], self.tracks["vdd"] = y_vss, y_vdd
        for net in ("vss", "vdd"):
            xs = spans[net] + (jumpers if net == "vss" else [])
            self.wire("Metal4", min(xs), self.tracks[net], max(xs), self.tracks[net], RAIL_W)

        # the held nodes' stubs, and each pair of a hold pair's stubs, run to the farther of their
        # two tracks, so that the two of a pair are equally long and cross the same tracks
        far = {LOW: max, HIGH: min}
        ends = {}
        for net, x, y, level in self.stubs:
            if net in bundle:
                ends[level, x] = far[level](self.tracks[other] for other in bundle)
        for (level, x1, net1), (_, x2, net2) in self.pairs:
            ends[level, x1] = ends[level, x2] = far[level](self.tracks[net1], self.tracks[net2])
        for net, x, y, level in self.stubs:
            y_track = self.tracks[net]
            self.wire(METALS[level - 1], x, y, x, ends.get((level, x), y_track), STUB_W)
            self.stack(x, y_track, min(level, 4), max(level, 4))
        for net in ports:
            xs = spans[net]
            self.label("Metal4", min(xs), self.tracks[net], net)
        return y_vdd + RAIL_W / 2


# --- devices

def poly_bar(d, cell, fingers, wf):
    """GatPoly across the fingers' tops above the active's top wf, a contact over each finger;
    returns the fingers' centres."""
    d.box("GatPoly", fingers[0].left, wf + 0.18, fingers[-1].right, wf + 0.48, cell)
    for f in fingers:
        xc = (f.left + f.right) / 2
        d.box("GatPoly", f.left, f.top - 0.01, f.right, wf + 0.48, cell)
        d.box("Cont", xc - 0.08, wf + 0.25, xc + 0.08, wf + 0.41, cell)
    return [(f.left + f.right) / 2 for f in fingers]


class Mos:
    """A strapped nmosHV or pmosHV: gate bar on Metal1 above the fingers, source bar on Metal1 below,
    drain bar on Metal2 across the middle. Drawn in its own cell; y is mirrored for the upper band."""

    def __init__(self, drawing, kind, w, l, ng=1, name=None):
        self.d = drawing
        pcell = drawing.pcell(kind, {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)})
        self.cell = drawing.layout.create_cell(name or f"{kind}_{w}_{l}_{ng}")
        self.cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))
        strips = drawing.shapes_of(pcell, "Metal1")
        fingers = drawing.shapes_of(pcell, "GatPoly")
        active = drawing.shapes_of(pcell, "Activ")[0]
        wf = active.top
        c = self.cell

        # gate bar
        xs = poly_bar(drawing, c, fingers, wf)
        self.gate_bar = [xs[0] - 0.13, wf + 0.20, xs[-1] + 0.13, wf + 0.50]

        # source bar
        sources = strips[0::2]
        drains = strips[1::2]
        for s in sources:
            drawing.box("Metal1", s.left, -0.5, s.right, 0.01, c)
        self.source_bar = [sources[0].left, -0.80, sources[-1].right, -0.50]

        # drain bar
        ym = wf / 2
        for dr in drains:
            xc = (dr.left + dr.right) / 2
            drawing.box("Metal1", xc - 0.105, ym - 0.145, xc + 0.105, ym + 0.145, c)
            drawing.box("Via1", xc - 0.095, ym - 0.095, xc + 0.095, ym + 0.095, c)
        self.drain_bar = [(drains[0].left + drains[0].right) / 2 - 0.15, ym - 0.15,
                          (drains[-1].left + drains[-1].right) / 2 + 0.15, ym + 0.15]
        self.width = active.right
        self.wf = wf
        self.reach = max(self.width, 2.4)

    def place(self, x, y, mirror=False, gate=None, source=None, drain=None, tie=None, tap_side=0,
              level=LOW, reach=0.0, flip=False, at=None):
        """Place at x (left of the bars) and y (active's bottom; its top when mirrored), flipped left
        to right if flip, and ask for stubs from the three bars: source, gate and drain from the
        left (from the right when flipped), or at the places at. A dummy joins its three bars and
        reaches the tie on its tap_side (-1 left, 1 right), or takes a stub to tie."""
        d = self.d
        sign = -1 if mirror else 1
        reach = max(self.reach, reach)
        if flip:
            trans = db.DCplxTrans(1, 180, not mirror, db.DVector(x + reach, y))
        else:
            trans = db.DCplxTrans(1, 0, mirror, db.DVector(x, y))
        d.top.insert(db.DCellInstArray(self.cell.cell_index(), trans))

        def bar(layer, b):
            y0 = y + sign * (b[1] + b[3]) / 2
            h = abs(b[3] - b[1]) / 2
            x1, x2 = min(b[0], 0), max(b[2], reach)
            if flip:
                x1, x2 = reach - x2, reach - x1
            d.box(layer, x + x1, y0 - h, x + x2, y0 + h)
            return y0

        yg = bar("Metal1", self.gate_bar)
        ys = bar("Metal1", self.source_bar)
        yd = bar("Metal2", self.drain_bar)
        self.bars = {"gate": yg, "source": ys, "drain": yd}
        x2 = x + reach - 0.2
        if tie:
            xt = x + reach - 0.25 if flip else x + 0.25
            for yb in (yg, ys):
                d.box("Via1", xt - 0.095, yb - 0.095, xt + 0.095, yb + 0.095)
            d.box("Metal2", xt - 0.15, min(yg, ys) - 0.15, xt + 0.15, max(yg, ys) + 0.15)
            if tap_side < 0:
                d.box("Metal1", x - GAP - 0.5, ys - 0.15, x, ys + 0.15)
            elif tap_side > 0:
                d.box("Metal1", x + reach, ys - 0.15, x + reach + GAP + 0.5, ys + 0.15)
            else:
                d.request(level, x + 0.85, x2, [(tie, yg, 1)])
            return x + reach
        terminals = [(source, ys, 1), (gate, yg, 1), (drain, yd, 2)]
        if at:
            for xs, terminal in zip(at, terminals):
                d.request(level, xs, xs, [terminal])
        else:
            d.request(level, x + 0.4, x2, terminals, right=flip)
        return x + reach


def tap(d, kind, x, y, l, net, level, stub=True):
    """A 1 um wide tie from y upwards; its stub starts on a Metal1 bar across its middle."""
    cell = d.pcell(kind, {"w": "1u", "l": f"{l}u"})
    d.top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, 0, False, db.DVector(x, y))))
    if stub:
        ym = snap(y + l / 2)
        d.box("Metal1", x - 0.5, ym - 0.15, x + 1.5, ym + 0.15)
        d.request(level, x - 0.3, x + 1.3, [(net, ym, 1)])
    return x + 1.0


def source_y(mos, y, mirror):
    """The source bar's centre for a device placed with active bottom y."""
    return y + mos.wf + 0.65 if mirror else y - 0.65


class Devices:
    """Cache of strapped MOS cells, one per size."""

    def __init__(self, d):
        self.d = d
        self.cells = {}

    def get(self, kind, w, l, ng):
        key = (kind, w, l, ng)
        if key not in self.cells:
            name = f"{kind}_w{w}_l{l}_ng{ng}".replace(".", "p")
            self.cells[key] = Mos(self.d, kind, w, l, ng, name)
        return self.cells[key]


def row(d, devices, x, y, items, kind, mirror, level, bulk, tap_y=None, tap_l=None, reach=0.0):
    """Places items from x: ("tap",), ("mos", name, w, l, ng, gate, source, drain) or
    ("dummy", w, l, ng). y is the active areas' bottom edge; the devices' bars reach at least
    reach, for room between the stubs of rows above and below. Returns the x past the row."""
    tap_kind = "ntap1" if kind == "pmosHV" else "ptap1"

    def ties(item):
        return item[0] == "dummy" or (item[0] == "mos" and item[6] == bulk)

    for k, item in enumerate(items):
        if item[0] == "tap":
            after = items[k + 1] if k + 1 < len(items) else None
            before = items[k - 1] if k > 0 else None
            if after and ties(after):
                mos = devices.get(kind, *after[-3:] if after[0] == "dummy" else after[2:5])
                yb = source_y(mos, y, mirror)
                d.box("Metal1", x + 0.5, yb - 0.15, x + 1.0 + GAP + 0.1, yb + 0.15)
            elif before and ties(before):
                mos = devices.get(kind, *before[-3:] if before[0] == "dummy" else before[2:5])
                yb = source_y(mos, y, mirror)
                d.box("Metal1", x - GAP - 0.1, yb - 0.15, x + 0.5, yb + 0.15)
            x = tap(d, tap_kind, x, tap_y, tap_l, bulk, level,
                    stub=not ((after and ties(after)) or (before and ties(before)))) + GAP
            continue
        if item[0] == "dummy":
            w, l, ng = item[1:4]
            mos = devices.get(kind, w, l, ng)
            side = -1 if items[k - 1][0] == "tap" else 1 if items[k + 1][0] == "tap" else 0
            x = mos.place(x, y + mos.wf if mirror else y, mirror, tie=bulk, tap_side=side, level=level) + GAP
            continue
        w, l, ng, gate, source, drain = item[2:8]
        mos = devices.get(kind, w, l, ng)
        x = mos.place(x, y + mos.wf if mirror else y, mirror, gate=gate, source=source,
                      drain=drain, level=level, reach=reach) + GAP
    return x - GAP


def matched(d, devices, x, ys, rows, members, kind, mirror, level, bulk, group):
    """A common-centroid block. rows are strings of letters, one a row, "D" a dummy of the
    members' size tied to bulk and "|" a tie across all rows; ys are the rows' active bottoms.
    Records each unit's centre under group. Returns the x past the block."""
    spec = next(iter(members.values()))
    w, l, ng = spec[1:4]
    mos = devices.get(kind, w, l, ng)
    tap_kind = "ntap1" if kind == "pmosHV" else "ptap1"
    y_low = min(ys) - 1.0
    y_high = max(ys) + mos.wf + 1.0
    columns = list(zip(*rows))
    if any(spec[5] != bulk for spec in members.values()):
        raise ValueError(f"{group}: the ties join the units' sources, which must be the bulk")
    for k, column in enumerate(columns):
        if column[0] == "|":
            for y in ys:
                yb = source_y(mos, y, mirror)
                if k + 1 < len(columns):
                    d.box("Metal1", x + 0.5, yb - 0.15, x + 1.0 + GAP + 0.1, yb + 0.15)
                else:
                    d.box("Metal1", x - GAP - 0.1, yb - 0.15, x + 0.5, yb + 0.15)
            x = tap(d, tap_kind, x, y_low, snap(y_high - y_low), bulk, level, stub=False) + GAP
            continue
        for letter, y in zip(column, ys):
            y_place = y + mos.wf if mirror else y
            if letter == "D":
                side = -1 if columns[k - 1][0] == "|" else 1 if columns[k + 1][0] == "|" else 0
                mos.place(x, y_place, mirror, tie=bulk, tap_side=side, level=level)
                continue
            name, _, _, _, gate, source, drain = members[letter]
            mos.place(x, y_place, mirror, gate=gate, source=source, drain=drain, level=level)
            d.units.append((group, name, x + mos.width / 2, y + mos.wf / 2))
        x += mos.reach + GAP
    return x - GAP


def hold_pair(d, devices, axis, y, kind, mirror, level, bulk, pair):
    """The hold switches of g2a and g2b, mirrored about x = axis between dummies and ties. Each
    held node's stub has a guard stub of bulk outside it and its switch's gate stub inside, and no
    other stub enters between the guards. Returns the pair's x extent."""
    (_, w, l, ng, gate, source1, drain1), (_, _, _, _, _, source2, drain2) = pair
    mos = devices.get(kind, w, l, ng)
    r = mos.reach
    x1, x2 = snap(axis - GAP / 2 - r), snap(axis + GAP / 2)
    y_place = y + mos.wf if mirror else y
    tap_kind = "ntap1" if kind == "pmosHV" else "ptap1"
    y_low, y_high = y - 1.0, y + mos.wf + 1.0
    left = x1 - 2 * GAP - r - 1.0
    tap(d, tap_kind, left, y_low, snap(y_high - y_low), bulk, level)
    mos.place(x1 - GAP - r, y_place, mirror, tie=bulk, tap_side=-1, level=level)
    at1 = [snap(x1 + 0.4), snap(x1 + 1.0), snap(x1 + 1.6)]
    at2 = [snap(x2 + r - 0.4), snap(x2 + r - 1.0), snap(x2 + r - 1.6)]
    mos.place(x1, y_place, mirror, gate=gate, source=source1, drain=drain1, level=level, at=at1)
    mos.place(x2, y_place, mirror, gate=gate, source=source2, drain=drain2, level=level, flip=True, at=at2)
    for k, (net1, net2) in enumerate(((source1, source2), (gate, gate), (drain1, drain2))):
        d.pairs.append(((level, at1[k], net1), (level, at2[k], net2)))
    mos.place(x2 + r + GAP, y_place, mirror, tie=bulk, tap_side=1, level=level, flip=True)
    right = x2 + 2 * r + 2 * GAP
    tap(d, tap_kind, right, y_low, snap(y_high - y_low), bulk, level)
    guard_y = y_high if mirror else y_low
    for x in (axis - 3.1, axis + 3.1):
        d.request(level, snap(x), snap(x), [(bulk, guard_y, None)])
    d.zones.append((snap(axis - 3.1), snap(axis + 3.1)))
    return left, right + 1.0


def well(d, x1, y1, x2, y2):
    d.box("NWell", x1, y1, x2, y2)


# --- resistor array
# R1 (A), R2hi (B) and R2lo (C) units, mirror-symmetric about the centre, a dummy at each end.
# R1 runs from its first unit's bottom (vset) to its last unit's bottom, where it returns on
# the mean of R2hi's return pads; R2lo's pairs turn at the top, between R1's top links.
PATTERN = "ABACCBABABAB" "BABABABCCABA"
R_W, R_L, R_PITCH = 4.0, 30.55, 5.0
LINK_W = 5.0
EXT = 2.0


def array_bands(y0):
    """The array's bands for bodies from y0: the top links, the straps {name: [bottom, top,
    metals]}, the bottom pad extensions' lower edge, the bottom links and the outer edges."""
    pad_top, pad_bottom = y0 + 30.98, y0 - 0.43

    # top side outwards: links, r2hi force and sense straps
    top_link = (pad_top + 0.4, pad_top + 0.4 + LINK_W)
    straps = {}
    y = top_link[1] + 0.6
    for key, width, metals in (("r2hi.force", 3.0, (4, 5)), ("r2hi.sense", 0.6, (4,))):
        straps[key] = [y, y + width, metals]
        y += width + 0.6
    y_top = y

    # bottom side outwards: pad extensions, links, return sense, return, r2lo force and sense
    ext = pad_bottom - EXT
    bottom_link = (ext - 0.4 - LINK_W, ext - 0.4)
    y = bottom_link[0] - 0.6
    for key, width, metals in (("rgnd.sense", 4.0, (4, 5)), ("rgnd", 3.0, (4, 5)),
                               ("r2lo.force", 1.0, (4,)), ("r2lo.sense", 0.6, (4,))):
        straps[key] = [y - width, y, metals]
        y -= width + 0.6
    return top_link, straps, ext, bottom_link, y_top, y


def res_array(d, x0, y0):
    """Draws the 24 units and their dummies with the left dummy at x0, bodies from y0 upwards.
    Returns the array's bounding box."""
    unit = d.pcell("rppd", {"w": f"{R_W}u", "l": f"{R_L}u", "b": "0"})
    a_pos = [i for i, c in enumerate(PATTERN) if c == "A"]
    b_pos = [i for i, c in enumerate(PATTERN) if c == "B"]
    c_pos = [i for i, c in enumerate(PATTERN) if c == "C"]
    names = {"A": "R1", "B": "R2hi", "C": "R2lo"}
    units = len(PATTERN) + 2
    top_link, straps, ext, bottom_link, y_top, y_bottom = array_bands(y0)
    pad_top = (y0 + 30.68, y0 + 30.98)
    pad_bottom = (y0 - 0.43, y0 - 0.13)

    def left(p):
        return x0 + (p + 1) * R_PITCH

    for n in range(units):
        d.top.insert(db.DCellInstArray(unit.cell_index(),
                                       db.DCplxTrans(1, 0, False, db.DVector(x0 + n * R_PITCH, y0))))
    for p, c in enumerate(PATTERN):
        d.units.append(("res", names[c], left(p) + R_W / 2, y0 + R_L / 2))
        for side, pad in (("top", pad_top), ("bottom", pad_bottom)):
            d.pads.append((names[c], p, side, db.DBox(left(p) + 0.02, pad[0], left(p) + 3.98, pad[1])))

    def link(p1, p2, band):
        d.box("Metal1", left(p1) + 0.02, band[0], left(p2) + 3.98, band[1])
        d.array(left(p1) + 0.02, band[0], left(p2) + 3.98, band[1], 1, 2)

    def reach(p, y_end, y_pad, part=None):
        """Metal1 from a pad to y_end, across the pad or over its force or sense part only."""
        x1, x2 = {None: (0.02, 3.98), "force": (0.02, 2.12), "sense": (2.36, 3.98)}[part]
        d.box("Metal1", left(p) + x1, min(y_end, y_pad), left(p) + x2, max(y_end, y_pad))

    spans = {key: [] for key in straps}

    def spur(key, x1, x2, y1, y2):
        """Metal3 from a via array on a pad (y1, y2) to its strap, with a via array there."""
        lo, hi, _ = straps[key]
        d.array(x1, y1, x2, y2, 1, 3)
        d.box("Metal3", x1, min(y1, lo), x2, max(y2, hi))
        d.array(x1, lo, x2, hi, 3, 4)
        spans[key] += [x1, x2]

    # R1: unit j rises if j is even; top links after even units, bottom links after odd ones
    for j in range(len(a_pos)):
        p = a_pos[j]
        if j < len(a_pos) - 1:
            top = j % 2 == 0
            band = top_link if top else bottom_link
            link(p, a_pos[j + 1], band)
            for q in (p, a_pos[j + 1]):
                y_end, y_pad = (band[1], pad_top[0]) if top else (band[0], pad_bottom[1])
                reach(q, y_end, y_pad)
                y_band = band[0] - 0.2 if top else band[1] + 0.2
                d.array(left(q) + 0.02, min(y_band, y_pad), left(q) + 3.98, max(y_band, y_pad), 1,
                        2 if top else 3)
                d.box("Metal2", left(q) + 0.02, min(y_end, y_pad), left(q) + 3.98, max(y_end, y_pad))

    # R1's ends: vset at the first unit's bottom pad, the return into the return sense strap.
    # Where a pad has a force and a sense tap, each stands on its own extension, and the two meet
    # only at the pad.
    first, last = a_pos[0], a_pos[-1]
    reach(first, bottom_link[0], pad_bottom[1], "force")
    reach(first, bottom_link[0], pad_bottom[1], "sense")
    lo, hi, _ = straps["rgnd.sense"]
    reach(last, lo, pad_bottom[1])
    d.array(left(last) + 0.02, lo, left(last) + 3.98, pad_bottom[1], 1, 3)
    d.array(left(last) + 0.02, lo, left(last) + 3.98, hi, 3, 4)
    spans["rgnd.sense"] += [left(last) + 0.02, left(last) + 3.98]

    # R2hi: force and sense at the top pads, return and its sense at the bottom pads
    for p in b_pos:
        spur("r2hi.force", left(p) + 0.2, left(p) + 2.0, pad_top[0] + 0.03, pad_top[1] - 0.03)
        spur("r2hi.sense", left(p) + 2.4, left(p) + 3.8, pad_top[0] + 0.03, pad_top[1] - 0.03)
        reach(p, ext, pad_bottom[1], "force")
        reach(p, ext, pad_bottom[1], "sense")
        spur("rgnd", left(p) + 0.2, left(p) + 2.0, ext, pad_bottom[1])
        spur("rgnd.sense", left(p) + 2.4, left(p) + 3.8, ext, pad_bottom[1])

    # R2lo: two series pairs turning at the top, force and sense at the first unit's bottom pad
    for p1, p2 in ((c_pos[0], c_pos[1]), (c_pos[3], c_pos[2])):
        if any(a_pos[j] < p2 and a_pos[j + 1] > p1 for j in range(0, len(a_pos) - 1, 2)):
            raise ValueError(f"R2lo's units {p1} and {p2} lie under one of R1's top links")
        link(p1, p2, top_link)
        for q in (p1, p2):
            reach(q, top_link[1], pad_top[0])
        reach(p1, ext, pad_bottom[1], "force")
        reach(p1, ext, pad_bottom[1], "sense")
        reach(p2, ext, pad_bottom[1])
        spur("r2lo.force", left(p1) + 0.2, left(p1) + 2.0, ext, pad_bottom[1])
        spur("r2lo.sense", left(p1) + 2.4, left(p1) + 3.8, ext, pad_bottom[1])
        spur("rgnd", left(p2) + 0.2, left(p2) + 2.0, ext, pad_bottom[1])

    # dummies: bottom pad on the return, top pad tied down the outer side
    for n, outer in ((0, -1), (units - 1, 1)):
        x = x0 + n * R_PITCH
        spur("rgnd", x + 0.2, x + 2.0, pad_bottom[0] + 0.03, pad_bottom[1] - 0.03)
        xs = x - 0.9 if outer < 0 else x + R_W + 0.4
        d.box("Metal1", xs, pad_bottom[0], xs + 0.5, pad_top[1])
        for pad in (pad_top, pad_bottom):
            d.box("Metal1", min(xs, x + 0.02), pad[0], max(xs + 0.5, x + 3.98), pad[1])

    # straps, Metal4 and Metal5 joined along their length where both are drawn
    x_left = x0 - 3.0
    spans["rgnd"].append(x_left - 2.0)
    for key, (lo, hi, metals) in straps.items():
        x1, x2 = min(spans[key]), max(spans[key])
        for level in metals:
            d.box(METALS[level - 1], x1, lo, x2, hi)
        if len(metals) == 2:
            d.array(x1, lo, x2, hi, 4, 5)
        d.straps[key] = (METALS[metals[-1] - 1], db.DBox(x1, lo, x2, hi))

    # vset: force and sense lines from the first unit's pad extensions, left through the bottom
    # link band, which no link of R1 takes there and which the spurs cross on Metal3
    x_first = left(first)
    for k, net in enumerate(("imir", "vset")):
        y = snap(bottom_link[1] - 1.0 - 2.0 * k)
        xv = x_first + 0.6 + 2.6 * k
        d.array(xv - 0.3, y - 0.2, xv + 0.3, y + 0.2, 1, 2)
        d.box("Metal2", x_left - 3.0, y - 0.2, xv + 0.3, y + 0.2)
        d.request(LOW, x_left - 3.0, x_left - 1.0, [(net, y, 2)])

    # the return to the channel's vss rail, and a substrate tie
    lo, hi, _ = straps["rgnd"]
    xg = x_left - 2.0
    d.array(xg - 0.6, lo, xg + 0.6, hi, 3, 4)
    d.request(LOW, xg, xg, [("vss", snap((lo + hi) / 2), 3)])
    tap(d, "ptap1", x_left - 6.0, y0 + 10.0, 10.0, "vss", LOW)

    # ports at the straps' middles: the 1 mA enters and leaves there, and the sense switches
    # take the sense straps there
    x_mid = x0 + units * R_PITCH / 2
    for key, net in (("r2hi.force", "r2hi"), ("r2hi.sense", "r2hi"), ("rgnd", "vss"),
                     ("r2lo.force", "r2lo"), ("r2lo.sense", "r2lo")):
        layer, box = d.straps[key]
        x = x_mid if key.startswith(("r2hi", "rgnd")) else (box.left + box.right) / 2
        d.label(layer, x, box.center().y, net)
    return db.DBox(x_left - 6.0, y_bottom, x0 + units * R_PITCH + 1.0, y_top)


# --- the core

GM1_A = ("M1A", 20, 4, 2, "g1n", "tail1", "fa")
GM2_A = ("M2A", 2, 20, 1, "g2a", "tail2", "fa")
GM2_B = ("M2B", 2, 20, 1, "g2b", "tail2", "fb")
GM1_B = ("M1B", 20, 4, 2, "vset", "tail1", "fb")
MIR_A = ("MP1", 7.5, 10, 1, "iset", "vdd", "n1")
MIR_B = ("MP2", 7.5, 10, 1, "iset", "vdd", "n2")
SINK_A = ("MNFA", 16, 8, 1, "nb", "vss", "fa")
SINK_B = ("MNFB", 16, 8, 1, "nb", "vss", "fb")
LOAD_A = ("MPLA", 16, 8, 1, "ca", "vdd", "la")
LOAD_B = ("MPLB", 16, 8, 1, "ca", "vdd", "lb")

# rows nearest the channel first
MIRROR_ROWS = ["|DAB|BAD|", "|DBA|ABD|"]
GM1_ROWS = ["|DAB|BAD|", "|DBA|ABD|"]
SINK_ROWS = ["|DAB|BAD|"]
LOAD_ROWS = ["|DAB|BAD|"]
GM2_ROWS = ["|D|", "|A|", "|B|", "|D|"]

# NMOS row under the holding capacitors, nearest the channel, either side of the hold switches
NMOS_LEFT = [
    ("tap",), ("mos", "SAZ", 1, 0.45, 1, "azi", "vset", "g1n"), ("mos", "SIN", 1, 0.45, 1, "azib", "sense", "g1n"),
    ("tap",), ("mos", "MNR", 2, 2, 1, "vref", "vss", "vref"), ("mos", "M6", 10, 1, 2, "o1", "vss", "out"),
    ("tap",),
]
NMOS_RIGHT = [
    ("dummy", 8, 1, 2), ("mos", "MNCA", 8, 1, 2, "nbc", "fa", "ca"),
    ("mos", "MNCB", 8, 1, 2, "nbc", "fb", "o1"), ("dummy", 8, 1, 2), ("tap",),
]
HOLD_N = [("SHN1", 0.5, 0.45, 1, "azs", "g2a", "out"), ("SHN2", 0.5, 0.45, 1, "azs", "g2b", "vref")]
HOLD_P = [("SHP1", 1, 0.4, 1, "azsb", "g2a", "out"), ("SHP2", 1, 0.4, 1, "azsb", "g2b", "vref")]

# PMOS with their own wells (bulk at source): the tail's and the loads' cascodes above the holding
# capacitors, the mirror's beside the loads
LOWER_CASCODES = [
    ("t1c", ("mos", "MPT1C", 10, 1, 2, "pbc", "t1c", "tail1")),
    ("la", ("mos", "MPLCA", 4, 1, 1, "pbc", "la", "ca")),
    ("lb", ("mos", "MPLCB", 4, 1, 1, "pbc", "lb", "o1")),
]
UPPER_CASCODES = [
    ("n1", ("mos", "MP1C", 10, 1, 2, "pbc", "n1", "iset")),
    ("n2", ("mos", "MP2C", 10, 1, 2, "pbc", "n2", "imir")),
]

# bias devices in a vdd well
MISC = [
    ("tap",), ("mos", "MPT2", 2, 2, 1, "pb", "vdd", "tail2"), ("mos", "MPR", 10, 2, 2, "pb", "vdd", "vref"),
    ("mos", "MPT1", 20, 2, 4, "pb", "vdd", "t1c"), ("tap",), ("mos", "MP7", 40, 2, 8, "pb", "vdd", "out"),
    ("tap",),
]

# capacitors: (name, side, top plate, bottom plate)
CH = [("XCH1", 36.5, "g2a", "vss"), ("XCH2", 36.5, "g2b", "vss")]
CC = ("XCC", 57.7, "ccz", "out")
CH_SPACE = 4.0

CHANNEL_TRACKS = 16
PORTS = ["vdd", "iset", "sense", "out", "azs", "azsb", "azi", "azib", "pb", "pbc", "nb", "nbc"]


def cap_tabs(d, x, y_top, side, top_net, bottom_net, x_held, x_via):
    """Tabs on a cap_cmim's top edge (its Metal5 plate from x to x + side + 1.2 ends at y_top): the
    top plate's TopVia1 at x_via and its stub at x_held, the bottom plate's tab at the plate's
    other end with a stub somewhere along it."""
    right = x + side + 1.2
    x1, x2 = (x + 1.0, x + 5.0) if x_via > x + side / 2 else (right - 5.0, right - 1.0)
    d.box("Metal5", x1, y_top - 1.0, x2, y_top + 1.5)
    d.request(LOW, x1 + 0.5, x2 - 0.5, [(bottom_net, y_top + 1.0, 5)])
    d.box("TopMetal1", x_via - 1.0, y_top - 3.0, x_via + 1.0, y_top + 4.0)
    d.stack(x_via, y_top + 3.0, 5, 6)
    d.box("Metal5", min(x_via, x_held) - 0.5, y_top + 2.5, max(x_via, x_held) + 0.5, y_top + 3.5)
    d.request(LOW, x_held, x_held, [(top_net, y_top + 3.0, 5)])


def own_wells(d, devices, x, y, items, mirror, level):
    """PMOS in wells of their own, each with its tie on the left. Returns the x past the last."""
    for bulk, item in items:
        mos = devices.get("pmosHV", *item[2:5])
        left = x
        x = row(d, devices, x + 0.8, y, [("tap",), item], "pmosHV", mirror, level, bulk,
                tap_y=y - 1.0, tap_l=snap(mos.wf + 2.0), reach=REACH)
        well(d, left, y - 1.7, x + 0.8, y + mos.wf + 1.7)
        x += 0.8 + WELL_GAP
    return x - WELL_GAP


def draw_core():
    d = Drawing("core")
    devices = Devices(d)

    # --- lower band: the holding capacitors over the sinks and the small NMOS; their top plates'
    # tabs face each other across the gap above the NMOS hold switches
    side = CH[0][1]
    axis = side + 1.2 + CH_SPACE / 2
    x = 0.0
    for k, (_, side, top_net, bottom_net) in enumerate(CH):
        cap = d.pcell("cmim", {"w": f"{side}u", "l": f"{side}u"})
        d.top.insert(db.DCellInstArray(cap.cell_index(), db.DCplxTrans(1, 0, False, db.DVector(x + 0.6, 0.6))))
        sign = -1 if k == 0 else 1
        cap_tabs(d, x, side + 1.2, side, top_net, bottom_net, snap(axis + sign * 2.5), snap(axis + sign * 4.0))
        x += side + 1.2 + CH_SPACE
    ch_right = x - CH_SPACE

    y_sink = 2.0
    sink_width = 3 * 1.0 + 6 * devices.get("nmosHV", 16, 8, 1).reach + 8 * GAP
    x_sink = matched(d, devices, snap(axis - sink_width / 2), [y_sink], SINK_ROWS,
                     {"A": SINK_A, "B": SINK_B}, "nmosHV", False, LOW, "vss", "sinks")
    y_small = y_sink + 16 + 0.5 + 0.8 + 1.6
    row(d, devices, 2.6, y_small, NMOS_LEFT, "nmosHV", False, LOW, "vss",
        tap_y=y_small - 1.0, tap_l=7.0, reach=REACH)
    _, hold_right = hold_pair(d, devices, axis, y_small, "nmosHV", False, LOW, "vss", HOLD_N)
    x_small = row(d, devices, hold_right + GAP, y_small, NMOS_RIGHT, "nmosHV", False, LOW, "vss",
                  tap_y=y_small - 1.0, tap_l=7.0, reach=REACH)
    nmos_right = max(x_sink, x_small)
    d.box("ThickGateOx", 0.4, y_sink - 1.5, nmos_right + 0.6, y_small + 6.5)

    # the tail's and the loads' cascodes above the capacitors, clear of the hold switches' stubs
    y_well = side + 1.2 + 6.0
    x = own_wells(d, devices, snap(axis + 6.5), y_well, LOWER_CASCODES, False, LOW)
    d.box("ThickGateOx", axis + 6.0, y_well - 2.2, x + 0.5, y_well + 7.2)
    lower_right = max(ch_right, nmos_right, x)

    y_array = 19.5
    y_channel = max(array_bands(y_array)[4], y_well + 10.0) + 1.0

    # --- upper band, its gate bars facing the channel: Gm1, the PMOS hold switches and the mirror
    # nearest the channel, the bias devices, Gm2, the loads and the mirror's cascodes above them
    channel_top = y_channel + 2 * RAIL_W + 1.0 + (CHANNEL_TRACKS - 1) * TRACK_PITCH + TRACK_W
    y_p1 = channel_top + 2.0
    x = 0.5
    top = y_p1

    def block(x, rows, members, bulk, group, y0):
        wf = devices.get("pmosHV", *next(iter(members.values()))[1:4]).wf
        ys = [snap(y0 + k * (wf + 2.6)) for k in range(len(rows))]
        right = matched(d, devices, x + 0.8, ys, rows, members, "pmosHV", True, HIGH, bulk, group)
        well(d, x, y0 - 1.7, right + 0.8, ys[-1] + wf + 1.7)
        return right + 0.8, ys[-1] + wf + 1.7

    x, height = block(x, GM1_ROWS, {"A": GM1_A, "B": GM1_B}, "tail1", "gm1", y_p1)
    top = max(top, height)
    pair_left = x + WELL_GAP
    x_up = snap(pair_left + 0.8 + 8.3)
    _, right = hold_pair(d, devices, x_up, y_p1, "pmosHV", True, HIGH, "vdd", HOLD_P)
    well(d, pair_left, y_p1 - 1.7, right + 0.8, y_p1 + 1.0 + 1.7)
    x, height = block(right + 0.8 + WELL_GAP, MIRROR_ROWS, {"A": MIR_A, "B": MIR_B}, "vdd", "mirror", y_p1)
    top = max(top, height)
    upper_right = x

    y_p3 = snap(top + WELL_GAP + 1.7)
    x = 0.5
    right = row(d, devices, x + 0.8, y_p3, MISC, "pmosHV", True, HIGH, "vdd",
                tap_y=y_p3 - 1.0, tap_l=7.0)
    well(d, x, y_p3 - 1.7, right + 0.8, y_p3 + 5.0 + 1.7)
    x, height = block(right + 0.8 + WELL_GAP, GM2_ROWS, {"A": GM2_A, "B": GM2_B}, "tail2", "gm2", y_p3)
    upper_top = height
    x, height = block(x + WELL_GAP, LOAD_ROWS, {"A": LOAD_A, "B": LOAD_B}, "vdd", "loads", y_p3)
    upper_top = max(upper_top, height)
    x = own_wells(d, devices, x + WELL_GAP, y_p3, UPPER_CASCODES, True, HIGH)
    upper_right = max(upper_right, x)
    d.box("ThickGateOx", 0.0, y_p1 - 2.2, upper_right + 0.5, upper_top + 0.5)

    # Rz upright beside the lower band's devices and clear of the upper hold switches' stubs:
    # ccz at the bottom, o1 at the top
    rz = d.pcell("rppd", {"w": "1u", "l": "30u", "b": "0"})
    x_rz, y_rz = snap(max(lower_right + 3.0, x_up + 4.0)), 20.0
    d.top.insert(db.DCellInstArray(rz.cell_index(), db.DCplxTrans(1, 0, False, db.DVector(x_rz, y_rz))))
    bottom, top_pad = (b.moved(db.DVector(x_rz, y_rz)) for b in d.shapes_of(rz, "Metal1"))
    d.box("Metal1", top_pad.left, top_pad.bottom, x_rz + 2.4, top_pad.top)
    d.request(LOW, x_rz + 0.3, x_rz + 2.2, [("o1", top_pad.center().y, 1)])
    d.box("Metal1", bottom.left, bottom.bottom, x_rz + 2.4, bottom.top)
    d.request(LOW, x_rz + 1.5, x_rz + 2.2, [("ccz", bottom.center().y, 1)])
    lower_right = x_rz + 3.0

    # resistor array beside them
    res_array(d, lower_right + 12.0, y_array)

    # Cc beside the upper band, from the channel's bottom edge; its tabs meet the out and ccz
    # tracks' right ends
    _, side, top_net, bottom_net = CC
    x_cc = snap(upper_right + 4.0)
    cap = d.pcell("cmim", {"w": f"{side}u", "l": f"{side}u"})
    d.top.insert(db.DCellInstArray(cap.cell_index(), db.DCplxTrans(1, 0, False, db.DVector(x_cc + 0.6, y_channel + 0.6))))
    x_out, x_ccz = x_cc - 1.0, x_cc - 3.5
    d.ends = {bottom_net: [x_out], top_net: [x_ccz]}

    d.place_stubs()
    if max(x for net, x, y, level in d.stubs) > x_ccz - 1.5:
        raise ValueError("a stub runs into Cc's tabs")
    d.route(y_channel, CHANNEL_TRACKS, ("g2a", "g2b"), PORTS,
            apart=[(gate, other) for gate in ("azs", "azsb") for other in ("out", "vref")])
    y = d.tracks[bottom_net]
    d.box("Metal5", x_out - 0.3, y - 0.3, x_cc + 1.0, y + 0.3)
    d.stack(x_out, y, 4, 5)
    y = d.tracks[top_net]
    d.box("TopMetal1", x_ccz - 0.9, y - 0.9, x_cc + 3.0, y + 0.9)
    d.stack(x_ccz, y, 5, 6)
    d.stack(x_ccz, y, 4, 5)
    return d


def write_block(draw, name):
    """A block script's command line: the GDS, and its picture if asked."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default=f"build/gds/{name}.gds")
    parser.add_argument("--png", help="also write a picture of the layout")
    args = parser.parse_args()
    d = draw()
    os.makedirs(os.path.dirname(args.gds), exist_ok=True)
    d.layout.write(args.gds)
    if args.png:
        picture(args.gds, args.png)


def main():
    write_block(draw_core, "core")


def picture(gds, png, width=1600):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(tech, "tech/sg13g2.lyp"))
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(5, 5)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main()
