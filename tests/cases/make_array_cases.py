#!/usr/bin/env python3
"""Write the input files of tests/test_array_measure.py: `python3 tests/cases/make_array_cases.py`.

Four channels' pulses, piecewise linear with a sample at every corner, so a
trapezoid integral of them is exact. A pulse that starts at s (us) has its
pre-cathodic start at s + 20, cathodic phase s + 24 to s + 124, pre-anodic
start at s + 130 and anodic phase s + 134 to s + 234. Currents ramp over
10 ns: up from each phase's start, down after the cathodic end and before
the anodic end.
"""
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from make_cases import numbers, write  # noqa: E402

US = 1e-6
EDGE = 10e-9
INOM = 1e-3
IDDL = 5e-6
CHANNELS = 4
PER_CHANNEL = ("ie", "idrv", "e1", "e2", "n1", "n2", "p1", "p2")


def column(name, k):
    return f"{name}_{k}" if name[-1].isdigit() else f"{name}{k}"


COLUMNS = ["time"] + [column(name, k) for k in range(CHANNELS)
                      for name in PER_CHANNEL] + ["idd", "iddl", "inom"]


def level(highs):
    """Corners of a 1.2 V control high in each (on, off) interval (s)."""
    pts = [(-1.0, 0.0)]
    for on, off in highs:
        pts += [(on - EDGE / 2, 0), (on + EDGE / 2, 1.2),
                (off - EDGE / 2, 1.2), (off + EDGE / 2, 0)]
    return pts


def channel(pulses):
    """Corners of one channel's columns for pulses [(start_us, i_cath,
    i_anod)], currents in A; a pulse with i_anod None has no anodic phase."""
    ie, idrv = [(-1.0, 0.0)], [(-1.0, 0.0)]
    n1, n2, p1, p2 = [], [], [], []
    for start, i_c, i_a in pulses:
        pc0, c0, c1, pa0, a0, a1 = ((start + x) * US
                                    for x in (20, 24, 124, 130, 134, 234))
        ie += [(c0, 0), (c0 + EDGE, -i_c), (c1, -i_c), (c1 + EDGE, 0)]
        idrv += [(pc0, 0), (pc0 + EDGE, i_c), (c1, i_c), (c1 + EDGE, 0)]
        n1.append((pc0, c1))
        p2.append((pc0, c0))
        if i_a is None:
            p1.append((c0, a0))
            continue
        ie += [(a0, 0), (a0 + EDGE, i_a), (a1 - EDGE, i_a), (a1, 0)]
        idrv += [(pa0, 0), (pa0 + EDGE, i_a), (a1 - EDGE, i_a), (a1, 0)]
        n2.append((pa0, a1))
        p1.append((c0, a0))
        p2.append((a0, a1))
    return {"ie": ie, "idrv": idrv, "n1": level(n1), "n2": level(n2),
            "p1": level(p1), "p2": level(p2)}


def waves(channels, end_us, idle, excess):
    """Every column on one grid: channels[k] is channel k's pulse list;
    idd + iddl is idle before the first pre-cathodic start and the channels'
    summed |ie| plus excess from it on."""
    corners = [channel(pulses) for pulses in channels]
    first = min(start for pulses in channels for start, _, _ in pulses)
    step = (first + 20) * US
    grid = [np.arange(0, end_us * US + US / 2, 2 * US), [step, step + EDGE]]
    grid += [[t for t, _ in pts] for c in corners for pts in c.values()]
    t = np.unique(np.round(np.concatenate(grid), 13))
    t = t[(t >= 0) & (t <= end_us * US)]
    w = {"time": t}
    delivered = np.zeros_like(t)
    for k, c in enumerate(corners):
        for name, pts in c.items():
            w[column(name, k)] = np.interp(t, *zip(*pts))
        ie = w[column("ie", k)]
        w[column("e1", k)] = 3.3 + 1e3 * np.minimum(ie, 0)
        w[column("e2", k)] = 3.3 - 1e3 * np.maximum(ie, 0)
        delivered += np.abs(ie)
    supply = np.where(t <= step + 1e-15, idle, delivered + excess)
    w["idd"] = supply - IDDL
    w["iddl"] = np.full_like(t, IDDL)
    w["inom"] = np.full_like(t, INOM)
    return w


