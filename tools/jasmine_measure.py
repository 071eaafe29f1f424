#!/usr/bin/env python3
"""Figures of a bench from its wrdata file: `jasmine_measure.py channel|bridge FILE`."""
import sys

import numpy as np

CHANNEL_COLUMNS = ("time", "ie", "idrv", "e1", "e2", "n1", "n2", "p1", "p2",
                   "idd", "iddl", "inom")
SETTLED_FROM = 10e-6  # error window and start-up charge: 10 us from phase start
FINAL_SPAN = 1e-6     # phase-end current: mean over the last 1 us
SETTLE_BAND = 0.01    # settling band: 1% of the phase-end current
IDLE_SPAN = 5e-6      # idle supply: the last 5 us before pc0
MIN_PRE = 1e-6        # a pre-phase lasts at least one 1 MHz clock period
GAP_SETTLE = 0.5e-6   # interphase current: from the cathodic end + 0.5 us
MARGIN_FROM = 30e-6   # low electrode margin: from 30 us, after power-up
MARGIN = 0.3          # electrode margin: to vss - 0.3 V
BRIDGE_COLUMNS = ("time", "isp1", "isp2", "isn1", "isn2", "n1", "n2", "p1",
                  "p2", "inom")
CONDUCTS = 0.01       # a switch conducts above 1% of inom
SWITCHING = 300e-9    # switch order: within 300 ns of each edge


class MeasureError(Exception):
    """An input that cannot give a figure."""


def is_number(word):
    try:
        float(word)
        return True
    except ValueError:
        return False


def read_wrdata(path, required=CHANNEL_COLUMNS):
    """Columns of a wrdata file as {name: array}, checked.

    The decks write with `set wr_singlescale` and `set wr_vecnames`: a line of
    vector names, then a row of numbers a time point, in SI units. Columns are
    found by name; a name written twice (ngspice repeats the scale) must hold
    the same numbers both times. Leading lines starting with '#' are comments.
    """
    try:
        with open(path, encoding="ascii") as f:
            lines = [ln.split() for ln in f]
    except OSError as e:
        raise MeasureError(f"cannot read: {e.strerror}") from None
    except UnicodeDecodeError as e:
        raise MeasureError(f"not a text file (byte {e.start}: "
                           f"{e.object[e.start:e.start + 1]!r})") from None
    if any("\0" in field for ln in lines for field in ln):
        raise MeasureError("not a text file (NUL byte)")
    rows = [(n, ln) for n, ln in enumerate(lines, 1) if ln]
    while rows and rows[0][1][0].startswith("#"):
        rows.pop(0)
    if not rows:
        raise MeasureError("empty file: no header of vector names")
    (hline, header), rows = rows[0], rows[1:]
    names = [h[2:-1] if h.startswith("v(") and h.endswith(")") else h
             for h in (h.lower() for h in header)]
    if is_number(names[0]):
        raise MeasureError(f"line {hline}: a number where the header of "
                           "vector names should be (set wr_vecnames)")
    if not rows:
        raise MeasureError("no data rows after the header")
    data = np.empty((len(rows), len(names)))
    for i, (n, fields) in enumerate(rows):
        if len(fields) != len(names):
            raise MeasureError(f"line {n}: {len(fields)} fields, header has "
                               f"{len(names)} (truncated or garbled row)")
        try:
            data[i] = [float(x) for x in fields]
        except ValueError:
            raise MeasureError(f"line {n}: non-numeric field in "
                               f"{' '.join(fields)!r}") from None
        if not np.all(np.isfinite(data[i])):
            raise MeasureError(f"line {n}: NaN or infinite value")
    cols = {}
    for k, name in enumerate(names):
        if name in cols and not np.array_equal(cols[name], data[:, k]):
            raise MeasureError(f"column {name!r} appears twice with "
                               "different values")
        cols.setdefault(name, data[:, k])
    missing = [c for c in required if c not in cols]
    if missing:
        raise MeasureError(f"missing column(s) {', '.join(missing)}; "
                           f"header: {' '.join(header)}")
    if len(rows) < 2:
        raise MeasureError("fewer than two time points")
    back = np.flatnonzero(np.diff(cols["time"]) < 0)
    if back.size:
        raise MeasureError(f"time goes backwards at line {rows[back[0] + 1][0]}")
    return cols


