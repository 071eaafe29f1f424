#!/usr/bin/env python3
"""Check a set current given as ISET for `make channel`: a number with an
optional SPICE suffix (n, u, m), between 1 uA and 10 uA. Exits 2 with a
message otherwise.

    python3 tools/iset_arg.py 4.7u
"""
import re
import sys

SUFFIX = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9}


def parse(text):
    m = re.fullmatch(r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([mun]?)(?:[aA])?",
                     text.strip())
    if not m:
        raise ValueError(f"ISET={text!r} is not a current (e.g. 10u)")
    value = float(m.group(1)) * SUFFIX[m.group(2)]
    if not 1e-6 * (1 - 1e-9) <= value <= 10e-6 * (1 + 1e-9):
        raise ValueError(f"ISET={text} is outside 1u to 10u")
    return value


def main(argv):
    if len(argv) != 2:
        print("usage: iset_arg.py ISET", file=sys.stderr)
        return 2
    try:
        parse(argv[1])
    except ValueError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
