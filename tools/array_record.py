#!/usr/bin/env python3
"""The array's rows at each corner and under mismatch, as Markdown, from signoff sim's runs.

    array_record.py CONFIG CORNERS.csv SAMPLES_SPEC_FOLDER

signoff writes values.csv for a row's own points only, so the samples'
figures are read from each sample run's post.log (BENCH/CORNER_sample_N/).
"""
import re
import sys
from pathlib import Path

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


def figure_in(path, name):
    """The one value printed as `name = number` in a post.log."""
    try:
        text = Path(path).read_text(encoding="ascii")
    except OSError as e:
        raise crossing_table.TableError(f"{path}: cannot read: {e.strerror}") \
            from None
    except UnicodeDecodeError:
        raise crossing_table.TableError(f"{path}: not a text file") from None
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", text, re.M)
    if len(found) != 1:
        raise crossing_table.TableError(f"{path}: {name} printed "
                                        f"{len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise crossing_table.TableError(f"{path}: {name} = {found[0]!r} is "
                                        "not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise crossing_table.TableError(f"{path}: {name} is not finite")
    return value


def sample_values(folder, rows):
    """{(row, corner): [values]} of the array rows, one value a sample run."""
    samples = {}
    for row in ROWS:
        bench, _, name = rows[row]["figure"].partition(".")
        runs = sorted(Path(folder, bench).glob("*_sample_*"),
                      key=lambda p: int(p.name.rpartition("_")[2])
                      if p.name.rpartition("_")[2].isdigit() else -1)
        for run in runs:
            corner, _, number = run.name.rpartition("_sample_")
            if not number.isdigit():
                raise crossing_table.TableError(f"{run}: not a sample run")
            samples.setdefault((row, corner), []).append(
                figure_in(run / "post.log", name))
        if not runs:
            raise crossing_table.TableError(f"{folder}: no sample run of "
                                            f"{bench}")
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
        print("usage: array_record.py CONFIG CORNERS.csv SAMPLES_SPEC_FOLDER",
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
        samples = sample_table(array, sample_values(argv[3], array))
    except (crossing_table.TableError, StatsError) as e:
        print(f"array_record: {e}", file=sys.stderr)
        return 1
    print(corners)
    print()
    print(samples)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
