"""The level shifter (cells/levelshift.sp) drawn with the kit's PCells."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import klayout.db as db  # noqa: E402
from core import Devices, Drawing, snap, write_block  # noqa: E402

WIRE_W = 0.3
RAIL_H = 2.0
TRACK_PITCH = 1.0
GAP = 1.6
TRACKS = ["in", "vddl", "a", "b", "out", "outb"]

# (name, w, l, gate, drain, source); a source other than the rail's is raised off it
NMOS = [("XMNB", 3, 0.45, "in", "b", "vss"), ("XMNA", 2, 0.45, "vddl", "a", "in"),
        ("XMXA", 1, 0.45, "b", "a", "vss"), ("XONB", 0.5, 0.45, "b", "out", "vss"),
        ("XONA", 0.5, 0.45, "a", "outb", "vss")]
PMOS = [("XMPA", 0.3, 6, "b", "a"), ("XMPB", 0.3, 1.5, "a", "b"),
        ("XOPB", 1, 0.4, "b", "out"), ("XOPA", 1, 0.4, "a", "outb")]
BLEEDER = ("XMBL", 0.3, 80, "vddl", "b")
# (name, side, top plate, bottom plate)
CAPS = [("XCB", 3.6, "b", "vdd"), ("XCA", 1.8, "a", "vss")]
PORTS = ["in", "vddl", "out", "outb"]
# the bleeder's drops land between XMNB's and XMNA's
BLEEDER_X = 2.45


def at(mos, bar, x, y, sign, flip):
    xb = (bar[0] + bar[2]) / 2
    return (snap(x + (mos.width - xb if flip else xb)), y + sign * (bar[1] + bar[3]) / 2)


def draw_levelshift():
    d = Drawing("levelshift")
    devices = Devices(d)
    top = d.top
    drops = []

    def place(mos, x, y, mirror, flip=False):
        if flip:
            trans = db.DCplxTrans(1, 180, not mirror, db.DVector(x + mos.width, y))
        else:
            trans = db.DCplxTrans(1, 0, mirror, db.DVector(x, y))
        top.insert(db.DCellInstArray(mos.cell.cell_index(), trans))
        sign = -1 if mirror else 1
        gx, gy = at(mos, mos.gate_bar, x, y, sign, flip)
        d.box("Metal1", gx - 0.3, gy - 0.15, gx + 0.3, gy + 0.15)
        xd, yd = at(mos, mos.drain_bar, x, y, sign, flip)
        d.box("Metal1", xd - 0.25, yd - 0.145, xd + 0.25, yd + 0.145)
        d.stack(xd, yd, 2, 3)
        return (gx, gy), (xd, yd)

    # NMOS row on the vss rail
    y_n = RAIL_H + 0.5
    heights = [mos[1] for mos in NMOS]
    y_channel = y_n + max(heights) + 0.5 + 1.0
    x = 1.0
    for name, w, l, gate, drain, source in NMOS:
        mos = devices.get("nmosHV", w, l, 1)
        y = y_n if source == "vss" else y_n + 1.0
        g, dr = place(mos, x, y, False)
        drops += [("Metal1", gate, *g), ("Metal3", drain, *dr)]
        if source != "vss":
            xs = x + 0.15
            d.stack(xs, y - 0.35, 1, 3)
            drops.append(("Metal3", source, xs, y - 0.35))
        x += mos.width + GAP
    x_nmos = x

    # PMOS row under the vdd rail
    y_tracks = [y_channel + k * TRACK_PITCH for k in range(len(TRACKS))]
    tallest = max(p[1] for p in PMOS)
    y_p = y_tracks[-1] + 1.0 + 0.5 + tallest
    y_vdd = y_p + 0.5
    for name, w, l, gate, drain in PMOS:
        mos = devices.get("pmosHV", w, l, 1)
        g, dr = place(mos, x, y_p, True)
        drops += [("Metal1", gate, *g), ("Metal3", drain, *dr)]
        x += mos.width + GAP
    x_pmos = x

    # capacitors over the rails, their top plates' tabs down into the channel
    for name, side, top_net, bottom_net in CAPS:
        cap = d.pcell("cmim", {"w": f"{side}u", "l": f"{side}u"})
        if bottom_net == "vdd":
            yc = y_vdd + 0.6
            tab_y = yc - 0.6 - 2.0
        else:
            yc = snap(RAIL_H - side - 0.6)
            yc = max(yc, 0.6)
            tab_y = yc + side + 0.6 + 2.0
        top.insert(db.DCellInstArray(cap.cell_index(), db.DTrans(db.DVector(x + 0.6, yc))))
        xm = x + 0.6 + side / 2
        y_rail = y_vdd + RAIL_H / 2 if bottom_net == "vdd" else RAIL_H / 2
        d.stack(x + 0.6 + 0.3, min(max(y_rail, yc + 0.3), yc + side - 0.3), 1, 5)
        # the tab covers the whole top plate, which is narrower than TM1.a on the small one
        plate = d.shapes_of(cap, "TopMetal1")[0]
        d.box("TopMetal1", xm - 0.9, min(tab_y, yc + plate.bottom), xm + 0.9, max(tab_y, yc + plate.top))
        d.stack(xm, tab_y, 3, 6)
        drops.append(("Metal3", top_net, xm, tab_y))
        x += side + 1.2 + GAP
    x_caps = x

    # bleeder above the vdd rail, flipped so that its drain and gate drop at its left end, near b's
    # other terminals: b's wiring adds to the load that XCB is sized against
    name, w, l, gate, drain = BLEEDER
    mos = devices.get("pmosHV", w, l, 1)
    y_b = y_vdd + RAIL_H + 0.5
    g, dr = place(mos, BLEEDER_X, y_b, False, flip=True)
    x_gate = dr[0] + 0.6
    d.box("Metal1", x_gate - 0.2, g[1] - 0.15, g[0], g[1] + 0.15)
    d.stack(x_gate, g[1], 1, 3)
    drops += [("Metal3", gate, x_gate, g[1]), ("Metal3", drain, *dr)]
    right = max(x_caps, BLEEDER_X + mos.width + 1.0)

    # the channel: a Metal2 track a net, each terminal dropped to it
    spans = {}
    for layer, net, xt, yt in drops:
        spans.setdefault(net, []).append(xt)
    for net, y in zip(TRACKS, y_tracks):
        d.wire("Metal2", min(spans[net]), y, max(spans[net]), y, WIRE_W)
    for layer, net, xt, yt in drops:
        y = y_tracks[TRACKS.index(net)]
        d.wire(layer, xt, yt, xt, y, WIRE_W)
        d.stack(xt, y, 1 if layer == "Metal1" else 2, 2 if layer == "Metal1" else 3)

    # rails and their ties, the well over the PMOS and the bleeder
    d.box("Metal1", 0, 0, right, RAIL_H)
    d.box("Metal1", 0, y_vdd, right, y_vdd + RAIL_H)
    for kind, y in (("ptap1", 0.5), ("ntap1", y_vdd + 0.5)):
        tap = d.pcell(kind, {"w": f"{snap(right - 1.0)}u", "l": "1u"})
        top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(db.DVector(0.5, y))))
    d.box("NWell", -0.5, y_p - tallest - 1.2, right + 0.5, y_b + 0.3 + 1.2)
    d.box("ThickGateOx", -0.7, -0.5, right + 0.7, y_b + 0.3 + 1.5)

    for net, y in zip(TRACKS, y_tracks):
        if net in PORTS:
            d.label("Metal2", min(spans[net]), y, net)
    d.label("Metal1", 0.5, y_vdd + RAIL_H / 2, "vdd")
    d.label("Metal1", 0.5, RAIL_H / 2, "vss")
    return d


def main():
    write_block(draw_levelshift, "levelshift")


if __name__ == "__main__":
    main()
