#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# coupling.py    Extracted coupling of the tank and gate nodes
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

NODES = ("tankp", "tankn", "gp", "gn")

# Couplings under 1 fF on both sides are printed but not judged. In the
# drawn core they add up to under 4 % of a gate node and 1 % of a tank node.
FLOOR_FF = 1.0

SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)$", re.I)
SIDE = re.compile(r"^(tank|g|x\d+)([pn])$")
POSITION = re.compile(r"^net_(n?)(\d+_\d+_.*)$")


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def farads(word):
    found = VALUE.match(word)
    if not found:
        raise NetlistError(f"unreadable capacitance {word!r}")
    return float(found.group(1)) * SCALE[found.group(2).lower()]


def capacitor(line):
    """(name, net, net, farads) of a C line, or None for any other line."""
    words = line.split()
    if not words or words[0][0] not in "cC":
        return None
    if len(words) != 4:
        raise NetlistError(f"a capacitor needs two nets and a value: {line}")
    value = farads(words[3])
    if value < 0:
        raise NetlistError(f"negative capacitance: {line}")
    if words[1] == words[2]:
        raise NetlistError(f"a capacitor with both ends on one net: {line}")
    return words[0], words[1], words[2], value


def check_subcircuit(lines):
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the netlist")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError("no .ends in the netlist")


def couplings(text):
    """Total capacitance between each pair of nets, in fF, keyed by frozenset."""
    lines = logical_lines(text)
    check_subcircuit(lines)
    total = {}
    for line in lines:
        found = capacitor(line)
        if found:
            pair = frozenset(found[1:3])
            total[pair] = total.get(pair, 0.0) + found[3] * 1e15
    return total


# ----------------------------------------------------------------------------
# Mirror pairs
# ----------------------------------------------------------------------------

def mirror(net):
    """The net's partner on the other side of the axis (itself for a shared net)."""
    found = SIDE.match(net)
    if found:
        return found.group(1) + {"p": "n", "n": "p"}[found.group(2)]
    found = POSITION.match(net)
    if found:
        return "net_" + ("" if found.group(1) else "n") + found.group(2)
    return net


def neighbours(total, node):
    found = {}
    for pair, value in total.items():
        if node in pair:
            other = next(iter(pair - {node}))
            found[other] = value
    return found


def report(total):
    """Lines "name = number" and the worst p/n mismatch in percent."""
    lines = []
    table = {}
    for node in NODES:
        table[node] = neighbours(total, node)
        if not table[node]:
            raise NetlistError(f"no capacitance on {node}")
        for other in sorted(table[node]):
            lines.append(f"{node}.{other} = {table[node][other]:.3f}")
        table[node]["total"] = sum(table[node].values())
        lines.append(f"{node}.total = {table[node]['total']:.3f}")

    worst = 0.0
    judged = set()
    for node in ("tankp", "gp"):
        partner = mirror(node)
        others = set(table[node]) | {mirror(other) for other in table[partner]}
        for other in sorted(others):
            pairs = frozenset((frozenset((node, other)), frozenset((partner, mirror(other)))))
            if other == partner or pairs in judged:
                continue
            judged.add(pairs)
            p_side = table[node].get(other, 0.0)
            n_side = table[partner].get(mirror(other), 0.0)
            if max(p_side, n_side) < FLOOR_FF:
                continue
            mismatch = abs(p_side - n_side) / max(p_side, n_side) * 100
            worst = max(worst, mismatch)
            lines.append(f"mismatch.{node}.{other} = {mismatch:.1f}")
    lines.append(f"worst_mismatch_pct = {worst:.1f}")
    return lines, worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the extracted coupling of the tank and gate nodes.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--limit", type=float, help="fail when the worst p/n mismatch exceeds this percentage")
    args = parser.parse_args(argv)
    try:
        lines, worst = report(couplings(args.netlist.read_text()))
    except (OSError, UnicodeDecodeError, NetlistError) as error:
        print(f"error: {args.netlist}: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    if args.limit is not None and worst > args.limit:
        print(f"error: worst p/n mismatch {worst:.1f} % exceeds {args.limit:g} %", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
