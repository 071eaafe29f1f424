#!/usr/bin/env python3
"""Table of the rows' worst values at each corner, from signoff's values.csv files."""
import csv
import math
import sys
import tomllib


class TableError(Exception):
    """An input that cannot give the table."""


def read_rows(config):
    """[[spec]] rows of a configuration and its includes, in order."""
    rows, todo, seen = {}, [config], set()
    while todo:
        path = todo.pop(0)
        if path in seen:
            continue
        seen.add(path)
        try:
            with open(path, "rb") as f:
                data = tomllib.load(f)
        except OSError as e:
            raise TableError(f"{path}: cannot read: {e.strerror}") from None
        except tomllib.TOMLDecodeError as e:
            raise TableError(f"{path}: not TOML ({e})") from None
        include = data.get("include", [])
        todo += [include] if isinstance(include, str) else include
        for spec in data.get("spec", []):
            if "min" not in spec and "max" not in spec:
                raise TableError(f"{path}: row {spec.get('name')} has no limit")
            rows[spec["name"]] = spec
    if not rows:
        raise TableError(f"{config}: no [[spec]] row")
    return rows


def read_csv(path):
    """[(line, row, where, value, unit, netlist)] of one values.csv, checked."""
    try:
        with open(path, newline="", encoding="ascii") as f:
            lines = list(csv.DictReader(f))
    except OSError as e:
        raise TableError(f"{path}: cannot read: {e.strerror}") from None
    except (UnicodeDecodeError, csv.Error) as e:
        raise TableError(f"{path}: not a values.csv ({e})") from None
    values = []
    for n, line in enumerate(lines, 2):
        if set(line) != {"row", "where", "value", "unit", "netlist"} or \
                None in line.values() or not line["where"]:
            raise TableError(f"{path}: line {n}: not a values.csv row")
        try:
            value = float(line["value"])
        except ValueError:
            raise TableError(f"{path}: line {n}: value {line['value']!r} is "
                             "not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{path}: line {n}: value is not finite")
        values.append((n, line["row"], line["where"], value, line["unit"],
                       line["netlist"]))
    if not values:
        raise TableError(f"{path}: no values")
    return values


def read_values(path):
    """[(row, corner, value)] of one values.csv; the corner is the first word of 'where'."""
    return [(row, where.split()[0], value)
            for _, row, where, value, _, _ in read_csv(path)]


def worst(spec, values):
    """The value nearest to failing (or furthest past a limit), and whether all are met."""
    def margin(v):
        return min(v - spec.get("min", -math.inf), spec.get("max", math.inf) - v)
    value = min(values, key=margin)
    return value, margin(value) >= 0


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f">= {low:g}" if low is not None else f"<= {high:g}"


def table(rows, values):
    corners, found = [], {}
    for row, corner, value in values:
        if row not in rows:
            raise TableError(f"row {row} is not in the configuration")
        if corner not in corners:
            corners.append(corner)
        found.setdefault(row, {}).setdefault(corner, []).append(value)
    lines = ["| row | limit | unit | " + " | ".join(corners) + " |",
             "|---|---|---|" + "---|" * len(corners)]
    for name, spec in rows.items():
        if name not in found:
            continue
        cells = []
        for corner in corners:
            if corner not in found[name]:
                cells.append("")
                continue
            value, met = worst(spec, found[name][corner])
            mark = "" if met else (" (stretch, missed)" if spec.get("stretch")
                                   else " (missed)")
            cells.append(f"{value:.4g}{mark}")
        lines.append(f"| {name} | {limit_text(spec)} | {spec.get('unit', '')} | "
                     + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv):
    if len(argv) < 3:
        print("usage: crossing_table.py CONFIG VALUES.csv ...", file=sys.stderr)
        return 2
    try:
        rows = read_rows(argv[1])
        values = [v for path in argv[2:] for v in read_values(path)]
        print(table(rows, values))
    except TableError as e:
        print(f"crossing_table: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
