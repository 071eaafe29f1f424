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
STUB_W = 0.4
TRACK_W = 0.4
TRACK_PITCH = 0.9
PAD = 0.4


class Drawing:
    def __init__(self, name="core"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {k: self.layout.layer(*v) for k, v in LAYERS.items()}
        self.tracks = {}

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

    def label(self, layer, x, y, text):
        datatype = 25
        layer_number = LAYERS[layer][0]
        index = self.layout.layer(layer_number, datatype)
        self.top.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def pcell(self, name, params):
        cell = self.layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
        if cell is None:
            raise RuntimeError(f"PCell {name} not found in SG13_dev")
        return cell

    def shapes_of(self, cell, layer):
        region = db.Region(cell.begin_shapes_rec(self.index[layer]))
        return sorted((p.bbox().to_dtype(self.layout.dbu) for p in region.each_merged()), key=lambda b: (b.left, b.bottom))

    # --- channel tracks and stubs
    def track(self, net, y, width=TRACK_W):
        self.tracks[net] = {"y": y, "w": width, "xs": []}

    def stub(self, net, x, y, level):
        """Vertical stub on Metal3 (level 3) or Metal5 (level 5) from a terminal at (x, y) to net's Metal4 track."""
        track = self.tracks[net]
        self.wire(METALS[level - 1], x, y, x, track["y"], STUB_W)
        if level == 3:
            self.stack(x, track["y"], 3, 4)
        else:
            self.stack(x, track["y"], 4, 5)
        track["xs"].append(x)

    def finish_tracks(self):
        for track in self.tracks.values():
            if track["xs"]:
                xs = track["xs"]
                self.wire("Metal4", min(xs), track["y"], max(xs), track["y"], track["w"])


# --- devices

class Mos:
    """A strapped nmosHV or pmosHV: gate bar on Metal1 above the fingers, source bar on Metal1 below,
    drain bar on Metal2 across the middle. Drawn in its own cell; y is mirrored for the upper row."""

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
        gx1, gx2 = fingers[0].left, fingers[-1].right
        drawing.box("GatPoly", gx1, wf + 0.18, gx2, wf + 0.48, c)
        for f in fingers:
            xc = (f.left + f.right) / 2
            drawing.box("GatPoly", f.left, f.top - 0.01, f.right, wf + 0.48, c)
            drawing.box("Cont", xc - 0.08, wf + 0.25, xc + 0.08, wf + 0.41, c)
        xs = [(f.left + f.right) / 2 for f in fingers]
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

    def place(self, x, y, mirror=False, gate=None, source=None, drain=None, level=3):
        """Place at x (left of the active area) and y (active's bottom; its top when mirrored) and run
        stubs from the three bars to the nets' tracks. The bars reach at least 2.4 um, for the stubs."""
        d = self.d
        sign = -1 if mirror else 1
        trans = db.DCplxTrans(1, 0, mirror, db.DVector(x, y))
        d.top.insert(db.DCellInstArray(self.cell.cell_index(), trans))
        x_end = max(self.width, 2.4)

        def bar(layer, b):
            y0 = y + sign * (b[1] + b[3]) / 2
            h = abs(b[3] - b[1]) / 2
            d.box(layer, x + min(b[0], 0), y0 - h, x + max(b[2], x_end), y0 + h)
            return y0

        yg = bar("Metal1", self.gate_bar)
        ys = bar("Metal1", self.source_bar)
        yd = bar("Metal2", self.drain_bar)
        # source and drain stubs kept apart by the gate's, so that a held node never runs
        # beside its switch's other side
        terminals = [(source, ys, 1), (gate, yg, 1), (drain, yd, 2)]
        for (net, y0, low), offset in zip(terminals, (0.4, 1.2, 2.0)):
            if net is None:
                continue
            xs = x + offset
            d.stack(xs, y0, low, level, pads=False)
            d.box(METALS[low - 1], xs - 0.2, y0 - 0.15, xs + 0.2, y0 + 0.15)
            d.stub(net, xs, y0, level)
        return x + x_end


def tap(d, kind, x, y, net, level=3, w=1.0, l=1.0):
    cell = d.pcell(kind, {"w": f"{w}u", "l": f"{l}u"})
    d.top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, 0, False, db.DVector(x, y))))
    d.stack(x + w / 2, y + l / 2, 1, level, pads=False)
    d.box("Metal2", x + w / 2 - 0.2, y + l / 2 - 0.2, x + w / 2 + 0.2, y + l / 2 + 0.2)
    d.stub(net, x + w / 2, y + l / 2, level)
    return x + w


