#!/usr/bin/env python3
"""Check ISET for the make targets and print it in plain SPICE form."""
import re
import sys

SUFFIX = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9}


def parse(text):
    # SPICE suffixes are case-insensitive (10U is 10u); a trailing A is a unit
    m = re.fullmatch(r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([mMuUnN]?)[aA]?",
                     text.strip())
    if not m:
        raise ValueError(f"ISET={text!r} is not a current (e.g. 10u)")
    value = float(m.group(1)) * SUFFIX[m.group(2).lower()]
    if not 1e-6 * (1 - 1e-9) <= value <= 10e-6 * (1 + 1e-9):
        raise ValueError(f"ISET={text} is outside 1u to 10u")
    return value


def main(argv):
    if len(argv) != 2:
        print("usage: iset_arg.py ISET", file=sys.stderr)
        return 2
    try:
        value = parse(argv[1])
    except ValueError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(f"{value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
