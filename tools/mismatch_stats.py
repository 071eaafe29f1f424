#!/usr/bin/env python3
"""Mismatch statistics of signoff's values.csv files, as a Markdown table."""
import math
import sys

import crossing_table

ROWS = ("hi_error", "offset_residual")
CONFIG = "signoff/jasmine.toml"     # from the project's root, as signoff reads it


class StatsError(Exception):
    """A file that cannot give statistics."""


def read_samples(path):
    """{(row, corner, unit, netlist): [values]} of the mismatch rows in one values.csv."""
    try:
        lines = crossing_table.read_csv(path)
    except crossing_table.TableError as e:
        raise StatsError(str(e)) from None
    samples = {}
    for n, row, where, value, unit, netlist in lines:
        if row not in ROWS:
            continue
        corner, _, sample = where.partition(" sample ")
        if not sample.isdigit():
            raise StatsError(f"{path}: line {n}: {where!r} is not a mismatch sample")
        samples.setdefault((row, corner, unit, netlist), []).append(value)
    if not samples:
        raise StatsError(f"{path}: no sample of {', '.join(ROWS)}")
    return samples


def stats(values):
    """Mean, sample sigma, worst (largest) and mean + 3 sigma."""
    if len(values) < 2:
        raise StatsError("fewer than two samples")
    n = len(values)
    mean = sum(values) / n
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (n - 1))
    return mean, sigma, max(values), mean + 3 * sigma


def main(paths):
    if not paths:
        print("usage: mismatch_stats.py VALUES.csv ...", file=sys.stderr)
        return 2
    lines = ["| row | corner | netlist | samples | mean | sigma | worst | "
             "mean + 3 sigma | limit | unit |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    try:
        limits = crossing_table.read_rows(CONFIG)
        for path in paths:
            for (row, corner, unit, netlist), values in \
                    read_samples(path).items():
                mean, sigma, worst, three = stats(values)
                lines.append(f"| {row} | {corner} | {netlist} | "
                             f"{len(values)} | {mean:.4g} | {sigma:.4g} | "
                             f"{worst:.4g} | {three:.4g} | "
                             f"{limits[row]['max']:g} | {unit} |")
    except (StatsError, crossing_table.TableError) as e:
        print(f"mismatch_stats: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
