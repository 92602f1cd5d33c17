#!/usr/bin/env python3
# ============================================================================
# merge_fingers.py    parallel fingers of an extracted netlist merged
# ============================================================================
"""Usage: merge_fingers.py EXTRACTED MERGED

Magic extracts every finger of a drawn transistor as a device of its own,
which makes the channel testbenches several times slower than the schematic.
The fingers of one transistor share their four nets, model, length and
width, so they are written back as one instance of that finger with m = N
and mult = N. The kit's models take their narrow-width threshold shift from
w and divide the mismatch by sqrt(w l mult), so this copy behaves as the N
fingers do, nominally and under mismatch; a merged w with nf would not.
Drain and source may be swapped from finger to finger, and the merged device
takes the orientation of its first finger, with the junction areas averaged.
Dummies with all four terminals on one net carry no current and are dropped.
Every other line (resistors, capacitors, parasitics) is copied as it is."""

import sys

MOS_PREFIX = ("sky130_fd_pr__nfet_", "sky130_fd_pr__pfet_")
AREAS = ("ad", "as", "pd", "ps")
KNOWN = {"w", "l", "nf", "ad", "as", "pd", "ps"}
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class MergeError(Exception):
    pass


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def number(text):
    """A SPICE number, with Magic's k on large perimeters."""
    lower = text.lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if lower.endswith(suffix):
            return float(lower[:-len(suffix)]) * SUFFIXES[suffix]
    return float(lower)


def parse_mos(line):
    """(name, nodes, model, params) of a kit transistor line, else None."""
    words = line.split()
    if len(words) < 6 or words[0][0] not in "xX":
        return None
    positional = [word for word in words[1:] if "=" not in word]
    if not positional or not positional[-1].startswith(MOS_PREFIX):
        return None
    if len(positional) != 5:
        raise MergeError(f"{words[0]}: expected four nets and a model, got {' '.join(positional)}")
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            try:
                params[key.lower()] = number(value)
            except ValueError:
                raise MergeError(f"{words[0]}: unparsed parameter {word}") from None
    if "w" not in params or "l" not in params:
        raise MergeError(f"{words[0]}: no w or l")
    return words[0], positional[:4], positional[4], params


def merge(text):
    """The netlist text with parallel fingers merged and dummies dropped;
    also the counts of fingers read and devices written."""
    out = []
    groups = {}
    fingers = 0
    for line in logical_lines(text):
        parsed = parse_mos(line)
        if parsed is None:
            out.append(line)
            continue
        name, (drain, gate, source, body), model, params = parsed
        fingers += 1
        if drain == gate == source == body:
            continue
        if set(params) - KNOWN:
            out.append(line)
            continue
        key = (model, params["l"], params["w"], params.get("nf", 1.0), gate, body,
               frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "count": 0,
                           **{item: 0.0 for item in AREAS}}
            out.append(key)
        group = groups[key]
        if drain != group["drain"]:
            params = {SWAPPED.get(item, item): value for item, value in params.items()}
        group["count"] += 1
        for item in AREAS:
            group[item] += params.get(item, 0.0)

    lines = []
    for entry in out:
        if isinstance(entry, tuple):
            model, length, width, fingers_each, gate, body, _ = entry
            group = groups[entry]
            count = group["count"]
            areas = " ".join(f"{item}={group[item] / count:.6g}" for item in AREAS)
            lines.append(f"{group['name']} {group['drain']} {gate} {group['source']} {body} {model} "
                         f"w={width:.6g} l={length:.6g} nf={fingers_each:.0f} {areas} m={count} mult={count}")
        else:
            lines.append(entry)
    return "\n".join(lines) + "\n", fingers, len(groups)


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[0], file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            text = handle.read()
        merged, fingers, devices = merge(text)
    except (OSError, MergeError) as error:
        print(f"merge_fingers.py: {error}", file=sys.stderr)
        return 1
    if fingers == 0 or ".subckt" not in text.lower():
        print(f"merge_fingers.py: {argv[1]} holds no subcircuit with kit transistors", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(f"* generated by layout/merge_fingers.py from {argv[1]}\n")
        handle.write(merged)
    print(f"merge_fingers.py: {fingers} fingers into {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