def integral(t, y, t0, t1):
    """Trapezoid integral of y(t) from t0 to t1, ends interpolated."""
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError(f"window {t0 * 1e6:.3f}-{t1 * 1e6:.3f} us is not "
                           f"inside the file's {t[0] * 1e6:.3f}-"
                           f"{t[-1] * 1e6:.3f} us")
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    yw = np.concatenate(([np.interp(t0, t, y)], y[inside],
                         [np.interp(t1, t, y)]))
    return np.sum(0.5 * (yw[1:] + yw[:-1]) * np.diff(tw)), tw, yw


def mean(t, y, t0, t1):
    """Time-weighted mean of y(t) from t0 to t1."""
    return integral(t, y, t0, t1)[0] / (t1 - t0)


def edges(t, x, level):
    """Rising and falling crossing times of x through level, interpolated."""
    high = x > level
    k = np.flatnonzero(high[1:] != high[:-1])
    tc = t[k] + (level - x[k]) * (t[k + 1] - t[k]) / (x[k + 1] - x[k])
    return tc[high[k + 1]], tc[~high[k + 1]]


def first_after(times, after, what):
    later = times[times > after]
    if not later.size:
        raise MeasureError(f"no {what}")
    return later[0]


def phases(w):
    """The pulse's edges as {name: time}, from the bridge controls at half
    their highest level, in the order of the sequencer's states:

        pc0  pre-cathodic start   n1 rises
        c0   cathodic start       first p1 rise after pc0 (the hand-over)
        c1   cathodic end         first n1 fall after c0
        pa0  pre-anodic start     first n2 rise after c1
        a0   anodic start         first p2 rise after pa0
        a1   anodic end           first n2 fall after a0
        s0   short start          first p2 fall after a0

    A missing edge, a hand-over after its bottom switch has opened again, a
    pre-phase shorter than one clock period or a phase of 10 us or less is an
    error.
    """
    t = w["time"]
    level = 0.5 * max(w[c].max() for c in ("n1", "n2", "p1", "p2"))
    if level <= 0:
        raise MeasureError("the bridge controls n1 n2 p1 p2 never go high")
    n1_up, n1_down = edges(t, w["n1"], level)
    n2_up, n2_down = edges(t, w["n2"], level)
    p1_up = edges(t, w["p1"], level)[0]
    p2_up, p2_down = edges(t, w["p2"], level)
    e = {}
    e["pc0"] = first_after(n1_up, -np.inf,
                           "pre-cathodic phase: n1 never rises")
    e["c0"] = first_after(p1_up, e["pc0"],
                          "cathodic start: p1 never rises after n1 rises")
    e["c1"] = first_after(n1_down, e["c0"],
                          "cathodic end: n1 never falls after p1 rises")
    e["pa0"] = first_after(n2_up, e["c1"], "pre-anodic phase: n2 never "
                           "rises after the cathodic end")
    e["a0"] = first_after(p2_up, e["pa0"],
                          "anodic start: p2 never rises after n2 rises")
    e["a1"] = first_after(n2_down, e["a0"],
                          "anodic end: n2 never falls after p2 rises")
    e["s0"] = first_after(p2_down, e["a0"], "short: p2 never falls after "
                          "the anodic start")
    for name, (bottom, down, p0, p1) in (
            ("cathodic", ("n1", n1_down, e["pc0"], e["c0"])),
            ("anodic", ("n2", n2_down, e["pa0"], e["a0"]))):
        opened = down[(down > p0) & (down < p1)]
        if opened.size:
            raise MeasureError(f"{bottom} falls at {opened[0] * 1e6:.3f} us, "
                               f"before the {name} hand-over at "
                               f"{p1 * 1e6:.3f} us")
        if p1 - p0 < MIN_PRE:
            raise MeasureError(f"pre-{name} phase lasts {(p1 - p0) * 1e6:.3f}"
                               f" us, less than {MIN_PRE * 1e6:g} us: no "
                               "hand-over edge of its own")
    for name, (p0, p1) in (("cathodic", (e["c0"], e["c1"])),
                           ("anodic", (e["a0"], e["a1"]))):
        if p1 - p0 <= SETTLED_FROM:
            raise MeasureError(f"{name} phase lasts {(p1 - p0) * 1e6:.3f} us,"
                               f" not more than {SETTLED_FROM * 1e6:g} us")
    return e