# --- resistor array
# R1 (A), R2hi (B) and R2lo (C) units, mirror-symmetric about the centre, a
# dummy at each end. R2lo's series pairs sit side by side, so that every link
# of R1 and R2lo is a Metal1 line with no via in series.
HALF = "ABABACCBABAB"
PATTERN = HALF + HALF[::-1]
R_W, R_L, R_PITCH = 4.0, 30.55, 5.0


def stack_array(d, x1, y1, x2, y2, low, high):
    """Via stack from metal level low to high filling the box (x1, y1)-(x2, y2) with cuts."""
    for level in range(low, high + 1):
        d.box(METALS[level - 1], x1, y1, x2, y2)
    for level in range(low, high):
        nx = max(1, int((x2 - x1 - 0.1 - 0.19) / 0.48) + 1)
        ny = max(1, int((y2 - y1 - 0.1 - 0.19) / 0.48) + 1)
        x0 = (x1 + x2) / 2 - (nx - 1) * 0.48 / 2
        y0 = (y1 + y2) / 2 - (ny - 1) * 0.48 / 2
        for i in range(nx):
            for j in range(ny):
                d.box(CUTS[level - 1], x0 + i * 0.48 - 0.095, y0 + j * 0.48 - 0.095,
                      x0 + i * 0.48 + 0.095, y0 + j * 0.48 + 0.095)


def force_spur(d, key, x1, x2, y_pad):
    """A wide Metal3 spur from an rppd end (via rows on the pad) to its net's track (via array)."""
    track = d.tracks[key]
    stack_array(d, x1, y_pad - 0.15, x2, y_pad + 0.15, 1, 3)
    d.box("Metal3", x1, min(y_pad, track["y"]) - 0.15, x2, max(y_pad, track["y"]) + 0.15)
    h = track["w"] / 2
    stack_array(d, x1, track["y"] - h, x2, track["y"] + h, 3, 4)
    track["xs"] += [x1, x2]


