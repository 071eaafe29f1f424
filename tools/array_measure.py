#!/usr/bin/env python3
"""Figures of an array bench from its wrdata file: `array_measure.py together|crosstalk FILE`."""
import sys

import numpy as np

from jasmine_measure import (IDLE_SPAN, SETTLED_FROM, MeasureError, channel,
                             edges, integral, mean, phases, read_wrdata)

CHANNELS = 4
PER_CHANNEL = ("ie", "idrv", "e1", "e2", "n1", "n2", "p1", "p2")
SHARED = ("idd", "iddl", "inom")
VICTIM = 0
TAIL_SPAN = 1e-6      # phase charge: up to 1 us after the phase's end
AGGRESSOR_PCT = 2     # an aggressor's phase current: within 2 % of nominal
HOLD_LEAD = 1e-6      # the hold (azs fall) comes 1 us before the pre-cathodic start
COINCIDE = 0.5e-6     # an edge at an instant: within half a clock period of it


def column(name, k):
    return f"{name}_{k}" if name[-1].isdigit() else f"{name}{k}"


COLUMNS = ("time",) + tuple(column(name, k) for k in range(CHANNELS)
                            for name in PER_CHANNEL) + SHARED


def one_channel(w, k):
    """Channel k's columns under the names that jasmine_measure reads."""
    picked = {name: w[column(name, k)] for name in PER_CHANNEL}
    picked.update({name: w[name] for name in ("time",) + SHARED})
    return picked


def together(w):
    """All four channels pulsing at once.

        err_pct, imbalance_pct  the worst channel's (jasmine_measure.channel),
                                each channel's as err_pct0 .. imbalance_pct3
        iq_ua                   the larger of idd + iddl over the 5 us before
                                the first pre-cathodic start and idd + iddl
                                less every channel's |ie| over the second
                                half of the span where all four are cathodic
    """
    t = w["time"]
    figures, starts, middles, ends = {}, [], [], []
    for k in range(CHANNELS):
        try:
            single = channel(one_channel(w, k))
            edge = phases(one_channel(w, k))
        except MeasureError as e:
            raise MeasureError(f"channel {k}: {e}") from None
        figures[f"err_pct{k}"] = single["err_pct"]
        figures[f"imbalance_pct{k}"] = single["imbalance_pct"]
        starts.append(edge["pc0"])
        ends.append(edge["c1"])
        middles.append(0.5 * (edge["c0"] + edge["c1"]))
    t0, t1 = max(middles), min(ends)
    if t0 >= t1:
        raise MeasureError("the four cathodic phases do not overlap in their "
                           "second halves")
    supply = w["idd"] + w["iddl"]
    delivered = sum(np.abs(w[column("ie", k)]) for k in range(CHANNELS))
    iq_idle = mean(t, supply, min(starts) - IDLE_SPAN, min(starts))
    iq_phase = mean(t, supply - delivered, t0, t1)
    figures.update({
        "err_pct": max(figures[f"err_pct{k}"] for k in range(CHANNELS)),
        "imbalance_pct": max(figures[f"imbalance_pct{k}"]
                             for k in range(CHANNELS)),
        "iq_idle_ua": iq_idle * 1e6,
        "iq_phase_ua": iq_phase * 1e6,
        "iq_ua": max(iq_idle, iq_phase) * 1e6,
    })
    return figures


def cathodic_phases(t, n1, p1, level):
    """(pre-phase start, start, end) of each cathodic phase: an n1 rise, the
    next p1 rise (the hand-over) and the n1 fall after it."""
    n1_up, n1_down = edges(t, n1, level)
    p1_up = edges(t, p1, level)[0]
    spans = []
    for rise in n1_up:
        handover = p1_up[p1_up > rise]
        if not handover.size:
            raise MeasureError(f"n1 rises at {rise * 1e6:.3f} us and no "
                               "cathodic hand-over (p1 rise) follows")
        end = n1_down[n1_down > handover[0]]
        if not end.size:
            raise MeasureError(f"the cathodic phase from {handover[0] * 1e6:.3f}"
                               " us has no end (n1 fall) in the file")
        spans.append((rise, handover[0], end[0]))
    return spans


def phase_spans(w, k, level):
    """Channel k's phases as (name, start, end): a cathodic phase from the
    hand-over (p1 rise after an n1 rise) to the n1 fall, an anodic one from
    p2's rise after an n2 rise to the n2 fall. A phase still running at the
    file's end ends there."""
    t = w["time"]
    spans = []
    for name, bottom, top in (("cathodic", "n1", "p1"), ("anodic", "n2", "p2")):
        up, down = edges(t, w[column(bottom, k)], level)
        handovers = edges(t, w[column(top, k)], level)[0]
        for rise in up:
            later = handovers[handovers > rise]
            if not later.size:
                continue
            end = down[down > later[0]]
            spans.append((name, later[0], end[0] if end.size else t[-1]))
    return spans


