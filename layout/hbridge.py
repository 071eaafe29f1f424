"""The electrode's H-bridge (cells/hbridge.sp): four hv switches in double rings and their drivers."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import klayout.db as db  # noqa: E402
from core import Devices, Drawing, poly_bar, snap, write_block  # noqa: E402

# force path: strips, bars and straps on Metal1 to Metal3 (um)
STRIP_W = 0.5
BAR_H = 2.0
BAR_GAP = 1.0
CUT, CUT_PITCH, CUT_MARGIN = 0.19, 0.48, 0.12
RING_W = 1.0
RING_GAP = 2.6
WELL_MARGIN = 0.7
# the outer ring of the other type: an N-well ring outside an NMOS's substrate ring, a
# substrate ring outside a PMOS's well, this far from the inner ring's well or tie
OUTER_GAP = 1.6
OUTER = RING_W + WELL_MARGIN + OUTER_GAP
WIRE_W = 0.3

# SP1, SP2 and SN1, SN2 of the schematic
TOP = ("pmosHV", 64, 0.4, 8)
BOTTOM = ("nmosHV", 32, 0.45, 4)

# driver columns: (name, nmos (w, l), pmos (w, l)), left to right
COLUMNS = [("n", (4, 0.45), (1.5, 0.4)), ("a", (1, 0.45), (0.3, 8)), ("b", (4, 0.45), (0.5, 2.4))]


def cuts(d, cell, level, x1, y1, x2, y2):
    """Via array between metal level and level + 1 over a box."""
    name = ["Via1", "Via2", "Via3", "Via4"][level - 1]
    nx = max(1, int((x2 - x1 - 2 * CUT_MARGIN - CUT) / CUT_PITCH) + 1)
    ny = max(1, int((y2 - y1 - 2 * CUT_MARGIN - CUT) / CUT_PITCH) + 1)
    x0 = snap((x1 + x2) / 2 - (nx - 1) * CUT_PITCH / 2)
    y0 = snap((y1 + y2) / 2 - (ny - 1) * CUT_PITCH / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = x0 + i * CUT_PITCH, y0 + j * CUT_PITCH
            d.box(name, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2, cell)
    return nx * ny


def plates(d, cell, low, high, x1, y1, x2, y2):
    """Metal from level low to high over a box, joined by via arrays."""
    for level in range(low, high + 1):
        d.box(["Metal1", "Metal2", "Metal3"][level - 1], x1, y1, x2, y2, cell)
    return [cuts(d, cell, level, x1, y1, x2, y2) for level in range(low, high)]


def ring(d, cell, kind, x1, y1, x2, y2):
    """A closed tie ring of four 1 um wide taps around the box (x1, y1)-(x2, y2), Metal1 all round."""
    w = RING_W
    pieces = [(x1 - w, y1 - w, x2 + w, y1), (x1 - w, y2, x2 + w, y2 + w),
              (x1 - w, y1, x1, y2), (x2, y1, x2 + w, y2)]
    for a, b, c, e in pieces:
        tap = d.pcell(kind, {"w": f"{snap(c - a)}u", "l": f"{snap(e - b)}u"})
        cell.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(db.DVector(a, b))))
    inner = 0.08
    d.box("Metal1", x1 - w + inner, y1 - w + inner, x2 + w - inner, y1 - inner, cell)
    d.box("Metal1", x1 - w + inner, y2 + inner, x2 + w - inner, y2 + w - inner, cell)
    d.box("Metal1", x1 - w + inner, y1 - w + inner, x1 - inner, y2 + w - inner, cell)
    d.box("Metal1", x2 + inner, y1 - w + inner, x2 + w - inner, y2 + w - inner, cell)


class Switch:
    """One hv switch in its own tie ring, drawn from the active's bottom left corner: source bar
    below, gate bar and drain bar above, the source and drain straps leaving the ring downwards and
    upwards on Metal2 and Metal3, the gate on Metal2 to the left."""

    def __init__(self, d, kind, w, l, ng, name):
        self.cell = d.layout.create_cell(name)
        c = self.cell
        pcell = d.pcell(kind, {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)})
        c.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))
        strips = d.shapes_of(pcell, "Metal1")
        fingers = d.shapes_of(pcell, "GatPoly")
        active = d.shapes_of(pcell, "Activ")[0]
        self.active = active
        wf, right = active.top, active.right
        left, far = -0.1, right + 0.1
        self.vias = {}

        # strips widened to 0.5 um and doubled on Metal2 and Metal3: 0.5 mA a strip at 2 mA;
        # sources reach the bar below, drains the bar above over the gate bar
        for k, s in enumerate(strips):
            xc = (s.left + s.right) / 2
            x1, x2 = xc - STRIP_W / 2, xc + STRIP_W / 2
            if k % 2 == 0:
                plates(d, c, 1, 3, x1, -BAR_GAP, x2, wf)
            else:
                d.box("Metal1", x1, 0, x2, wf, c)
                for layer in ("Metal2", "Metal3"):
                    d.box(layer, x1, 0, x2, wf + BAR_GAP, c)
                for level in (1, 2):
                    cuts(d, c, level, x1, 0.15, x2, wf - 0.15)

        # source bar and strap
        self.source_bar = (left, -BAR_GAP - BAR_H, far, -BAR_GAP)
        self.vias["source"] = plates(d, c, 1, 3, *self.source_bar)
        self.ring_box = (-RING_GAP, -BAR_GAP - BAR_H - 1.0, right + 1.0, wf + BAR_GAP + BAR_H + 1.0)
        x1, y1, x2, y2 = self.ring_box
        self.outer_box = (x1 - OUTER, y1 - OUTER, x2 + OUTER, y2 + OUTER)
        bottom = self.outer_box[1] - RING_W - WELL_MARGIN
        self.vias["source_strap"] = plates(d, c, 2, 3, left, bottom, far, -BAR_GAP - BAR_H)

        # gate bar above the fingers, out on Metal2 to the left
        xs = poly_bar(d, c, fingers, wf)
        self.gate_y = wf + 0.35
        d.box("Metal1", -1.6, wf + 0.20, xs[-1] + 0.13, wf + 0.50, c)
        d.stack(-1.3, self.gate_y, 1, 2, c)
        self.gate_x = self.outer_box[0] - RING_W - WELL_MARGIN - 0.9
        d.wire("Metal2", self.gate_x, self.gate_y, -1.3, self.gate_y, WIRE_W, c)

        # drain bar and strap
        self.drain_bar = (left, wf + BAR_GAP, far, wf + BAR_GAP + BAR_H)
        self.vias["drain"] = plates(d, c, 2, 3, *self.drain_bar)
        self.top = self.outer_box[3] + RING_W + WELL_MARGIN
        self.vias["drain_strap"] = plates(d, c, 2, 3, left, wf + BAR_GAP + BAR_H, far, self.top)
        self.bottom = bottom
        self.left, self.right = left, far


def well_ring(d, cell, x1, y1, x2, y2):
    """N-well under an ntap ring around the box, WELL_MARGIN beyond the ring on both sides."""
    m, w = WELL_MARGIN, RING_W
    for a, b, c, e in ((x1 - w - m, y1 - w - m, x2 + w + m, y1 + m), (x1 - w - m, y2 - m, x2 + w + m, y2 + w + m),
                       (x1 - w - m, y1 - w - m, x1 + m, y2 + w + m), (x2 - m, y1 - w - m, x2 + w + m, y2 + w + m)):
        d.box("NWell", a, b, c, e, cell)


def draw_switch(d, kind, w, l, ng, name):
    sw = Switch(d, kind, w, l, ng, name)
    c = sw.cell
    x1, y1, x2, y2 = sw.ring_box
    if kind == "pmosHV":
        ring(d, c, "ntap1", x1, y1, x2, y2)
        m = WELL_MARGIN
        d.box("NWell", x1 - RING_W - m, y1 - RING_W - m, x2 + RING_W + m, y2 + RING_W + m, c)
        # the ring's side under the source strap joins vdd
        cuts(d, c, 1, sw.left, y1 - RING_W + 0.1, sw.right, y1 - 0.1)
        ring(d, c, "ptap1", *sw.outer_box)
    else:
        ring(d, c, "ptap1", x1, y1, x2, y2)
        ring(d, c, "ntap1", *sw.outer_box)
        well_ring(d, c, *sw.outer_box)
    return sw


class Column:
    """One inverter of a driver: NMOS on the vss rail, PMOS under the vdd rail, gates joined on a
    Metal1 link and drains on a Metal3 link."""

    def __init__(self, devices, nmos, pmos):
        self.n = devices.get("nmosHV", nmos[0], nmos[1], 1)
        self.p = devices.get("pmosHV", pmos[0], pmos[1], 1)
        self.width = max(self.n.width, self.p.width) + 1.6

    def place(self, d, cell, x, y_n, y_p):
        n, p = self.n, self.p
        cell.insert(db.DCellInstArray(n.cell.cell_index(), db.DCplxTrans(1, 0, False, db.DVector(x, y_n))))
        # A PMOS much longer than its NMOS is flipped, so that its drain lies beside the NMOS's
        # drain: the first inverter's output is the slow node of the tops' turn-on.
        flip = p.width > n.width + 2.0
        if flip:
            p_trans = db.DCplxTrans(1, 180, False, db.DVector(x + p.width, y_p))
        else:
            p_trans = db.DCplxTrans(1, 0, True, db.DVector(x, y_p))
        cell.insert(db.DCellInstArray(p.cell.cell_index(), p_trans))
        self.gate_x = snap(x + (n.gate_bar[0] + n.gate_bar[2]) / 2)
        n_drain = (n.drain_bar[0] + n.drain_bar[2]) / 2
        self.drain_x = snap(x + n_drain + 0.6) if flip else snap(x + self.width - 0.8)

        def across(bar):
            return (p.width - bar[2], p.width - bar[0]) if flip else (bar[0], bar[2])

        # gate bars and their link
        yn = y_n + (n.gate_bar[1] + n.gate_bar[3]) / 2
        yp = y_p - (p.gate_bar[1] + p.gate_bar[3]) / 2
        d.box("Metal1", x + n.gate_bar[0], yn - 0.15, x + n.gate_bar[2], yn + 0.15, cell)
        g0, g1 = across(p.gate_bar)
        d.box("Metal1", min(x + g0, self.gate_x - 0.15), yp - 0.15, max(x + g1, self.gate_x + 0.15), yp + 0.15, cell)
        d.wire("Metal1", self.gate_x, yn, self.gate_x, yp, WIRE_W, cell)

        # drains to the Metal3 link
        dn = (x + (n.drain_bar[0] + n.drain_bar[2]) / 2, y_n + (n.drain_bar[1] + n.drain_bar[3]) / 2)
        dp = (x + sum(across(p.drain_bar)) / 2, y_p - (p.drain_bar[1] + p.drain_bar[3]) / 2)
        for xd, yd in (dn, dp):
            d.box("Metal1", xd - 0.25, yd - 0.145, xd + 0.25, yd + 0.145, cell)
            d.wire("Metal2", xd, yd, self.drain_x, yd, WIRE_W, cell)
            d.stack(self.drain_x, yd, 2, 3, cell)
        d.wire("Metal3", self.drain_x, dn[1], self.drain_x, dp[1], WIRE_W, cell)
        self.drain_top = dp[1]
        self.pmos_bottom = y_p - p.wf
        return x + self.width + 0.8


# --- one half: drivers, then the top over the bottom switch; the other half is its mirror image
AXIS_GAP = 1.5
Y_VSS, RAIL_H = 0.0, 2.0
RING_SPACE = 3.5
LINE_Y = {"bottom_in": 8.0, "top_in": 9.0, "link": 10.0}
DRIVER_GAP = 6.5


def draw_half(d, top_sw, bottom_sw):
    cell = d.layout.create_cell("half")
    x_dev = -(top_sw.outer_box[2] + RING_W + AXIS_GAP)

    # bottom switch on the vss rail, top switch mirrored above it
    extent = RING_W + WELL_MARGIN
    y_n = Y_VSS + RAIL_H + 0.5 - bottom_sw.outer_box[1] + extent
    cell.insert(db.DCellInstArray(bottom_sw.cell.cell_index(), db.DTrans(db.DVector(x_dev, y_n))))
    y_p = y_n + bottom_sw.outer_box[3] + extent + RING_SPACE + top_sw.outer_box[3] + RING_W
    cell.insert(db.DCellInstArray(top_sw.cell.cell_index(), db.DCplxTrans(1, 0, True, db.DVector(x_dev, y_p))))
    y_vdd = y_p - top_sw.bottom
    gates = {"gn": y_n + bottom_sw.gate_y, "gp": y_p - top_sw.gate_y}

    # electrode strap between the drain straps
    e_box = (x_dev + bottom_sw.left, y_n + bottom_sw.top, x_dev + bottom_sw.right, y_p - top_sw.top)
    e_vias = plates(d, cell, 2, 3, *e_box)

    # driver columns, ending 3 um left of the gates' exits
    devices = Devices(d)
    columns = {name: Column(devices, nmos, pmos) for name, nmos, pmos in COLUMNS}
    x_right = x_dev + top_sw.gate_x - 0.5 - 3.0
    x_left = snap(x_right - sum(c.width + 0.8 for c in columns.values()) - 1.0)
    x = x_left + 1.0
    y_nmos = Y_VSS + RAIL_H + 0.5
    y_pmos = y_nmos + max(nmos[0] for _, nmos, _ in COLUMNS) + DRIVER_GAP
    for name, _, _ in COLUMNS:
        x = columns[name].place(d, cell, x, y_nmos, y_pmos)

    # rails: Metal1 vss at the bottom and vdd at the top; the drivers' own vdd rail just above
    # them, which keeps their gate and drain links short, joins the top one at the left edge
    d.box("Metal1", x_left, Y_VSS, 0.0, Y_VSS + RAIL_H, cell)
    d.box("Metal1", x_left, y_vdd, 0.0, y_vdd + RAIL_H, cell)
    y_local = y_pmos + 0.5
    d.box("Metal1", x_left, y_local, x, y_local + RAIL_H, cell)
    d.box("Metal1", x_left, y_local, x_left + 0.8, y_vdd + RAIL_H, cell)
    for kind, y in (("ptap1", Y_VSS + 0.5), ("ntap1", y_local + 0.5)):
        tap = d.pcell(kind, {"w": f"{snap(x - x_left - 1.0)}u", "l": "1u"})
        cell.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(db.DVector(x_left + 0.5, y))))
    pmos_bottom = min(c.pmos_bottom for c in columns.values())
    d.box("NWell", x_left - 0.5, pmos_bottom - 1.2, x + 0.3, y_local + RAIL_H + 0.5, cell)

    # Metal2 across the outer rings: the bottom switch's inner ring down to the vss rail and up
    # to the top switch's outer ring, on the rings' left sides; the top switch's inner ring down
    # to the bottom switch's outer ring, right of the top's drain strap
    xl = x_dev + bottom_sw.ring_box[0] - RING_W / 2
    inner_low = y_n + bottom_sw.ring_box[1] - RING_W / 2
    inner_high = y_n + bottom_sw.ring_box[3] + RING_W / 2
    top_outer = y_p - top_sw.outer_box[3] - RING_W / 2
    for y1, y2 in ((Y_VSS + RAIL_H / 2, inner_low), (inner_high, top_outer)):
        d.wire("Metal2", xl, y1, xl, y2, 0.8, cell)
        for y in (y1, y2):
            cuts(d, cell, 1, xl - 0.4, y - 0.4, xl + 0.4, y + 0.4)
    xr = x_dev + top_sw.ring_box[2] + RING_W / 2
    top_inner = y_p - top_sw.ring_box[3] - RING_W / 2
    outer_high = y_n + bottom_sw.outer_box[3] + RING_W / 2
    d.wire("Metal2", xr, outer_high, xr, top_inner, 0.8, cell)
    for y in (outer_high, top_inner):
        cuts(d, cell, 1, xr - 0.4, y - 0.4, xr + 0.4, y + 0.4)

    # sink bus over the vss rail, vdd bus over the vdd rail, both to the axis
    sink_box = (x_dev + bottom_sw.left, Y_VSS, 0.0, Y_VSS + RAIL_H)
    sink_vias = plates(d, cell, 2, 3, *sink_box)
    d.box("Metal2", x_dev + bottom_sw.left, Y_VSS + RAIL_H - 0.1, x_dev + bottom_sw.right, y_n + bottom_sw.bottom + 0.1, cell)
    d.box("Metal3", x_dev + bottom_sw.left, Y_VSS + RAIL_H - 0.1, x_dev + bottom_sw.right, y_n + bottom_sw.bottom + 0.1, cell)
    vdd_box = (x_dev + top_sw.left, y_vdd, 0.0, y_vdd + RAIL_H)
    vdd_vias = plates(d, cell, 1, 3, *vdd_box)

    # inputs on Metal2 from the left edge; links between the columns
    n, a, b = columns["n"], columns["a"], columns["b"]
    inputs = {}
    for key, column in (("bottom_in", n), ("top_in", a)):
        y = LINE_Y[key]
        d.wire("Metal2", x_left + 0.15, y, column.gate_x, y, WIRE_W, cell)
        d.stack(column.gate_x, y, 1, 2, cell)
        inputs[key] = (x_left + 0.3, y)
    y = LINE_Y["link"]
    d.stack(a.drain_x, y, 2, 3, cell)
    d.wire("Metal2", a.drain_x, y, b.gate_x, y, WIRE_W, cell)
    d.stack(b.gate_x, y, 1, 2, cell)

    # driver outputs to the switches' gates
    for column, key, sw in ((n, "gn", bottom_sw), (b, "gp", top_sw)):
        y = gates[key]
        d.wire("Metal3", column.drain_x, column.drain_top, column.drain_x, y, WIRE_W, cell)
        d.stack(column.drain_x, y, 2, 3, cell)
        d.wire("Metal2", column.drain_x, y, x_dev + sw.gate_x, y, WIRE_W, cell)

    d.box("ThickGateOx", x_left - 0.5, Y_VSS - 0.5, 0.0, y_vdd + RAIL_H + 0.5, cell)
    places = {"e": ((e_box[0] + e_box[2]) / 2, (e_box[1] + e_box[3]) / 2), "vdd": (-0.5, y_vdd + RAIL_H / 2),
              "sink": (-0.5, Y_VSS + RAIL_H / 2), "vss": (x_left + 0.5, Y_VSS + RAIL_H / 2)}
    places.update(inputs)
    vias = {"e": e_vias, "sink": sink_vias, "vdd": vdd_vias}
    return cell, places, vias, e_box


def draw_hbridge():
    d = Drawing("hbridge")
    top_sw = draw_switch(d, *TOP, "switch_p")
    bottom_sw = draw_switch(d, *BOTTOM, "switch_n")
    half, places, vias, e_box = draw_half(d, top_sw, bottom_sw)
    d.top.insert(db.DCellInstArray(half.cell_index(), db.DTrans()))
    d.top.insert(db.DCellInstArray(half.cell_index(), db.DTrans(db.DTrans.M90)))

    # ports: half 1 on the left, its mirror image on the right
    labels = [("Metal3", "e", "e1", 1), ("Metal3", "e", "e2", -1), ("Metal3", "vdd", "vdd", 1),
              ("Metal3", "sink", "sink", 1), ("Metal1", "vss", "vss", 1),
              ("Metal2", "top_in", "top1", 1), ("Metal2", "top_in", "top2", -1),
              ("Metal2", "bottom_in", "bottom1b", 1), ("Metal2", "bottom_in", "bottom2b", -1)]
    for layer, key, text, side in labels:
        x, y = places[key]
        d.label(layer, x * side, y, text)
    d.switches = {"SP1": (top_sw, 1), "SP2": (top_sw, -1), "SN1": (bottom_sw, 1), "SN2": (bottom_sw, -1)}
    d.vias = vias | {"switch_" + k: v for k, v in top_sw.vias.items()}
    return d


def main():
    write_block(draw_hbridge, "hbridge")


if __name__ == "__main__":
    main()
