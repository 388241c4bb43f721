#!/usr/bin/env python3
"""Extracted capacitance between two nets of a netlist."""

import os
import re
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class NetlistError(ValueError):
    pass


def parse_value(text):
    """SPICE number with an optional scale letter, in farads."""
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"'{text}' is not a capacitance")
    number, suffix = match.groups()
    suffix = suffix.lower()
    if suffix.startswith("meg"):
        raise NetlistError(f"'{text}' is not a capacitance")
    scale = 1.0
    if suffix:
        letter = suffix[0]
        if letter not in SCALE:
            raise NetlistError(f"'{text}' has an unknown scale")
        scale = SCALE[letter]
    return float(number) * scale


def capacitors(lines):
    """(node, node, farads) of every two-terminal capacitor card."""
    found = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or not fields[0][0] in "cC":
            continue
        value = next((f.split("=", 1)[1] for f in fields[3:] if f.lower().startswith("c=")), None)
        if value is None:
            if len(fields) < 4:
                raise NetlistError(f"line {number}: capacitor without a value")
            value = fields[3]
        try:
            found.append((fields[1], fields[2], parse_value(value)))
        except NetlistError as error:
            raise NetlistError(f"line {number}: {error}") from error
    return found


def coupling(lines, first, second):
    """Capacitance in F between the two nets, and whether each net was seen."""
    total = 0.0
    seen = set()
    for node_a, node_b, value in capacitors(lines):
        seen.update((node_a, node_b))
        if {node_a, node_b} == {first, second}:
            total += value
    return total, first in seen, second in seen


def main(argv):
    if len(argv) != 3:
        print("usage: coupling.py NET NET (reads $SIGNOFF_NETLIST)", file=sys.stderr)
        return 2
    path = os.environ.get("SIGNOFF_NETLIST", "")
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        print(f"coupling.py: cannot read netlist '{path}': {error}", file=sys.stderr)
        return 1
    try:
        value, seen_first, seen_second = coupling(lines, argv[1], argv[2])
    except NetlistError as error:
        print(f"coupling.py: {error}", file=sys.stderr)
        return 1
    if not (seen_first and seen_second):
        print(f"coupling.py: net {argv[1] if not seen_first else argv[2]} has no capacitor", file=sys.stderr)
        return 1
    print(f"{argv[1]}_{argv[2]}_ff = {value * 1e15:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
