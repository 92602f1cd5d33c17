#!/usr/bin/env python3
# ============================================================================
# coupling.py    largest extracted capacitance from one net
# ============================================================================
"""Usage: coupling.py EXTRACTED NET [EXCEPT]

Prints the largest capacitance in the extracted netlist from NET to any
other net but EXCEPT, with the capacitors between each pair of nets summed.
A net may be named as written in the netlist (xcsa_vbp) or by its name in
its own cell (vbp) when exactly one net ends in _vbp."""

import sys

from merge_fingers import number


class CouplingError(Exception):
    pass


def value(word):
    """A capacitance as Magic writes it, with an optional unit after femto (1.2ff)."""
    text = word.lower()[:-1] if word.lower().endswith("ff") else word
    try:
        return number(text)
    except ValueError:
        raise CouplingError(f"unreadable capacitance {word}") from None


def capacitors(text):
    """Sum of the capacitance between each pair of nets, keyed by the pair."""
    pairs = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise CouplingError(f"short capacitor line: {line.strip()}")
        key = frozenset(words[1:3])
        pairs[key] = pairs.get(key, 0.0) + value(words[3])
    if not pairs:
        raise CouplingError("no capacitors in the netlist")
    return pairs


def resolve(name, nets):
    if name in nets:
        return name
    matches = [net for net in nets if net.endswith("_" + name)]
    if len(matches) != 1:
        raise CouplingError(f"net {name} {'not found' if not matches else 'is ambiguous: ' + ' '.join(sorted(matches))}")
    return matches[0]


def largest(text, net, exclude=None):
    """(other net, capacitance in F) of the largest coupling from net."""
    pairs = capacitors(text)
    nets = set().union(*pairs)
    net = resolve(net, nets)
    skip = {net} | ({resolve(exclude, nets)} if exclude else set())
    found = [(capacitance, next(iter(pair - {net})))
             for pair, capacitance in pairs.items() if net in pair and len(pair) == 2 and not pair & (skip - {net})]
    if not found:
        raise CouplingError(f"no capacitance from {net} to another net")
    capacitance, other = max(found)
    return other, capacitance


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__.strip().splitlines()[0], file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            other, capacitance = largest(handle.read(), argv[2], argv[3] if len(argv) == 4 else None)
    except (OSError, CouplingError) as error:
        print(f"coupling.py: {error}", file=sys.stderr)
        return 1
    print(f"{argv[2]} = {capacitance * 1e15:.3f} fF to {other}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