# Four pulses together, starts 0-3 us apart. In case a channel 1 has the
# worst error (cathodic 1.006 mA) and channel 2 the worst imbalance; in case
# b channel 3 has the worst error (anodic 0.991 mA) and channel 0 the worst
# imbalance. Quiescent: idle above the phase's excess in a, below it in b.
TOGETHER_A = dict(channels=[[(0, 1.001e-3, 1.001e-3)],
                            [(1, 1.006e-3, 1.004e-3)],
                            [(2, 1.000e-3, 0.995e-3)],
                            [(3, 0.998e-3, 0.999e-3)]],
                  end_us=240, idle=310e-6, excess=290e-6)
TOGETHER_B = dict(channels=[[(3, 1.006e-3, 0.996e-3)],
                            [(2, 1.002e-3, 1.001e-3)],
                            [(1, 0.999e-3, 1.000e-3)],
                            [(0, 1.000e-3, 0.991e-3)]],
                  end_us=240, idle=280e-6, excess=330e-6)
# Channel 0 pulses at 0 and 300 us; the others start at 220, 245 and 270 us,
# so each one's cathodic end and pre-anodic start fall inside channel 0's
# second cathodic phase (324-424 us).
AGGRESSORS = [[(220, 1e-3, 1e-3)], [(245, 1e-3, 1e-3)], [(270, 1e-3, 1e-3)]]
CROSSTALK_A = dict(channels=[[(0, 1.0000e-3, 1e-3), (300, 1.0008e-3, None)]]
                   + AGGRESSORS, end_us=430, idle=300e-6, excess=300e-6)
CROSSTALK_B = dict(channels=[[(0, 1.0010e-3, 1e-3), (300, 0.9995e-3, None)]]
                   + AGGRESSORS, end_us=430, idle=300e-6, excess=300e-6)


def main():
    for name, case in (("array_together_a.dat", TOGETHER_A),
                       ("array_together_b.dat", TOGETHER_B),
                       ("array_crosstalk_a.dat", CROSSTALK_A),
                       ("array_crosstalk_b.dat", CROSSTALK_B)):
        write(name, COLUMNS, numbers(waves(**case), COLUMNS))

    # failures: the phases apart, an anodic phase missing, one pulse of
    # channel 0, a channel switching in the reference, one starting no phase
    # inside channel 0's second, and a column missing
    apart = dict(TOGETHER_A, channels=TOGETHER_A["channels"][:3]
                 + [[(60, 1e-3, 1e-3)]], end_us=300)
    write("array_apart.dat", COLUMNS, numbers(waves(**apart), COLUMNS),
          ": the four cathodic phases do not overlap")
    no_anodic = dict(TOGETHER_A, channels=TOGETHER_A["channels"][:2]
                     + [[(2, 1e-3, None)]] + TOGETHER_A["channels"][3:])
    write("array_no_anodic.dat", COLUMNS,
          numbers(waves(**no_anodic), COLUMNS), ": channel 2 has no anodic phase")
    one_pulse = dict(CROSSTALK_A, channels=[[(0, 1e-3, 1e-3)]] + AGGRESSORS)
    write("array_one_pulse.dat", COLUMNS,
          numbers(waves(**one_pulse), COLUMNS), ": channel 0 pulses once")
    early = dict(CROSSTALK_A, channels=CROSSTALK_A["channels"][:2]
                 + [[(60, 1e-3, 1e-3)]] + AGGRESSORS[2:])
    write("array_early.dat", COLUMNS, numbers(waves(**early), COLUMNS),
          ": channel 2 pulses inside the reference")
    late = dict(CROSSTALK_A, channels=CROSSTALK_A["channels"][:3]
                + [[(296, 1e-3, 1e-3)]])
    write("array_late.dat", COLUMNS, numbers(waves(**late), COLUMNS),
          ": channel 3 starts no phase inside channel 0's second")
    short = [c for c in COLUMNS if c != "idd"]
    write("array_no_idd.dat", short, numbers(waves(**TOGETHER_A), short),
          ": idd missing")


if __name__ == "__main__":
    main()