def settle_time(t, a, t0, t1, final):
    """Time from t0 of the last exit of a from final +- 1%, within [t0, t1]."""
    tw, aw = integral(t, a, t0, t1)[1:]
    dev = np.abs(aw - final)
    tol = SETTLE_BAND * final
    out = np.flatnonzero(dev > tol)
    if not out.size:
        return 0.0
    k = out[-1]
    if k == len(tw) - 1:
        return t1 - t0
    return tw[k] + (dev[k] - tol) / (dev[k] - dev[k + 1]) \
        * (tw[k + 1] - tw[k]) - t0


def interphase(t, ie, inom, e):
    """Ends of the electrode's interphase, taken on ie at half of inom: the
    cathodic end (ie rises through -inom/2, first time after c0 + 10 us) and
    the anodic start (ie rises through +inom/2, last time before a0 + 10 us).
    Returns them with the largest |ie| from the cathodic end plus GAP_SETTLE
    to the anodic hand-over a0."""
    half = 0.5 * inom
    rise_neg = edges(t, ie, -half)[0]
    rise_pos = edges(t, ie, half)[0]
    cath_end = first_after(rise_neg, e["c0"] + SETTLED_FROM,
                           "cathodic end: |ie| never falls below half of inom"
                           " after the cathodic phase")
    before = rise_pos[rise_pos < e["a0"] + SETTLED_FROM]
    if not before.size:
        raise MeasureError("anodic start: ie never rises through half of "
                           "inom by 10 us into the anodic phase")
    anod_start = before[-1]
    if anod_start <= cath_end:
        raise MeasureError(f"anodic current starts at {anod_start * 1e6:.3f}"
                           f" us, before the cathodic current ends at "
                           f"{cath_end * 1e6:.3f} us")
    if cath_end + GAP_SETTLE >= e["a0"]:
        raise MeasureError(f"cathodic current ends at {cath_end * 1e6:.3f} "
                           f"us, less than {GAP_SETTLE * 1e6:g} us before "
                           f"the anodic hand-over at {e['a0'] * 1e6:.3f} us")
    gap = integral(t, ie, cath_end + GAP_SETTLE, e["a0"])[2]
    return cath_end, anod_start, np.abs(gap).max()