def check_aggressor(w, k, level, t0, t1):
    """Each phase of channel k that overlaps t0..t1 carries its nominal
    current: the mean |ie| from 10 us after its start to its end within
    AGGRESSOR_PCT of inom. A dead channel or an open electrode is an error."""
    t, inom = w["time"], w["inom"][0]
    overlapping = [(name, a, b) for name, a, b in phase_spans(w, k, level)
                   if a < t1 and b > t0]
    if not overlapping:
        raise MeasureError(f"channel {k} has no phase during channel "
                           f"{VICTIM}'s second cathodic phase")
    for name, a, b in overlapping:
        if b - a <= SETTLED_FROM:
            continue
        i = mean(t, np.abs(w[column("ie", k)]), a + SETTLED_FROM, b)
        if abs(i - inom) > AGGRESSOR_PCT / 100 * inom:
            raise MeasureError(
                f"channel {k}'s {name} current from {a * 1e6:.3f} us is "
                f"{i * 1e3:.4g} mA, not within {AGGRESSOR_PCT} % of "
                f"{inom * 1e3:.4g} mA: it disturbs channel {VICTIM} as no "
                "working channel would")


def bottom_edges(w, k, level):
    """Rises and falls of channel k's bottom switches' controls n1 and n2."""
    t = w["time"]
    rises, falls = [], []
    for name in ("n1", "n2"):
        up, down = edges(t, w[column(name, k)], level)
        rises.append(up)
        falls.append(down)
    return np.concatenate(rises), np.concatenate(falls)


def crosstalk(w):
    """Channel 0 pulses twice: its first cathodic phase with the other
    channels idle is the reference. In its second, one other channel enters
    a pre-phase at channel 0's hold (the fall of azs, 1 us before its
    pre-cathodic start), where a kick would be stored for the whole phase,
    one at its hand-over, and one ends a phase and starts another inside it.
    The phase charge is the integral of -ie0 from the pre-cathodic start (n1
    rise) to 1 us after the phase's end (n1 fall), so it holds the current's
    rise at the hand-over and its fall after the end wherever the edges are
    read.

        crosstalk_pct   |second charge - first charge| / first charge * 100
        q_ref_nc, q_nc  the two charges

    The bench must make its case, or the file is refused: another channel
    switching a bottom from the reference's hold to its end, one that does
    not switch from the second hold to the second phase's end, one whose
    phases there do not carry their nominal current (check_aggressor), or
    no pre-phase entry at the hold, none at the hand-over, or no phase ended
    and started inside the second phase.
    """
    t = w["time"]
    level = 0.5 * max(w[column(name, k)].max() for k in range(CHANNELS)
                      for name in ("n1", "n2", "p1", "p2"))
    if level <= 0:
        raise MeasureError("the bridge controls never go high")
    spans = cathodic_phases(t, w[column("n1", VICTIM)],
                            w[column("p1", VICTIM)], level)
    if len(spans) != 2:
        raise MeasureError(f"channel {VICTIM} has {len(spans)} cathodic "
                           "phases, not two")
    (ref_from, r0, r1), (pre, d0, d1) = spans
    hold_ref, hold = ref_from - HOLD_LEAD, pre - HOLD_LEAD
    entries, mid = [], []
    for k in range(CHANNELS):
        if k == VICTIM:
            continue
        rises, falls = bottom_edges(w, k, level)
        moved = np.concatenate((rises, falls))
        early = np.sort(moved[(moved >= hold_ref) & (moved <= r1 + TAIL_SPAN)])
        if early.size:
            raise MeasureError(f"channel {k} switches at {early[0] * 1e6:.3f}"
                               f" us, inside channel {VICTIM}'s reference "
                               "phase")
        if not np.any((moved >= hold - COINCIDE) & (moved <= d1)):
            raise MeasureError(f"channel {k} does not switch from channel "
                               f"{VICTIM}'s hold at {hold * 1e6:.3f} us to "
                               "its second cathodic end")
        check_aggressor(w, k, level, pre, d1 + TAIL_SPAN)
        entries.append(rises)
        inside = (d0 + COINCIDE, d1)
        if (np.any((falls > inside[0]) & (falls < inside[1]))
                and np.any((rises > inside[0]) & (rises < inside[1]))):
            mid.append(k)
    entries = np.concatenate(entries)
    for name, instant in (("hold", hold), ("hand-over", d0)):
        if not np.any(np.abs(entries - instant) <= COINCIDE):
            raise MeasureError(f"no other channel enters a pre-phase at "
                               f"channel {VICTIM}'s {name} ({instant * 1e6:.3f}"
                               " us)")
    if not mid:
        raise MeasureError(f"no other channel ends and starts a phase inside "
                           f"channel {VICTIM}'s second cathodic phase")
    ie = w[column("ie", VICTIM)]
    if mean(t, ie, r0, r1) >= 0 or mean(t, ie, d0, d1) >= 0:
        raise MeasureError("a cathodic current has the wrong sign (ie is "
                           "negative when cathodic)")
    q_ref = -integral(t, ie, ref_from, r1 + TAIL_SPAN)[0]
    q = -integral(t, ie, pre, d1 + TAIL_SPAN)[0]
    return {
        "crosstalk_pct": abs(q - q_ref) / q_ref * 100,
        "q_ref_nc": q_ref * 1e9,
        "q_nc": q * 1e9,
    }


BENCHES = {"together": together, "crosstalk": crosstalk}


def main(argv):
    if len(argv) != 3 or argv[1] not in BENCHES:
        print("usage: array_measure.py together|crosstalk FILE",
              file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](read_wrdata(argv[2], COLUMNS))
        bad = [k for k, v in figures.items() if not np.isfinite(v)]
        if bad:
            raise MeasureError(f"no finite value for {', '.join(bad)}")
    except MeasureError as e:
        print(f"array_measure: {argv[2]}: {e}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