def res_array(d, x0, y0):
    """Draws the 24 units and their dummies with the left dummy at x0, bodies from y0 upwards.
    Track keys: top band r2hi.force, r2hi.sense, vset.force, vset.sense, rgnd.top; bottom band
    rgnd, rgnd.sense, r2lo.force, r2lo.sense. Returns the x past the array's right end."""
    unit = d.pcell("rppd", {"w": f"{R_W}u", "l": f"{R_L}u", "b": "0"})
    a_pos = [i for i, c in enumerate(PATTERN) if c == "A"]
    b_pos = [i for i, c in enumerate(PATTERN) if c == "B"]
    c_pos = [i for i, c in enumerate(PATTERN) if c == "C"]
    units = len(PATTERN) + 2
    y_top, y_bottom = y0 + R_L + 0.28, y0 - 0.28

    def left(p):
        return x0 + (p + 1) * R_PITCH

    # tracks
    y = y_top + 3.5
    for key, width in (("r2hi.force", 3.0), ("r2hi.sense", TRACK_W), ("vset.force", TRACK_W),
                       ("vset.sense", TRACK_W), ("rgnd.top", TRACK_W)):
        d.track(key, y + width / 2, width)
        y += width + 0.6
    y = y_bottom - 3.5
    for key, width in (("rgnd", 3.0), ("rgnd.sense", 2.0), ("r2lo.force", 1.0), ("r2lo.sense", TRACK_W)):
        d.track(key, y - width / 2, width)
        y -= width + 0.6

    for n in range(units):
        d.top.insert(db.DCellInstArray(unit.cell_index(), db.DCplxTrans(1, 0, False, db.DVector(x0 + n * R_PITCH, y0))))

    # links: Metal1 lines just outside the pad rows
    def link(p1, p2, top):
        y_pad = y_top if top else y_bottom
        y_line = y_pad + (1.8 if top else -1.8)
        for p in (p1, p2):
            d.box("Metal1", left(p) + 0.5, min(y_pad, y_line), left(p) + 3.5, max(y_pad, y_line))
        d.box("Metal1", left(p1) + 0.5, y_line - 1.0, left(p2) + 3.5, y_line + 1.0)

    # R1: ten units in series, vset at the first unit's top (Kelvin: the mirror's current and the
    # amplifier's tap meet at the pad), return at the last unit's top
    for j in range(len(a_pos) - 1):
        link(a_pos[j], a_pos[j + 1], top=j % 2 == 1)
    first = left(a_pos[0])
    d.stack(first + 1.0, y_top, 1, 3, pads=False)
    d.stub("vset.force", first + 1.0, y_top, 3)
    d.stack(first + 3.0, y_top, 1, 3, pads=False)
    d.stub("vset.sense", first + 3.0, y_top, 3)

    # R2hi: force and sense at the top, return and its sense at the bottom
    for p in b_pos:
        force_spur(d, "r2hi.force", left(p) + 0.2, left(p) + 2.6, y_top)
        force_spur(d, "rgnd", left(p) + 0.2, left(p) + 2.6, y_bottom)
        for key, y_pad in (("r2hi.sense", y_top), ("rgnd.sense", y_bottom)):
            d.stack(left(p) + 3.4, y_pad, 1, 3, pads=False)
            d.stub(key, left(p) + 3.4, y_pad, 3)

    # R2lo: two series pairs, turning at the top
    for p1, p2 in ((c_pos[0], c_pos[1]), (c_pos[3], c_pos[2])):
        link(p1, p2, top=True)
        force_spur(d, "r2lo.force", left(p1) + 0.2, left(p1) + 2.6, y_bottom)
        d.stack(left(p1) + 3.4, y_bottom, 1, 3, pads=False)
        d.stub("r2lo.sense", left(p1) + 3.4, y_bottom, 3)
        force_spur(d, "rgnd", left(p2) + 0.2, left(p2) + 2.6, y_bottom)

    # dummies: both ends on the rail
    for n in (0, units - 1):
        x = x0 + n * R_PITCH
        for key, y_pad in (("rgnd.top", y_top), ("rgnd", y_bottom)):
            d.stack(x + 2.0, y_pad, 1, 3, pads=False)
            d.stub(key, x + 2.0, y_pad, 3)

    # R1's return: Metal1 from the last unit's top, past the right dummy, down to the average
    # of R2hi's return pads (rgnd.sense), so that R1 and R2 share one return
    last = left(a_pos[-1])
    x_r = x0 + units * R_PITCH + 0.5
    y_line = y_top + 1.8
    d.box("Metal1", last + 0.5, y_top, last + 3.5, y_line + 1.0)
    d.box("Metal1", last + 0.5, y_line - 1.0, x_r + 3.0, y_line + 1.0)
    sense = d.tracks["rgnd.sense"]
    d.box("Metal1", x_r, sense["y"] - 1.0, x_r + 3.0, y_line + 1.0)
    stack_array(d, x_r, sense["y"] - 1.0, x_r + 3.0, sense["y"] + 1.0, 1, 4)
    sense["xs"] += [x_r, x_r + 3.0]

    # substrate tie beside the left dummy
    tap(d, "ptap1", x0 - 2.5, y0 + R_L / 2, "rgnd")
    return x_r + 5.5