def channel(w):
    """The channel bench's figures from its columns, as {name: value}.

    ie is the electrode current from E1 to E2 (negative when cathodic), idrv
    the driver's current through R2, inom the nominal ISET * R1/R2. Means and
    charges are trapezoid integrals.

        err_pct         |mean |ie| from phase start + 10 us to its end - inom|
                        / inom * 100, the worse phase (i_cath_ua, i_anod_ua)
        settle_us       last time |ie| leaves 1% of its phase-end value (mean
                        of the last 1 us), from phase start, the worse phase
        settle_loop_us  last time idrv, the driver's current, leaves 1% of its
                        phase-end value, from the pre-phase's start (pc0,
                        pa0) to the hand-over (c0, a0), the worse phase; the
                        whole pre-phase when it has not settled by then.
                        What follows the hand-over is the bridge's
                        (settle_us).
        imbalance_pct   |integral of ie over pc0..s0| / charge of c0..c1 * 100
        iq_ua           the larger of idd + iddl over the 5 us before pc0 and
                        idd + iddl - |ie| over the cathodic phase's second half
        e_min_v e_max_v extremes of e1 and e2
        e_lo_margin_v   lowest of e1 and e2 from 30 us on, + 0.3 V
        qstart_*_nc     integral of inom - |ie| over a phase's first 10 us
        interphase_us   cathodic end to anodic start, on ie (interphase())
        gap_i_max_ua    largest |ie| from the cathodic end + 0.5 us to a0
        qpre_nc         supply charge above iq_idle in the two pre-phases,
                        which the electrode does not receive
    """
    t, ie = w["time"], w["ie"]
    a = np.abs(ie)
    inom = w["inom"][0]
    if not inom > 0 or np.any(w["inom"] != inom):
        raise MeasureError("inom is not one positive constant")
    e = phases(w)
    cath, anod = (e["c0"], e["c1"]), (e["a0"], e["a1"])
    current, err, settle, qstart, loop = [], [], [], [], []
    for name, (t0, t1), sign in (("cathodic", cath, -1), ("anodic", anod, 1)):
        if sign * mean(t, ie, t0 + SETTLED_FROM, t1) <= 0:
            raise MeasureError(f"the {name} current has the wrong sign "
                               "(ie is negative when cathodic)")
        i = mean(t, a, t0 + SETTLED_FROM, t1)
        current.append(i * 1e6)
        err.append(abs(i - inom) / inom * 100)
        final = mean(t, a, t1 - FINAL_SPAN, t1)
        settle.append(settle_time(t, a, t0, t1, final) * 1e6)
        start = e["pc0"] if sign < 0 else e["pa0"]
        drive = mean(t, w["idrv"], t1 - FINAL_SPAN, t1)
        if not drive > 0:
            raise MeasureError(f"the driver's current idrv is not positive at "
                               f"the {name} end")
        loop.append(settle_time(t, w["idrv"], start, t0, drive) * 1e6)
        drawn = integral(t, a, t0, t0 + SETTLED_FROM)[0]
        qstart.append((inom * SETTLED_FROM - drawn) * 1e9)
    qc = integral(t, a, *cath)[0]
    net = integral(t, ie, e["pc0"], e["s0"])[0]
    supply = w["idd"] + w["iddl"]
    iq_idle = mean(t, supply, e["pc0"] - IDLE_SPAN, e["pc0"])
    iq_phase = mean(t, supply - a, 0.5 * (cath[0] + cath[1]), cath[1])
    qpre = sum(integral(t, supply, t0, t1)[0] - iq_idle * (t1 - t0)
               for t0, t1 in ((e["pc0"], e["c0"]), (e["pa0"], e["a0"])))
    cath_end, anod_start, gap_i = interphase(t, ie, inom, e)
    el = np.concatenate((w["e1"], w["e2"]))
    later = t >= MARGIN_FROM
    if not later.any():
        raise MeasureError(f"the file ends before {MARGIN_FROM * 1e6:g} us")
    e_low = min(w["e1"][later].min(), w["e2"][later].min())
    figures = {
        "err_pct": max(err),
        "i_cath_ua": current[0],
        "i_anod_ua": current[1],
        "settle_us": max(settle),
        "settle_loop_us": max(loop),
        "imbalance_pct": abs(net) / qc * 100,
        "iq_ua": max(iq_idle, iq_phase) * 1e6,
        "e_min_v": el.min(),
        "e_max_v": el.max(),
        "e_lo_margin_v": e_low + MARGIN,
        "qstart_cath_nc": qstart[0],
        "qstart_anod_nc": qstart[1],
        "interphase_us": (anod_start - cath_end) * 1e6,
        "gap_i_max_ua": gap_i * 1e6,
        "qpre_nc": qpre * 1e9,
    }
    bad = [k for k, v in figures.items() if not np.isfinite(v)]
    if bad:
        raise MeasureError(f"no finite value for {', '.join(bad)}")
    return figures


