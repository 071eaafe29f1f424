#!/usr/bin/env python3
"""The array's rows at each corner and under mismatch, as Markdown, from signoff's values.csv files.

    array_record.py CONFIG CORNERS.csv SAMPLES.csv
"""
import sys

import crossing_table
from mismatch_stats import StatsError, stats

ROWS = ("array_error", "array_imbalance", "array_quiescent", "array_crosstalk")


def corner_values(path):
    """[(row, corner, value)] of the array rows in a run without samples."""
    values = []
    for n, row, where, value, _, _ in crossing_table.read_csv(path):
        if row not in ROWS:
            continue
        if " sample " in where:
            raise crossing_table.TableError(f"{path}: line {n}: {where!r} is "
                                            "a mismatch sample")
        values.append((row, where.split()[0], value))
    missing = [row for row in ROWS if row not in {v[0] for v in values}]
    if missing:
        raise crossing_table.TableError(f"{path}: no value of "
                                        f"{', '.join(missing)}")
    return values


def sample_values(path):
    """{(row, corner): [values]} of the array rows in a mismatch run."""
    samples = {}
    for n, row, where, value, _, _ in crossing_table.read_csv(path):
        if row not in ROWS:
            continue
        corner, _, sample = where.partition(" sample ")
        if not sample.isdigit():
            raise crossing_table.TableError(f"{path}: line {n}: {where!r} is "
                                            "not a mismatch sample")
        samples.setdefault((row, corner), []).append(value)
    missing = [row for row in ROWS if row not in {k[0] for k in samples}]
    if missing:
        raise crossing_table.TableError(f"{path}: no sample of "
                                        f"{', '.join(missing)}")
    return samples


def sample_table(rows, samples):
    lines = ["| row | corner | samples | mean | sigma | worst | mean + 3 sigma "
             "| limit | unit |", "|---|---|---|---|---|---|---|---|---|"]
    for (row, corner), values in samples.items():
        spec = rows[row]
        mean, sigma, _, three = stats(values)
        value, met = crossing_table.worst(spec, values)
        mark = "" if met else " (missed)"
        lines.append(f"| {row} | {corner} | {len(values)} | {mean:.4g} | "
                     f"{sigma:.4g} | {value:.4g}{mark} | {three:.4g} | "
                     f"{crossing_table.limit_text(spec)} | "
                     f"{spec.get('unit', '')} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 4:
        print("usage: array_record.py CONFIG CORNERS.csv SAMPLES.csv",
              file=sys.stderr)
        return 2
    try:
        rows = crossing_table.read_rows(argv[1])
        missing = [row for row in ROWS if row not in rows]
        if missing:
            raise crossing_table.TableError(f"{argv[1]}: no row "
                                            f"{', '.join(missing)}")
        array = {name: rows[name] for name in ROWS}
        corners = crossing_table.table(array, corner_values(argv[2]))
        samples = sample_table(array, sample_values(argv[3]))
    except (crossing_table.TableError, StatsError) as e:
        print(f"array_record: {e}", file=sys.stderr)
        return 1
    print(corners)
    print()
    print(samples)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
