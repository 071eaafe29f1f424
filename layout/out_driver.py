"""The jasmine-stim output driver (gate switch, park, driver, Kelvin switches) drawn with the kit's PCells."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from core import Drawing, db, poly_bar, snap, well, write_block  # noqa: E402

STRIP_W = 0.5
VIA_PITCH = 0.48
BUS_W = 2.0
RING_W = 1.0


class Strapped:
    """An nmosHV or pmosHV whose every source and drain strip carries Metal2 over a row of Via1:
    the strips at odd places cross the gate bar to the far side, the others leave on the near
    side. Drawn in its own cell with the active from y = 0 to wf and the gate bar above it."""

    def __init__(self, d, kind, w, l, ng, name):
        self.d = d
        pcell = d.pcell(kind, {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)})
        self.cell = d.layout.create_cell(name)
        self.cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))
        strips = d.shapes_of(pcell, "Metal1")
        fingers = d.shapes_of(pcell, "GatPoly")
        active = d.shapes_of(pcell, "Activ")[-1]
        wf = active.top
        c = self.cell

        # gate bar
        xs = poly_bar(d, c, fingers, wf)
        self.bar = (xs[0] - 0.13, xs[-1] + 0.13)
        d.box("Metal1", self.bar[0], wf + 0.20, self.bar[1], wf + 0.50, c)

        # strips: Metal1 widened for the Via1 row, Metal2 over the active
        self.strips = []
        count = max(1, int((wf - 0.5 - 0.19) / VIA_PITCH) + 1)
        y0 = wf / 2 - (count - 1) * VIA_PITCH / 2
        for s in strips:
            xc = round((s.left + s.right) / 2, 3)
            self.strips.append(xc)
            d.box("Metal1", xc - 0.13, 0, xc + 0.13, wf, c)
            d.box("Metal2", xc - STRIP_W / 2, 0, xc + STRIP_W / 2, wf, c)
            for k in range(count):
                y = snap(y0 + k * VIA_PITCH)
                d.box("Via1", xc - 0.095, y - 0.095, xc + 0.095, y + 0.095, c)
        self.wf = wf
        self.width = active.right

    def place(self, x, y, mirror=False, cross=None, stay=None):
        """Place with the active's left at x and its edge away from the gate bar at y: the active
        runs upwards from y with the gate bar above it, or downwards when mirrored.
        The crossing strips' Metal2 runs on to y = cross, the others' to y = stay. Returns the
        strips' x, the gate bar's y and its x extent."""
        d = self.d
        sign = -1 if mirror else 1
        d.top.insert(db.DCellInstArray(self.cell.cell_index(), db.DCplxTrans(1, 0, mirror, db.DVector(x, y))))
        near, far = y, y + sign * self.wf
        for k, xc in enumerate(self.strips):
            end = cross if k % 2 else stay
            if end is not None:
                start = near if k % 2 else far
                d.box("Metal2", x + xc - STRIP_W / 2, start, x + xc + STRIP_W / 2, end)
        return [x + xc for xc in self.strips], far + sign * 0.35, (x + self.bar[0], x + self.bar[1])


def gate_exit(d, bar, y, x_to):
    """Metal1 from the gate bar's end at y out to x_to, 0.3 um wide."""
    x1, x2 = bar
    d.box("Metal1", min(x_to, x1), y - 0.15, max(x_to, x2), y + 0.15)