# --- the core

# channel tracks, bottom to top; the shields are vss
CHANNEL = ["vss", "nb", "nbc", "fa", "fb", "ca", "o1", "g1n", "azi", "azib", "azs", "azsb", "sense",
           "vset", "imir", "iset", "out", "vref", "shield1", "g2a", "shield2", "g2b", "shield3", "ccz",
           "n1", "n2", "t1c", "tail1", "tail2", "la", "lb", "pb", "pbc", "vdd"]
WIDE = {"vss": 2.0, "vdd": 2.0}
PORTS = ["vdd", "iset", "sense", "out", "azs", "azsb", "azi", "azib", "pb", "pbc", "nb", "nbc"]
GAP = 1.2
WELL_GAP = 4.0

# NMOS row: (name, w, l, ng, gate, source, drain); "tap" is a substrate tie
NMOS_ROW = [
    "tap",
    ("MNFA", 16, 8, 1, "nb", "vss", "fa"), ("MNFB", 16, 8, 1, "nb", "vss", "fb"),
    "tap",
    ("MNFB", 16, 8, 1, "nb", "vss", "fb"), ("MNFA", 16, 8, 1, "nb", "vss", "fa"),
    "tap",
    ("MNCA", 8, 1, 2, "nbc", "fa", "ca"), ("MNCB", 8, 1, 2, "nbc", "fb", "o1"),
    ("SAZ", 1, 0.45, 1, "azi", "vset", "g1n"), ("SIN", 1, 0.45, 1, "azib", "sense", "g1n"),
    "tap",
    ("MNR", 2, 2, 1, "vref", "vss", "vref"), ("M6", 10, 1, 2, "o1", "vss", "out"),
    ("SHN1", 0.5, 0.45, 1, "azs", "g2a", "out"), ("SHN2", 0.5, 0.45, 1, "azs", "g2b", "vref"),
    "tap",
]

# PMOS wells: (bulk, devices); a well's tie goes at each end and at each "tap"
MP_A = ("MP1", 10, 8, 1, "iset", "vdd", "n1")
MP_B = ("MP2", 10, 8, 1, "iset", "vdd", "n2")
ML_A = ("MPLA", 16, 8, 1, "ca", "vdd", "la")
ML_B = ("MPLB", 16, 8, 1, "ca", "vdd", "lb")
M1_A = ("M1A", 20, 4, 2, "g1n", "tail1", "fa")
M1_B = ("M1B", 20, 4, 2, "vset", "tail1", "fb")
PMOS_WELLS = [
    ("n1", [("MP1C", 10, 1, 2, "pbc", "n1", "iset")]),
    ("vdd", [MP_A, MP_B, "tap", MP_A, MP_B, "tap", MP_A, MP_B, "tap",
             ("MPT1", 20, 2, 4, "pb", "vdd", "t1c"), ("MPT2", 2, 2, 1, "pb", "vdd", "tail2"),
             ("MPR", 10, 2, 2, "pb", "vdd", "vref"), "tap", ("MP7", 40, 2, 8, "pb", "vdd", "out"),
             ("SHP1", 1, 0.4, 1, "azsb", "g2a", "out"), ("SHP2", 1, 0.4, 1, "azsb", "g2b", "vref"),
             "tap", ML_A, ML_B, "tap", ML_B, ML_A]),
    ("n2", [("MP2C", 10, 1, 2, "pbc", "n2", "imir")]),
    ("t1c", [("MPT1C", 10, 1, 2, "pbc", "t1c", "tail1")]),
    ("tail1", [M1_A, M1_B, "tap", M1_B, M1_A, "tap", M1_A, M1_B, "tap", M1_B, M1_A]),
    ("tail2", [("M2A", 2, 20, 1, "g2a", "tail2", "fa"), "tap", ("M2B", 2, 20, 1, "g2b", "tail2", "fb")]),
    ("la", [("MPLCA", 4, 1, 1, "pbc", "la", "ca")]),
    ("lb", [("MPLCB", 4, 1, 1, "pbc", "lb", "o1")]),
]

