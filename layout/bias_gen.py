"""The jasmine-stim bias generator (cells/bias_gen.sp) drawn with the kit's PCells."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from core import (GAP, HIGH, LOW, WELL_GAP, Devices, Drawing, RAIL_W, TRACK_PITCH, TRACK_W, db,  # noqa: E402
                  matched, own_wells, row, snap, well, write_block)

# NMOS units of the input and its copies, one finger each, centred on the middle unit
NMOS_MIRROR = {"A": ("MN0", 4, 2, 1, "nbd", "vss", "nbd"),
               "B": ("MN1", 4, 2, 1, "nbd", "vss", "pbn"),
               "C": ("MN2", 4, 2, 1, "nbd", "vss", "pbcn")}
NMOS_ROWS = ["|DABCBAD|"]

# their cascodes in the same order, and nbc's diode
CASCODES_N = [
    ("tap",), ("dummy", 8, 1, 1),
    ("mos", "MN0C", 8, 1, 1, "ibias", "nbd", "ibias"), ("mos", "MN1C", 8, 1, 1, "ibias", "pbn", "pbd"),
    ("mos", "MN2C", 8, 1, 1, "ibias", "pbcn", "pbc"), ("mos", "MN1C", 8, 1, 1, "ibias", "pbn", "pbd"),
    ("mos", "MN0C", 8, 1, 1, "ibias", "nbd", "ibias"), ("dummy", 8, 1, 1), ("tap",),
    ("mos", "MN3", 2, 6, 1, "nbc", "vss", "nbc"), ("tap",),
]

# PMOS units of pb's diode (A) and nbc's copy (B)
PMOS_MIRROR = {"A": ("MP1", 5, 2, 1, "pbd", "vdd", "pbp"),
               "B": ("MP3", 5, 2, 1, "pbd", "vdd", "nbcp")}
PMOS_ROWS = ["|DABA|ABAD|"]
PBC_DIODE = [("tap",), ("mos", "MP2", 2, 2.4, 1, "pbc", "vdd", "pbc"), ("tap",)]

# PMOS cascodes with their bulk at the source, each in its own well
CASCODES_P = [
    ("pbp", ("mos", "MP1C", 10, 1, 2, "pbc", "pbp", "pbd")),
    ("nbcp", ("mos", "MP3C", 5, 1, 1, "pbc", "nbcp", "nbc")),
]

# line filters: (diode's side, line)
FILTERS = [("nbd", "nb"), ("pbd", "pb")]
FILTER_W, FILTER_L = 0.5, 19

CHANNEL_TRACKS = 9
PORTS = ["vdd", "vss", "ibias", "pb", "pbc", "nb", "nbc"]


def filters(d, x, y, level):
    """The rppd line filters lying along x, one above the other, each end's Metal1 carried out to a
    stub place on level. Returns the x past them."""
    unit = d.pcell("rppd", {"w": f"{FILTER_W}u", "l": f"{FILTER_L}u", "b": "0"})
    for k, (inner, line) in enumerate(FILTERS):
        y0 = snap(y + k * 3.0)
        trans = db.DCplxTrans(1, 270, False, db.DVector(x, y0 + FILTER_W))
        d.top.insert(db.DCellInstArray(unit.cell_index(), trans))
        pads = sorted((b.transformed(trans) for b in d.shapes_of(unit, "Metal1")), key=lambda b: b.left)
        # the upper filter's ends reach farther out, so that its stubs pass the lower one's
        for pad, net, outward in ((pads[0], inner, -1), (pads[1], line, 1)):
            reach = 1.4 + 1.2 * k
            x1, x2 = (pad.left - reach, pad.right) if outward < 0 else (pad.left, pad.right + reach)
            yc = pad.center().y
            d.box("Metal1", x1, yc - 0.15, x2, yc + 0.15)
            end = x1 + 0.2 if outward < 0 else x2 - 0.2
            d.request(level, snap(end), snap(end), [(net, yc, 1)])
    return x + FILTER_L + 1.4 + 1.2 * len(FILTERS)


def draw_bias_gen():
    d = Drawing("bias_gen")
    devices = Devices(d)

    # --- lower band: the NMOS units, their cascodes and nbc's diode
    y_n = 1.0
    x = matched(d, devices, 1.0, [y_n], NMOS_ROWS, NMOS_MIRROR, "nmosHV", False, LOW, "vss", "nmirror")
    x = row(d, devices, x + GAP, y_n, CASCODES_N, "nmosHV", False, LOW, "vss",
            tap_y=y_n - 1.0, tap_l=10.0)
    d.box("ThickGateOx", 0.4, y_n - 1.5, x + 0.6, y_n + 9.5)

    # --- upper band, gate bars facing the channel: the PMOS units, pbc's diode and the cascodes,
    # then the filters
    y_channel = y_n + 8.0 + 2.5
    channel_top = y_channel + 2 * RAIL_W + 1.0 + (CHANNEL_TRACKS - 1) * TRACK_PITCH + TRACK_W
    y_p = snap(channel_top + 2.0)
    x = 0.5
    right = matched(d, devices, x + 0.8, [y_p], PMOS_ROWS, PMOS_MIRROR, "pmosHV", True, HIGH, "vdd", "pmirror")
    well(d, x, y_p - 1.7, right + 0.8, y_p + 5.0 + 1.7)
    x = right + 0.8 + WELL_GAP
    right = row(d, devices, x + 0.8, y_p, PBC_DIODE, "pmosHV", True, HIGH, "vdd", tap_y=y_p - 1.0, tap_l=7.0)
    well(d, x, y_p - 1.7, right + 0.8, y_p + 5.0 + 1.7)
    x = own_wells(d, devices, right + 0.8 + WELL_GAP, y_p, CASCODES_P, True, HIGH)
    d.box("ThickGateOx", 0.0, y_p - 2.2, x + 0.5, y_p + 7.2)
    x = filters(d, x + 4.0, y_p + 1.0, HIGH)

    # nbd, the gate of every NMOS unit, runs between vss shields
    d.place_stubs()
    d.route(y_channel, CHANNEL_TRACKS, ("nbd",), PORTS)
    return d


def main():
    write_block(draw_bias_gen, "bias_gen")


if __name__ == "__main__":
    main()