def conducting(t, i, level, t0, t1):
    """Intervals of [t0, t1] where |i| is above level, as (start, end)."""
    a = np.abs(i)
    up, down = edges(t, a, level)
    cuts = np.concatenate(([t0], up[(up > t0) & (up < t1)],
                           down[(down > t0) & (down < t1)], [t1]))
    cuts = np.unique(cuts)
    middle = 0.5 * (cuts[1:] + cuts[:-1])
    above = np.interp(middle, t, a) > level
    return [(b, e) for b, e, on in zip(cuts[:-1], cuts[1:], above) if on]


def bridge(w):
    """The bridge bench's switch order from its columns, as {name: value}.

    isp1 isp2 isn1 isn2 are the switches' channel currents (either sign); a
    switch conducts while |i| > 1% of inom. Each figure looks at the 300 ns
    after an edge of phases(); a switch starts conducting at its first
    instant above 1% there (the edge itself if it already conducts) and
    stops at its last (the edge if it never conducts there). A switch that
    never starts, or still conducts when the 300 ns end, is an error.

        tb_overlap_ns   longest time a top and the bottom of its side conduct
                        together after pc0, c0, c1, pa0, a0 and s0, less the
                        pre-phases' own overlaps (SP1-SN1 at pc0 and c0,
                        SP2-SN2 at pa0 and a0)
        mbb_cath_ns     SP1 stops after c0 less SP2 starts after c0
        mbb_anod_ns     SP2 stops after a0 less SP1 starts after a0
        bbm_gap_ns      SP2 starts after s0 less SN2 stops after a1
        order_viol_ns   SN1 starts after pc0 less SP2 stops after pc0, or 0
                        when SN1 starts first
    """
    t = w["time"]
    inom = w["inom"][0]
    if not inom > 0 or np.any(w["inom"] != inom):
        raise MeasureError("inom is not one positive constant")
    e = phases(w)
    level = CONDUCTS * inom

    def spans(switch, edge):
        return conducting(t, w[switch], level, e[edge], e[edge] + SWITCHING)

    def starts(switch, edge):
        on = spans(switch, edge)
        if not on:
            raise MeasureError(f"{switch[1:].upper()} never conducts within "
                               f"{SWITCHING * 1e9:g} ns of {edge}")
        return on[0][0]

    def stops(switch, edge):
        on = spans(switch, edge)
        if not on:
            return e[edge]
        if on[-1][1] >= e[edge] + SWITCHING:
            raise MeasureError(f"{switch[1:].upper()} still conducts "
                               f"{SWITCHING * 1e9:g} ns after {edge}")
        return on[-1][1]

    def together(top, bottom, edge):
        both = 0.0
        for b0, b1 in spans(bottom, edge):
            for a0, a1 in spans(top, edge):
                both += max(0.0, min(a1, b1) - max(a0, b0))
        return both

    overlaps = [together("isp2", "isn2", "pc0"), together("isp2", "isn2", "c0"),
                together("isp1", "isn1", "c1"), together("isp2", "isn2", "c1"),
                together("isp1", "isn1", "pa0"), together("isp1", "isn1", "a0"),
                together("isp1", "isn1", "s0"), together("isp2", "isn2", "s0")]
    late = starts("isn1", "pc0") - stops("isp2", "pc0")
    return {
        "tb_overlap_ns": max(overlaps) * 1e9,
        "mbb_cath_ns": (stops("isp1", "c0") - starts("isp2", "c0")) * 1e9,
        "mbb_anod_ns": (stops("isp2", "a0") - starts("isp1", "a0")) * 1e9,
        "bbm_gap_ns": (starts("isp2", "s0") - stops("isn2", "a1")) * 1e9,
        "order_viol_ns": max(0.0, late) * 1e9,
    }


BENCHES = {"channel": (channel, CHANNEL_COLUMNS),
           "bridge": (bridge, BRIDGE_COLUMNS)}


def main(argv):
    if len(argv) != 3 or argv[1] not in BENCHES:
        print("usage: jasmine_measure.py channel|bridge FILE", file=sys.stderr)
        return 2
    figure, columns = BENCHES[argv[1]]
    try:
        figures = figure(read_wrdata(argv[2], columns))
    except MeasureError as e:
        print(f"jasmine_measure: {argv[2]}: {e}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