# Cc, then the holding capacitors side by side with the same space to their
# other neighbours: (name, side, top plate, bottom plate, space to the next)
CAPS = [("XCC", 57.7, "ccz", "out", 10.0), ("XCH1", 36.5, "g2a", "vss", 4.0), ("XCH2", 36.5, "g2b", "vss", 10.0)]


def device(d, cache, spec, kind):
    name, w, l, ng = spec[:4]
    key = (kind, w, l, ng)
    if key not in cache:
        cache[key] = Mos(d, kind, w, l, ng, f"{kind}_w{w}_l{l}_ng{ng}".replace(".", "p"))
    return cache[key]


def draw_core():
    d = Drawing("core")
    cache = {}

    # vertical plan: bottom band (NMOS row, array, Rz, capacitors), channel, PMOS row
    y_array = 13.0
    y_nmos = 13.0
    y_channel = y_array + R_L + 16.5
    y = y_channel
    for net in CHANNEL:
        width = WIDE.get(net, TRACK_W)
        d.track(net, y + width / 2, width)
        y += width + (0.6 if net in WIDE else TRACK_PITCH - TRACK_W)
    y_pmos = y + 2.0
    x_left = -6.0

    # NMOS row
    x = 0.0
    for spec in NMOS_ROW:
        if spec == "tap":
            x = tap(d, "ptap1", x, y_nmos, "vss", l=8.0) + GAP
            continue
        mos = device(d, cache, spec, "nmosHV")
        x = mos.place(x, y_nmos, gate=spec[4], source=spec[5], drain=spec[6], level=3) + GAP
    nmos_end = x
    d.box("ThickGateOx", -0.6, y_nmos - 1.2, nmos_end - GAP + 0.6, y_nmos + 17.5)

    # resistor array, its return star and the links to the channel
    main_tracks = d.tracks
    d.tracks = {}
    x_array = nmos_end + 6.0
    x = res_array(d, x_array, y_array)
    array_tracks = d.tracks
    d.tracks = main_tracks
    d.tracks.update(array_tracks)
    xl = x_array - 5.0
    for key in ("rgnd.top", "rgnd"):
        d.stack(xl, d.tracks[key]["y"], 3, 4)
        d.tracks[key]["xs"].append(xl)
    d.wire("Metal3", xl, d.tracks["rgnd.top"]["y"], xl, d.tracks["rgnd"]["y"], STUB_W)
    for key, net in (("vset.sense", "vset"), ("vset.force", "imir"), ("rgnd", "vss")):
        d.stack(x, d.tracks[key]["y"], 3, 4)
        d.tracks[key]["xs"].append(x)
        d.stub(net, x, d.tracks[key]["y"], 3)
        x += 1.2
    x += 3.0

    # Rz: o1 at the top, ccz at the bottom
    rz = d.pcell("rppd", {"w": "1u", "l": "30u", "b": "0"})
    d.top.insert(db.DCellInstArray(rz.cell_index(), db.DCplxTrans(1, 0, False, db.DVector(x, y_array))))
    d.stack(x + 0.5, y_array + 30.28, 1, 3, pads=False)
    d.stub("o1", x + 0.5, y_array + 30.28, 3)
    d.box("Metal1", x + 0.02, y_array - 0.43, x + 2.2, y_array - 0.13)
    d.box("Metal1", x + 1.8, y_array - 0.43, x + 2.2, y_array - 0.03)
    d.stack(x + 2.0, y_array - 0.23, 1, 3, pads=False)
    d.stub("ccz", x + 2.0, y_array - 0.23, 3)
    tap(d, "ptap1", x + 3.5, y_array + 15.0, "vss")
    x += 8.0

    # capacitors: plates' tops level, tabs up to the channel
    y_cap_top = y_channel - 6.0
    for name, side, top_net, bottom_net, space in CAPS:
        cap = d.pcell("cmim", {"w": f"{side}u", "l": f"{side}u"})
        d.top.insert(db.DCellInstArray(cap.cell_index(),
                                       db.DCplxTrans(1, 0, False, db.DVector(x + 0.6, y_cap_top - side - 0.6))))
        xb, xt = x + 1.5, x + side - 1.0
        d.box("Metal5", xb - 0.5, y_cap_top - 1.0, xb + 0.5, y_cap_top + 1.5)
        d.stack(xb, y_cap_top + 1.0, 3, 5)
        d.stub(bottom_net, xb, y_cap_top + 1.0, 3)
        d.box("TopMetal1", xt - 1.0, y_cap_top - 3.0, xt + 1.0, y_cap_top + 4.0)
        d.stack(xt, y_cap_top + 3.0, 5, 6)
        d.stack(xt, y_cap_top + 3.0, 3, 5)
        d.stub(top_net, xt, y_cap_top + 3.0, 3)
        x += side + 1.2 + space

    # PMOS row, mirrored so that the gates face the channel
    x = 0.0
    for bulk, specs in PMOS_WELLS:
        start = x
        x = tap(d, "ntap1", x + 1.0, y_pmos + 2.0, bulk, level=5, l=8.0) + GAP
        height = 0.0
        for spec in specs:
            if spec == "tap":
                x = tap(d, "ntap1", x, y_pmos + 2.0, bulk, level=5, l=8.0) + GAP
                continue
            mos = device(d, cache, spec, "pmosHV")
            height = max(height, mos.wf)
            x = mos.place(x, y_pmos + 0.6 + mos.wf, mirror=True, gate=spec[4], source=spec[5],
                          drain=spec[6], level=5) + GAP
        if "tap" in specs:
            x = tap(d, "ntap1", x, y_pmos + 2.0, bulk, level=5, l=8.0) + GAP
        d.box("NWell", start, y_pmos - 0.6, x + 1.0 - GAP, y_pmos + max(height, 10.0) + 2.0)
        x += 1.0 + WELL_GAP
    d.box("ThickGateOx", -0.6, y_pmos - 1.2, x - WELL_GAP, y_pmos + 19.0)

    # held nodes: vss shields on both sides of g2a and of g2b, so that both see the same neighbours
    span = d.tracks["g2a"]["xs"] + d.tracks["g2b"]["xs"]
    for k, key in enumerate(("shield1", "shield2", "shield3")):
        t = d.tracks[key]
        x_shield = x_left + 2.0 + 0.8 * k
        t["xs"] += [min(span), max(span), x_shield]
        d.stack(x_shield, t["y"], 3, 4)
        d.stack(x_shield, d.tracks["vss"]["y"], 3, 4)
        d.wire("Metal3", x_shield, d.tracks["vss"]["y"], x_shield, t["y"], STUB_W)
    d.tracks["vss"]["xs"].append(x_left + 2.0)

    # tracks, ports
    d.finish_tracks()
    for net in PORTS:
        t = d.tracks[net]
        d.wire("Metal4", x_left, t["y"], min(t["xs"]), t["y"], t["w"])
        d.label("Metal4", x_left + 0.2, t["y"], net)
    for key, net in (("r2hi.force", "r2hi"), ("r2hi.sense", "r2hi"), ("r2lo.force", "r2lo"),
                     ("r2lo.sense", "r2lo"), ("rgnd", "vss")):
        t = d.tracks[key]
        d.label("Metal4", min(t["xs"]) + 0.2, t["y"], net)
    return d


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/gds/core.gds")
    parser.add_argument("--png", help="also write a picture of the layout")
    args = parser.parse_args()
    d = draw_core()
    os.makedirs(os.path.dirname(args.gds), exist_ok=True)
    d.layout.write(args.gds)
    if args.png:
        picture(args.gds, args.png)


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