def hwire(d, layer, x1, x2, y, width=0.4):
    d.box(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vwire(d, layer, x, y1, y2, width=0.3):
    d.box(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def ring(d, x1, y1, x2, y2):
    """A closed ptap1 ring whose inner edge is (x1, y1)-(x2, y2): two upright bars and two
    turned bars between them. The turned bars stop short of the upright ones, whose end contacts
    would stand too close to theirs, and plain P+ active closes the gaps."""
    w, gap = RING_W, 0.3
    height = snap(y2 - y1 + 2 * w)
    length = snap(x2 - x1 - 2 * gap)
    upright = d.pcell("ptap1", {"w": f"{w}u", "l": f"{height}u"})
    turned = d.pcell("ptap1", {"w": f"{w}u", "l": f"{length}u"})
    for x in (x1 - w, x2):
        d.top.insert(db.DCellInstArray(upright.cell_index(), db.DCplxTrans(1, 0, False, db.DVector(x, y1 - w))))
    for y in (y1 - w, y2):
        d.top.insert(db.DCellInstArray(turned.cell_index(), db.DCplxTrans(1, 90, False, db.DVector(x2 - gap, y))))
        for xa, xb in ((x1, x1 + gap), (x2 - gap, x2)):
            d.box("Activ", xa, y, xb, y + w)
            d.box("pSD", xa - 0.03, y - 0.03, xb + 0.03, y + w + 0.03)
        d.box("Metal1", x1 - w + 0.08, y + 0.08, x1 + gap + 0.5, y + w - 0.08)
        d.box("Metal1", x2 - gap - 0.5, y + 0.08, x2 + w - 0.08, y + w - 0.08)


def draw_out_driver():
    d = Drawing("out_driver")
    d.index["pSD"] = d.layout.layer(14, 0)
    stack = d.stack
    cells = {}

    def device(kind, w, l, ng):
        name = f"{kind}_w{w}_l{l}_ng{ng}".replace(".", "p")
        if name not in cells:
            cells[name] = Strapped(d, kind, w, l, ng, name)
        return cells[name]

    # --- driver in its guard ring: drain strips up across the ring into the sink bus, source
    # strips down across it into the src bus
    xmd = device("nmosHV", 120, 0.45, 12)
    y_src = (-5.0, -3.0)
    y_sink = (13.0, 13.0 + BUS_W)
    xs_md, y_gate_md, bar_md = xmd.place(0.0, 0.0, cross=y_sink[0] + 1.0, stay=y_src[0] + 1.0)
    ring(d, -1.4, -1.2, xmd.width + 1.24, 11.5)
    d.box("Metal2", xs_md[1] - STRIP_W / 2, y_sink[0], xs_md[-2] + STRIP_W / 2, y_sink[1])

    # --- force switches under the src bus, gate bars at the bottom; their source strips cross
    # down to the r2hi and r2lo force pieces at the bottom edge
    y_top, y_edge = -5.5, -18.5
    xsfh = device("nmosHV", 100, 0.45, 10)
    xs_fh, y_gate_fh, bar_fh = xsfh.place(0.83, y_top, True, cross=y_edge + BUS_W - 1.0, stay=y_src[1] - 0.5)
    d.box("Metal2", xs_fh[1] - STRIP_W / 2, y_edge, xs_fh[-2] + STRIP_W / 2, y_edge + BUS_W)
    xsfl = device("nmosHV", 10, 0.45, 2)
    xs_fl, y_gate_fl, bar_fl = xsfl.place(11.0, y_top, True, cross=y_edge, stay=y_src[1] - 0.5)
    d.box("Metal2", xs_fl[1] - 0.6, y_edge, xs_fl[1] + 0.6, y_edge + 1.2)
    d.box("Metal2", xs_md[0] - STRIP_W / 2, y_src[0], xs_fl[-1] + STRIP_W / 2, y_src[1])

    # --- sense switches beside them: sense up, the ports' sense pieces down to the edge
    small = device("nmosHV", 2, 0.45, 1)
    y_sense = -4.0
    xs_sl, y_gate_sl, bar_sl = small.place(14.5, y_top, True, cross=y_edge, stay=y_sense)
    xs_sh, y_gate_sh, bar_sh = small.place(17.0, y_top, True, cross=y_edge, stay=y_sense)
    for xs in (xs_sl, xs_sh):
        d.box("Metal2", xs[1] - 0.3, y_edge, xs[1] + 0.3, y_edge + 1.2)
        stack(xs[0], y_sense, 2, 3)
    x_right = 20.5
    hwire(d, "Metal3", xs_sl[0], x_right, y_sense)

    # rngb: XSFL's and XSSL's gates
    x_rngb, y_rngb = 14.0, -9.0
    gate_exit(d, bar_fl, y_gate_fl, x_rngb)
    gate_exit(d, bar_sl, y_gate_sl, x_rngb)
    vwire(d, "Metal1", x_rngb, y_gate_fl, y_gate_sl)
    stack(x_rngb, y_rngb, 1, 3)
    hwire(d, "Metal3", x_rngb, x_right, y_rngb)

    # rng: XSFH's and XSSH's gates
    x_rng, y_rng = 19.0, -12.0
    gate_exit(d, bar_fh, y_gate_fh, x_rng)
    gate_exit(d, bar_sh, y_gate_sh, x_rng)
    vwire(d, "Metal1", x_rng, y_gate_fh, y_gate_sh)
    stack(x_rng, y_rng, 1, 3)
    hwire(d, "Metal3", x_rng, x_right, y_rng)

    # --- gate switch and park left of the ring, gate bars on top; the gate track runs over the
    # ring to the driver's gate bar
    y_dev = 2.0
    y_amp, y_vss, y_gate, y_drv, y_drvb, y_vdd = -0.5, -1.7, 10.35, 11.5, 12.5, 13.5
    x_left = -15.5
    sgn = device("nmosHV", 2, 0.45, 1)
    spk = device("nmosHV", 1, 0.45, 1)
    sgp = device("pmosHV", 4, 0.4, 1)
    xs_gn, yg_gn, bar_gn = sgn.place(-13.5, y_dev, cross=y_gate, stay=y_amp)
    xs_pk, yg_pk, bar_pk = spk.place(-11.0, y_dev, cross=y_gate, stay=y_vss)
    xs_gp, yg_gp, bar_gp = sgp.place(-6.0, y_dev, cross=y_gate, stay=y_amp)
    well(d, -9.0, y_dev - 1.2, -3.6, y_dev + 5.8)
    ntap = d.pcell("ntap1", {"w": "1u", "l": "4u"})
    d.top.insert(db.DCellInstArray(ntap.cell_index(), db.DCplxTrans(1, 0, False, db.DVector(-8.2, y_dev))))

    gate_exit(d, bar_md, y_gate_md, -0.7)
    stack(-0.7, y_gate, 1, 3)
    for xs in (xs_gn, xs_pk, xs_gp):
        stack(xs[1], y_gate, 2, 3)
    hwire(d, "Metal3", xs_gn[1], -0.7, y_gate)

    for xs in (xs_gn, xs_gp):
        stack(xs[0], y_amp, 2, 3)
    hwire(d, "Metal3", x_left, xs_gp[0], y_amp)

    x_ring = -1.9
    stack(xs_pk[0], y_vss, 2, 3)
    stack(x_ring, y_vss, 1, 3)
    hwire(d, "Metal3", x_left, x_ring, y_vss)

    for bar, yg, x, y in ((bar_gn, yg_gn, -14.3, y_drv), (bar_pk, yg_pk, -11.6, y_drvb),
                          (bar_gp, yg_gp, -6.6, y_drvb)):
        gate_exit(d, bar, yg, x)
        stack(x, yg, 1, 2)
        vwire(d, "Metal2", x, yg, y)
        stack(x, y, 2, 3)
    hwire(d, "Metal3", x_left, -14.3, y_drv)
    hwire(d, "Metal3", x_left, -6.6, y_drvb)

    x_tap = -7.7
    stack(x_tap, y_dev + 3.5, 1, 2)
    vwire(d, "Metal2", x_tap, y_dev + 3.5, y_vdd)
    stack(x_tap, y_vdd, 2, 3)
    hwire(d, "Metal3", x_left, x_tap, y_vdd)

    # thick gate oxide over every device
    d.box("ThickGateOx", -14.2, -16.6, 18.9, 12.8)

    # --- ports on the edges; r2hi and r2lo in their force and sense pieces
    for layer, x, y, net in (
            ("Metal3", x_left, y_amp, "amp"), ("Metal3", x_left, y_vss, "vss"),
            ("Metal3", x_left, y_drv, "drv"), ("Metal3", x_left, y_drvb, "drvb"),
            ("Metal3", x_left, y_vdd, "vdd"), ("Metal2", (xs_md[1] + xs_md[-2]) / 2, y_sink[1] - 1.0, "sink"),
            ("Metal2", (xs_fh[1] + xs_fh[-2]) / 2, y_edge + 1.0, "r2hi"), ("Metal2", xs_sh[1], y_edge + 0.6, "r2hi"),
            ("Metal2", xs_fl[1], y_edge + 0.6, "r2lo"), ("Metal2", xs_sl[1], y_edge + 0.6, "r2lo"),
            ("Metal3", x_right, y_sense, "sense"), ("Metal3", x_right, y_rng, "rng"),
            ("Metal3", x_right, y_rngb, "rngb")):
        d.label(layer, x, y, net)
    return d


def main():
    write_block(draw_out_driver, "out_driver")


if __name__ == "__main__":
    main()
